* tgate: on-resistance over 0.6..1.2 V, stage-1 sampling time constant and off leakage of tgate_in1, tgate_loop, tgate_s

vdd vdd 0 {vdd}
von en 0 {vdd}
voff enb 0 0

* R_on: 10 mV across each closed switch, the pair swept over 0.6..1.2 V by VA.
va a 0 0.9
vi1 a b1 0.01
vi2 a b2 0.01
vi3 a b3 0.01
xin1  a  b1 en enb vdd 0 tgate_in1
xloop a  b2 en enb vdd 0 tgate_loop
xs    a  b3 en enb vdd 0 tgate_s

* Off leakage: 0.5 V across each open switch (EN = 0, ENB = VDD), both orientations; current into the high side
* and out of the low side (junctions to the wells included).
vh  hi 0 1.15
vl  lo 0 0.65
vh1 hi h1 0
vl1 l1 lo 0
vh2 hi h2 0
vl2 l2 lo 0
vh3 hi h3 0
vl3 l3 lo 0
vh4 hi h4 0
vl4 l4 lo 0
vh5 hi h5 0
vl5 l5 lo 0
vh6 hi h6 0
vl6 l6 lo 0
xo1 h1 l1 enb en vdd 0 tgate_in1
xo2 l2 h2 enb en vdd 0 tgate_in1
xo3 h3 l3 enb en vdd 0 tgate_loop
xo4 l4 h4 enb en vdd 0 tgate_loop
xo5 h5 l5 enb en vdd 0 tgate_s
xo6 l6 h6 enb en vdd 0 tgate_s

* Sampling time constant, junctions included: tgate_in1 into 100 fF, a 20 mV step at seven levels over 0.6..1.2 V.
.param dv=0.02
vt1 t1 0 pwl(0 {0.6-dv} 10n {0.6-dv} 10.01n 0.6)
vt2 t2 0 pwl(0 {0.7-dv} 10n {0.7-dv} 10.01n 0.7)
vt3 t3 0 pwl(0 {0.8-dv} 10n {0.8-dv} 10.01n 0.8)
vt4 t4 0 pwl(0 {0.9-dv} 10n {0.9-dv} 10.01n 0.9)
vt5 t5 0 pwl(0 {1.0-dv} 10n {1.0-dv} 10.01n 1.0)
vt6 t6 0 pwl(0 {1.1-dv} 10n {1.1-dv} 10.01n 1.1)
vt7 t7 0 pwl(0 {1.2-dv} 10n {1.2-dv} 10.01n 1.2)
xt1 t1 c1 en enb vdd 0 tgate_in1
xt2 t2 c2 en enb vdd 0 tgate_in1
xt3 t3 c3 en enb vdd 0 tgate_in1
xt4 t4 c4 en enb vdd 0 tgate_in1
xt5 t5 c5 en enb vdd 0 tgate_in1
xt6 t6 c6 en enb vdd 0 tgate_in1
xt7 t7 c7 en enb vdd 0 tgate_in1
cc1 c1 0 100f
cc2 c2 0 100f
cc3 c3 0 100f
cc4 c4 0 100f
cc5 c5 0 100f
cc6 c6 0 100f
cc7 c7 0 100f

.control
set num_threads=1
dc va 0.6 1.2 0.005
let rin1  = -0.01/i(vi1)/1k
let rloop = -0.01/i(vi2)/1k
let rs    = -0.01/i(vi3)/1k
let rin1_max  = vecmax(rin1)
let rloop_max = vecmax(rloop)
let rs_max    = vecmax(rs)
echo "ron_in1_max_kohm = $&rin1_max"
echo "ron_loop_max_kohm = $&rloop_max"
echo "ron_s_max_kohm = $&rs_max"
let tau_in1 = rin1_max*1k*100f/1n
let tau_s = rs_max*1k*200f/1n
echo "tau_in1_ns = $&tau_in1"
echo "tau_s_ns = $&tau_s"

op
* the largest of the four currents of each cell (max(a,b) = (a+b+|a-b|)/2)
let a1 = abs(i(vh1))
let a2 = abs(i(vl1))
let a3 = abs(i(vh2))
let a4 = abs(i(vl2))
let m12 = (a1+a2+abs(a1-a2))/2
let m34 = (a3+a4+abs(a3-a4))/2
let l1 = 1e9*(m12+m34+abs(m12-m34))/2
let a1 = abs(i(vh3))
let a2 = abs(i(vl3))
let a3 = abs(i(vh4))
let a4 = abs(i(vl4))
let m12 = (a1+a2+abs(a1-a2))/2
let m34 = (a3+a4+abs(a3-a4))/2
let l2 = 1e9*(m12+m34+abs(m12-m34))/2
let a1 = abs(i(vh5))
let a2 = abs(i(vl5))
let a3 = abs(i(vh6))
let a4 = abs(i(vl6))
let m12 = (a1+a2+abs(a1-a2))/2
let m34 = (a3+a4+abs(a3-a4))/2
let l3 = 1e9*(m12+m34+abs(m12-m34))/2
echo "ioff_in1_na = $&l1"
echo "ioff_loop_na = $&l2"
echo "ioff_s_na = $&l3"

tran 0.01n 60n
let taumax = 0
let ok = 1
foreach k 1 2 3 4 5 6 7
  let t63_in1_s = -1
  let v0 = v(c$k)[0]
  let vtg = v0 + 0.632*0.02
  meas tran t63_in1_s when v(c$k)=$&vtg rise=1
  if t63_in1_s < 0
    let ok = 0
  end
  let tauk = (t63_in1_s - 10n)/1n
  if tauk > taumax
    let taumax = tauk
  end
end
if ok = 0
  let taumax = 1e3
end
echo "tau_in1_tr_ns = $&taumax"
.endc
.end
