* The hold bench's circuit and measures, shared by benches/hold.sp and benches/hold_loose.sp, which differ only
* in their integration options.
* Four later comparators on noc_clkgen's strobes (two on STB2, as stages 2, 4 and CMP6; two on STB1, as stages 3
* and 5), each its own mismatch draw, the phase lines loaded as the stages load them, six and a half periods
* of the 250 kHz clock. The converter's case (design review RV10), made harder: each input is +-0.3 V at its decision,
* goes to 0 V (the comparator's balance point, within its offset) 25 ns later, after the strobe (11 to 17 ns,
* noc bench), and reverses to the other sign 130 ns after the decision, for the rest of the period, so that every held bit sees a full-scale input of the other sign for nearly a whole period; the inputs
* come through 50 kOhm onto 100 fF, as a later stage's switch and capacitor. Prints, over decisions 2 to 5 of
* each comparator:
*   hold_decisions   decisions read (16 expected)
*   hold_wrong       decisions whose bit at the sequencer's read (the opposite clock edge) is not the input's sign
*   hold_changes     transitions of Q while its strobe is under VDD/10 (the held bit moved): 0 expected
*   read_margin_us   least time between the sequencer's read of a bit and a change of that bit (at least T/4)
*   measure_failures measures that did not run (any voids the figures: they print 999)
.param ib=0.25u
VDD vdd 0 pwl(0 0 0.2u {vdd})
Vhalf half 0 {vdd/2}
* CLKG: 250 kHz, rising at 0.5 us + k 4 us; EN from 1 us
Vclk clkg 0 pulse(0 {vdd} 0.5u 2n 2n 1.998u 4u)
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Xnoc clkg en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb preset presetb stb1 stb2 vdd 0 noc_clkgen
* the stages' switch gates on each phase line (as the noc bench loads them), the strobes' wiring
Cph1 ph1 0 300f
Cph1b ph1b 0 300f
Cph1e ph1e 0 300f
Cph1eb ph1eb 0 300f
Cph2 ph2 0 300f
Cph2b ph2b 0 300f
Cph2e ph2e 0 300f
Cph2eb ph2eb 0 300f
Cpr preset 0 200f
Cprb presetb 0 200f
Cst1 stb1 0 10f
Cst2 stb2 0 10f

* differential inputs. STB2's decisions fall at 0.5 us + k 4 us (CLKG rising), STB1's at 2.5 us + k 4 us; one
* 8 us pattern, from the decision at 4.5 us (STB2) or 2.5 us (STB1), repeated: +-0.3 V at the decision, 0 V from
* 25 ns, the other sign from 130 ns.
Vx1 x1 0 pwl(0 0.3 4.525u 0.3 4.53u 0 4.63u 0 4.635u -0.3 8.525u -0.3 8.530u 0 8.63u 0 8.635u 0.3 12.525u 0.3 r=4.525u)
Vx2 x2 0 pwl(0 -0.3 4.525u -0.3 4.53u 0 4.63u 0 4.635u 0.3 8.525u 0.3 8.530u 0 8.63u 0 8.635u -0.3 12.525u -0.3 r=4.525u)
Vx3 x3 0 pwl(0 0.3 2.525u 0.3 2.530u 0 2.63u 0 2.635u -0.3 6.525u -0.3 6.530u 0 6.63u 0 6.635u 0.3 10.525u 0.3 r=2.525u)
Vx4 x4 0 pwl(0 -0.3 2.525u -0.3 2.530u 0 2.63u 0 2.635u 0.3 6.525u 0.3 6.530u 0 6.63u 0 6.635u -0.3 10.525u -0.3 r=2.525u)
.subckt hold_dut lat x q vdd
Ep sp cm x 0 0.5
En sn cm x 0 -0.5
Vcm cm 0 0.9
Rp sp inp 50k
Rn sn inn 50k
Cp inp 0 100f
Cn inn 0 100f
Ib vdd ibn {ib}
X inp inn lat q qb ibn vdd 0 comparator
* the bit driver's and the sequencer's inputs
Cq q 0 5f
Cqb qb 0 5f
.ends
XA stb2 x1 qa vdd hold_dut
XB stb2 x2 qb vdd hold_dut
XC stb1 x3 qc vdd hold_dut
XD stb1 x4 qd vdd hold_dut

.control
set num_threads=1
save qa qb qc qd x1 x2 x3 x4 stb1 stb2 clkg half
tran 0.25u 26.6u uic
let vh = v(half)[length(time)-1]
let ndec = 0
let nwrong = 0
let nchg = 0
let nbad = 0
let margin = 1
set qs = ( qa qb qc qd )
set stbs = ( stb2 stb2 stb1 stb1 )
set xs = ( x1 x2 x3 x4 )
* the sequencer reads an STB2 bit (even stages, CMP6) at CLKG falling, an STB1 bit (odd stages) at CLKG rising
set rds = ( fall fall rise rise )
let i = 1
while i <= 4
  set qn = $qs[$&i]
  set sn = $stbs[$&i]
  set xn = $xs[$&i]
  set rd = $rds[$&i]
* decisions 2 to 5 after the clock generator's start (the strobes that rise after 4 us)
  let k = 2
  while k <= 5
    let ts = -9
    let te = -9
    let tr = -9
    let ts2 = -9
    let tq = -9
    let tq2 = -9
    let qr = -9
    let xd = 9
    meas tran ts when v($sn)=$&vh rise=$&k td=4u
    meas tran te when v($sn)=$&vh fall=1 td=$&ts
    meas tran ts2 when v($sn)=$&vh rise=1 td=$&te
    meas tran tr when v(clkg)=$&vh $rd=1 td=$&ts
    meas tran xd find v($xn) at=$&ts
    meas tran qr find v($qn) at=$&tr
* Q may cross while the strobe is still rising (the latch starts once LAT passes a threshold): look from 10 ns
* before each strobe's half-VDD point
    let ts0 = ts - 10n
    let ts20 = ts2 - 10n
    meas tran tq when v($qn)=$&vh cross=1 td=$&ts0
    meas tran tq2 when v($qn)=$&vh cross=1 td=$&ts20
    let nbad = nbad + (ts lt 0) + (te lt 0) + (ts2 lt 0) + (tr lt 0) + (qr lt -1) + (xd gt 1) + (tq lt 0) + (tq2 lt 0)
    let ndec = ndec + (ts gt 0) * (qr gt -1)
    let nwrong = nwrong + ((qr gt vh) ne (xd gt 0))
    let m1 = tr - tq
    let m2 = tq2 - tr
    if m1 < margin
      let margin = m1
    end
    if m2 < margin
      let margin = m2
    end
    let k = k + 1
  end
* transitions of Q while its strobe is low (under a tenth of VDD: the strobe has not begun), from the second
* counted strobe on
  let b = v($qn) gt vh
  let n = length(b)
  let d = abs(b[1,n-1] - b[0,n-2])
  let sl = v($sn)[1,n-1] lt (0.2*vh)
  let w = time[1,n-1] gt 8.3u
  let nchg = nchg + mean(d*sl*w)*length(d)
  let i = i + 1
end
* a measure that did not run voids the figures: they print 999
if nbad > 0
  let nwrong = 999
  let nchg = 999
  let margin = 999e-6
end
let nchg = floor(nchg + 0.5)
let margin_us = margin/1u
echo "hold_decisions = $&ndec"
echo "hold_wrong = $&nwrong"
echo "hold_changes = $&nchg"
echo "read_margin_us = $&margin_us"
echo "measure_failures = $&nbad"
.endc
