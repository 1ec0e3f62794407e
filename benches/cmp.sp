* cmp: offset, decision time, current and leakage of comparator_s1 and comparator
* Each input is driven through 50 kOhm onto 100 fF, as the stage's switch and capacitor drive it.
* Offset: binary search on the differential input with alterparam + reset, 10 steps over +-32 mV
* (resolution 62.5 uV); LAT rises at 50 ns and the decision is read at 190 ns. Time step at most
* 0.1 ns around a decision: with 1 ns steps ngspice resolves a few-mV latch input wrongly.
* Decision time: the offset found, then -1 mV overdrive for the first decision and +1 mV for the
* second (input step at 0.5 us, 1.55 us before LAT rises again at 2.05 us, about the tracking time of a
* stage in the converter), and the reverse; LAT 50 % to Q or QB 50 %. Every decision run at most 0.1 ns a step.
.include ../build/netlist/comparator_s1.spice
.include ../build/netlist/comparator.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vcm=0.9 d1=0 d2=0 od=0 ib=0.25u

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vhalf half 0 {vdd/2}
Vlat lat 0 pulse(0 {vdd} 50n 5n 5n 1u 2u)

* stage-1 comparator: inputs through 50 kOhm onto 100 fF
Vp1 sp1 0 pwl(0 {vcm+(d1-od)/2} 0.5u {vcm+(d1-od)/2} 0.51u {vcm+(d1+od)/2})
Vn1 sn1 0 pwl(0 {vcm-(d1-od)/2} 0.5u {vcm-(d1-od)/2} 0.51u {vcm-(d1+od)/2})
Rp1 sp1 inp1 50k
Rn1 sn1 inn1 50k
Cp1 inp1 0 100f
Cn1 inn1 0 100f
Ib1 vdd1 ib1 {ib}
X1 inp1 inn1 lat q1 qb1 ib1 vdd1 0 comparator_s1
Cq1 q1 0 5f
Cqb1 qb1 0 5f

* later-stage comparator
Vp2 sp2 0 pwl(0 {vcm+(d2-od)/2} 0.5u {vcm+(d2-od)/2} 0.51u {vcm+(d2+od)/2})
Vn2 sn2 0 pwl(0 {vcm-(d2-od)/2} 0.5u {vcm-(d2-od)/2} 0.51u {vcm-(d2+od)/2})
Rp2 sp2 inp2 50k
Rn2 sn2 inn2 50k
Cp2 inp2 0 100f
Cn2 inn2 0 100f
Ib2 vdd2 ib2 {ib}
X2 inp2 inn2 lat q2 qb2 ib2 vdd2 0 comparator
Cq2 q2 0 5f
Cqb2 qb2 0 5f

.control
set num_threads=1
save v(q1) v(qb1) v(q2) v(qb2) v(lat) v(half) v(inp1) v(inn1) v(inp2) v(inn2) i(vdd1) i(vdd2)
* ---- offset search, both comparators at once
set lo1 = -0.032
set hi1 = 0.032
set lo2 = -0.032
set hi2 = 0.032
let k = 0
while k < 10
  let m = ($lo1 + $hi1)/2
  set m1 = $&m
  let m = ($lo2 + $hi2)/2
  set m2 = $&m
  alterparam d1 = $m1
  alterparam d2 = $m2
  alterparam od = 0
  reset
  tran 0.1n 200n 0 0.1n
  meas tran qa1 find v(q1) at=190n
  meas tran qa2 find v(q2) at=190n
  meas tran qbb1 find v(qb1) at=190n
  meas tran qbb2 find v(qb2) at=190n
  if qa1 gt qbb1
    set hi1 = $m1
  else
    set lo1 = $m1
  end
  if qa2 gt qbb2
    set hi2 = $m2
  else
    set lo2 = $m2
  end
  let k = k + 1
end
let off1 = ($lo1 + $hi1)/2
let off2 = ($lo2 + $hi2)/2
set o1 = $&off1
set o2 = $&off2
let off1mv = off1*1000
let off2mv = off2*1000
echo "offset_s1_mv = $&off1mv"
echo "offset_mv = $&off2mv"
* a search that ended at a bound did not bracket the offset
let edge = (abs(off1) gt 0.0315) + (abs(off2) gt 0.0315)
echo "search_at_bound = $&edge"

* ---- decision time, Q rising: offset - 1 mV, then offset + 1 mV
alterparam d1 = $o1
alterparam d2 = $o2
alterparam od = 1m
reset
tran 0.1n 2.6u 0 0.1n
meas tran tlat when v(lat)=v(half) rise=2
meas tran tq1 when v(q1)=v(half) rise=1 td=2u
meas tran tq2 when v(q2)=v(half) rise=1 td=2u
meas tran q1pre find v(q1) at=2u
meas tran q2pre find v(q2) at=2u
let tr1 = (tq1 - tlat)*1e9
let tr2 = (tq2 - tlat)*1e9
meas tran i1 avg i(vdd1) from=0.6u to=2.6u
meas tran i2 avg i(vdd2) from=0.6u to=2.6u
let iq1 = -i1*1e6
let iq2 = -i2*1e6
* kickback: largest differential disturbance at the inputs in the cycle of the second decision
let kd1 = v(inp1) - v(inn1)
let kd2 = v(inp2) - v(inn2)
meas tran kmax1 max kd1 from=1.9u to=2.6u
meas tran kmin1 min kd1 from=1.9u to=2.6u
meas tran kmax2 max kd2 from=1.9u to=2.6u
meas tran kmin2 min kd2 from=1.9u to=2.6u
let kick1 = (kmax1 - kmin1)*1000
let kick2 = (kmax2 - kmin2)*1000
set tr1 = $&tr1
set tr2 = $&tr2
set q1pre = $&q1pre
set q2pre = $&q2pre
set iq1 = $&iq1
set iq2 = $&iq2
set kick1 = $&kick1
set kick2 = $&kick2

* ---- decision time, Q falling (QB rising)
alterparam od = -1m
reset
tran 0.1n 2.6u 0 0.1n
meas tran tlat when v(lat)=v(half) rise=2
meas tran tqb1 when v(qb1)=v(half) rise=1 td=2u
meas tran tqb2 when v(qb2)=v(half) rise=1 td=2u
let tf1 = (tqb1 - tlat)*1e9
let tf2 = (tqb2 - tlat)*1e9
let tdec_s1 = max($tr1, tf1)
let tdec_later = max($tr2, tf2)
let tdec = max(tdec_s1, tdec_later)
echo "tdec_s1_ns = $&tdec_s1"
echo "tdec_later_ns = $&tdec_later"
echo "tdec_ns = $&tdec"
echo "q_before_s1 = $q1pre"
echo "q_before_later = $q2pre"
echo "iq_s1_ua = $iq1"
echo "iq_later_ua = $iq2"
let iqm = max($iq1, $iq2)
echo "iq_ua = $&iqm"
echo "kick_s1_mv = $kick1"
echo "kick_later_mv = $kick2"

* ---- IBIAS = 0: leakage only
alterparam ib = 0
alterparam od = 0
reset
tran 1n 2.6u 0 1n
meas tran l1 avg i(vdd1) from=0.6u to=2.6u
meas tran l2 avg i(vdd2) from=0.6u to=2.6u
let lk = max(-l1, -l2)*1e9
echo "ileak_na = $&lk"
.endc
.end
