* hold: later comparators keep their decisions through the hold phase, in the converter benches' integration
* Four later comparators take LAT from the non-overlapping clock generator itself (two on PH2EB as stages 2, 4
* and CMP6 do, two on PH1EB as stages 3 and 5), with its phase lines loaded as the stages load them, for 32
* periods of the 250 kHz clock. Each input alternates between +0.3 V and -0.3 V every period, 67 ns after
* the decisions, through 50 kOhm onto 100 fF, so that every held decision sees its input change sign. The run is
* integrated as the converter benches are (Gear, trtol 1, no time step limit). In the whole converter, with the
* trapezoidal rule, a held decision once jumped to the other state within one time step (design failures,
* item 21); this bench, alone with the clock generator, counted no such change at tt and ss_cold under either
* rule (signoff's start-up file, 2026-12-23), so it shows the latch's hold, not that fault.
* At each decision (LAT rising) the bench reads Q 40 ns after it and again 1.9 us after it, just before the
* sequencer or the next stage has used it, and counts the transitions of Q from 40 ns to 1.95 us after each
* LAT rise (decisions 3 to 31), the span in which the bit driver and the sequencer use it. About 60 ns after
* the next clock edge, when the clock generator switches its phases and LAT is about to fall, Q may jump for
* one time step or take the sign of the new input as the latch starts to reset (seen in a development copy of
* this bench with signoff's start-up file and Gear at tt): that is after the sequencer's read and after the stage's
* amplify phase, and is not counted.
* Prints: hold_decisions (decisions read), hold_wrong (decisions of the wrong sign), hold_lost (decisions that
* changed before they were used), hold_changes (transitions of Q inside those spans) and measure_failures
* (measures that did not run; any voids the figures, which then print 999); 0, 0, 0 and 0 expected.
* No row reads it.

.param ib=0.25u
VDD vdd 0 pwl(0 0 0.2u {vdd})
Vhalf half 0 {vdd/2}
* CLKG: 250 kHz, rising at 0.5 us + k 4 us; EN from 1 us
Vclk clkg 0 pulse(0 {vdd} 0.5u 2n 2n 1.998u 4u)
Ven en 0 pwl(0 0 1u 0 1.002u {vdd})
Xnoc clkg en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb preset presetb vdd 0 noc_clkgen
* the stages' switch gates on each phase line (as the noc bench loads them)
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

* differential inputs, +-0.3 V, changing sign 67 ns after each decision of their comparator (phase 2's at
* 0.5 us + k 4 us, phase 1's at 2.5 us + k 4 us) in 5 ns, as a later stage's input does when the stage before
* it leaves its amplify phase just after the decision; each decision sees the value set 3.9 us before it
Vx1 x1 0 pulse(0.3 -0.3 4.57u 5n 5n 3.995u 8u)
Vx2 x2 0 pulse(-0.3 0.3 4.57u 5n 5n 3.995u 8u)
Vx3 x3 0 pulse(0.3 -0.3 2.57u 5n 5n 3.995u 8u)
Vx4 x4 0 pulse(-0.3 0.3 2.57u 5n 5n 3.995u 8u)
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
Cq q 0 5f
Cqb qb 0 5f
.ends
XA ph2eb x1 qa vdd hold_dut
XB ph2eb x2 qb vdd hold_dut
XC ph1eb x3 qc vdd hold_dut
XD ph1eb x4 qd vdd hold_dut

.option klu method=gear
.control
set num_threads=1
option trtol=1
save qa qb qc qd x1 x2 x3 x4 ph1eb ph2eb half
tran 0.25u 130u uic
let vh = v(half)[length(time)-1]
let ndec = 0
let nwrong = 0
let nlost = 0
let nchg = 0
let nbad = 0
set qs = ( qa qb qc qd )
set lats = ( ph2eb ph2eb ph1eb ph1eb )
set xs = ( x1 x2 x3 x4 )
let i = 1
while i <= 4
  set qn = $qs[$&i]
  set latn = $lats[$&i]
  set xn = $xs[$&i]
* decisions 3 to 31: the clock generator runs from the first CLKG edge after 1 us
  let k = 3
  while k <= 31
    let td = -9
    let q1 = -9
    let q2 = -9
    meas tran td when v($latn)=$&vh rise=$&k
    let t1 = td + 40n
    let t2 = td + 1.9u
    meas tran q1 find v($qn) at=$&t1
    meas tran q2 find v($qn) at=$&t2
    let xd = 9
    meas tran xd find v($xn) at=$&td
    let nbad = nbad + (td lt 0) + (q1 lt -1) + (q2 lt -1) + (xd gt 1)
    let ndec = ndec + (td gt 0) * (q1 gt -1) * (q2 gt -1)
    let nwrong = nwrong + ((q1 gt vh) ne (xd gt 0))
    let nlost = nlost + ((q1 gt vh) ne (q2 gt vh))
    let k = k + 1
  end
* transitions of Q inside each span of use
  let b = v($qn) gt vh
  let n = length(b)
  let d = abs(b[1,n-1] - b[0,n-2])
  let tt = time[1,n-1]
  let k = 3
  while k <= 31
    let ta = -9
    meas tran ta when v($latn)=$&vh rise=$&k
    let nbad = nbad + (ta lt 0)
    let w = (tt gt (ta + 40n)) * (tt lt (ta + 1.95u))
    let nchg = nchg + mean(d*w)*length(d)
    let k = k + 1
  end
  let i = i + 1
end
* a measure that did not run voids the figures: they print 999
if nbad > 0
  let nwrong = 999
  let nlost = 999
  let nchg = 999
end
echo "hold_decisions = $&ndec"
echo "hold_wrong = $&nwrong"
echo "hold_lost = $&nlost"
let nchg = floor(nchg + 0.5)
echo "hold_changes = $&nchg"
echo "measure_failures = $&nbad"
.endc
.end
