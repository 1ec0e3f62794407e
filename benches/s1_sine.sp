s1_sine: stage 1 alone on a near-Nyquist sine, its decisions against its sampled charge (development deck)
* fold_stage1 on transistors (its sampler, OTA, bit driver, crossbar, the replica sample-and-hold and
* comparator_s1), biased from bias_cgm, converts a coherent sine near fs/2: 64 samples, 31 cycles of the input
* (121.09 kHz at 250 kS/s), 0.472 V amplitude (-0.5 dBFS), so it crosses zero at 0.359 V/us. The input comes
* from a source through 2 kOhm per side. Stage 2's sampling capacitors (2 x 100 fF a side through tgate_s,
* closed in the amplify phase) load the residue.
* Phases as the clock generator gives them, 4 us a cycle from T0 = 1 us: PHS and PHSE rise at T0 + 4k us, PHSE
* falls at +1.950 us (the sampling instant, 50 % at +1.9515 us), PHS 12 ns later, PHA rises 50 ns after that
* (+2.012 us) and falls at +3.950 us; 3 ns edges. PRESET holds the OTA until 0.9 us. PHASE sets where the
* samples fall on the sine: with PHASE = 1/8 of a sample's step the samples nearest each zero crossing are
* about +-5.8 mV and the next +-46 mV from it; 1/2 gives +-23 mV; record both.
* Each sample k (two warm-up cycles first) is read 20 ns before PHA falls: the decision s = Q and the OTA's
* output before the crossbar, OA = 2 x - Vref (s = 1) or 2 x + Vref (s = 0), which gives the sampled charge
* as an input level, x_s = (OA + Vref (2 s - 1))/2, with Vref = 0.5 V; near zero x_s carries the OTA's offset
* and its gain error times Vref/2 (about 0.5 mV at tt, of the sign of s). A decision disagrees when its sign is
* not that of x_s and |x_s| > 4 mV.
* Prints one line a sample, disagree_4mv (the count), disagree_input_4mv (against x at the sampling instant
* instead, which includes the sampler's own delay), xs_min_abs_mv (the closest sample to zero) and
* worst_mv (the largest |x_s| of a disagreeing decision, 0 if none).
.include ../spice/fold_residue.spice
.include ../spice/fold_s1_hold.spice
.include ../spice/fold_stage1.spice

.param pv=3.141592653589793
.param vcm=0.9 rsrc=2k amp=0.472 nsamp=64 mcyc=31 fs=250k t0=1u phase=0.125
.param fin={fs*mcyc/nsamp}
* the first counted sample (k = 2) is 2 cycles after T0; its phase is PHASE of a sample's step past a zero
.param tsamp0={t0+2*4u+1.9515u}
.param ph0={phase*2*pv/nsamp - 2*pv*fin*tsamp0}

VDD vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrp vrefp 0 1.15
Vrn vrefn 0 0.65
Vpd pd 0 0
XB pd ibo1 ibo2 ibo3 ibo4 ibo5 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 bok vdd 0 bias_cgm
Vo2 ibo2 0 0.9
Vo3 ibo3 0 0.9
Vo4 ibo4 0 0.9
Vo5 ibo5 0 0.9
Vc2 ibc2 0 0.6
Vc3 ibc3 0 0.6
Vc4 ibc4 0 0.6
Vc5 ibc5 0 0.6
Vc6 ibc6 0 0.6

* input
Bx x 0 V = amp*sin(2*pv*fin*time + ph0)
Bp sp 0 V = vcm + v(x)/2
Bn sn 0 V = vcm - v(x)/2
Rp sp inp {rsrc}
Rn sn inn {rsrc}

* phases
Vphs phs 0 pulse(0 {vdd} {t0} 3n 3n 1.959u 4u)
Vphsb phsb 0 pulse({vdd} 0 {t0} 3n 3n 1.959u 4u)
Vphse phse 0 pulse(0 {vdd} {t0} 3n 3n 1.947u 4u)
Vphseb phseb 0 pulse({vdd} 0 {t0} 3n 3n 1.947u 4u)
Vpha pha 0 pulse(0 {vdd} {t0+2.012u} 3n 3n 1.935u 4u)
Vphab phab 0 pulse({vdd} 0 {t0+2.012u} 3n 3n 1.935u 4u)
Vpre preset 0 pwl(0 {vdd} 0.9u {vdd} 0.903u 0)
Vpreb presetb 0 pwl(0 0 0.9u 0 0.903u {vdd})

XS1 inp inn outp outn vcm vrefp vrefn phs phsb phse phseb pha phab preset presetb ibo1 ibc1 q qb vdd 0
+ fold_stage1

* stage 2's sampling capacitors on the residue, closed in the amplify phase (stage 2's sample phase)
XL2P outp l2p pha phab vdd 0 tgate_s
XL2N outn l2n pha phab vdd 0 tgate_s
XC2P l2p vcm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC2N l2n vcm sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

.option trtol=1
.control
set num_threads=1
save v(q) v(x) v(xs1.xres.outap) v(xs1.xres.outan) v(pha) v(phse)
let tstop = 1u + (2 + 64)*4u
set tstop = $&tstop
tran 1n $tstop 0 2n
let vref = 0.5
let oad = v(xs1.xres.outap) - v(xs1.xres.outan)
set nbad = 0
set nbadin = 0
set worst = 0
set minabs = 1
set mfail = 0
let k = 2
while k < 66
  let tsk = 1u + 4u*k + 1.9515u
  let trd = 1u + 4u*k + 3.93u
  set tsk = $&tsk
  set trd = $&trd
  let qv = -9
  let oa = -9
  let xin = -9
  meas tran qv find v(q) at=$trd
  meas tran oa find oad at=$trd
  meas tran xin find v(x) at=$tsk
  let s = qv gt 0.8
  let xsamp = (oa + vref*(2*s - 1))/2
  let dis = ((s gt 0.5) and (xsamp lt -0.004)) or ((s lt 0.5) and (xsamp gt 0.004))
  let disin = ((s gt 0.5) and (xin lt -0.004)) or ((s lt 0.5) and (xin gt 0.004))
  let b = $mfail + (qv lt -1) + (oa lt -8) + (xin lt -8)
  set mfail = $&b
  let b = $nbad + dis
  set nbad = $&b
  let b = $nbadin + disin
  set nbadin = $&b
  if dis > 0.5
    let w = max($worst, abs(xsamp)*1000)
    set worst = $&w
  end
  let w = min($minabs, abs(xsamp))
  set minabs = $&w
  let xinmv = xin*1000
  let xsmv = xsamp*1000
  echo "sample $&k x_ts_mv $&xinmv x_s_mv $&xsmv s $&s disagree $&dis"
  let k = k + 1
end
let minmv = $minabs*1000
echo "disagree_4mv = $nbad"
echo "disagree_input_4mv = $nbadin"
echo "xs_min_abs_mv = $&minmv"
echo "worst_mv = $worst"
echo "measure_failures = $mfail"
.endc
.end
