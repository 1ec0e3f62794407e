cmp: comparator_s1 behind stage 1's sample-and-hold, and comparator: offsets, decision times, slewing input
* Stage 1 (comparator_s1 behind fold_s1_hold, as in fold_stage1): its input comes from a source through 2 kOhm
* per side (the converter's driver) onto the input node, which also carries a copy of stage 1's sampler (four
* tgate_in1 onto 100 fF MIMs, top plates through tgate_s to VCM), so that the node and the replica see what
* they see in the converter. Phases as the clock generator gives them: PHSE (hold from its fall, the sampling
* instant, 3 ns edges), PHS 12 ns later (the early lead), LAT = PHA 50 ns after that (the non-overlap the
* clock generator guarantees at every corner; more only helps). IBIAS comes from bias_cgm, so each corner
* has its own current.
* Later comparator (comparator): inputs through 50 kOhm onto 100 fF, as a later stage's switch and capacitor
* drive it; LAT rises at 50 ns and 2.05 us.
* Every decision run takes at most 5 ns a step with trtol = 1 (1 ns steps at the default trtol resolved a
* few-mV latch input wrongly; 2 ns with trtol = 1 gave the same thresholds as 0.2 ns steps; 5 ns gave the same
* 30 mismatch samples at ss_cold as 2 ns, each offset within one search step (62.5 uV), sigma 1.284 and
* 2.026 mV against 1.283 and 2.031, every slewing error equal but one (0.875 against 1.125 mV), in a third
* less time: signoff sim at ss_cold, 2026-12-23).
*
* 1. Offsets: binary search on the differential input, 10 steps over +-32 mV (62.5 uV), one decision each:
*    stage 1 holds at 50 ns and latches at 112 ns, the later comparator latches at 50 ns; read at 190 ns.
*    Prints offset_s1_mv, offset_mv (rows cmp_offset_stage1, cmp_offset_later) and search_at_bound.
* 2. Decision time: the offset -1 mV for a first decision, +1 mV for a second (input step at 0.5 us; stage 1
*    tracks again from 1.05 us and holds at 1.988 us), and the reverse; LAT 50 % to Q or QB 50 %.
*    Prints tdec_s1_ns, tdec_later_ns, tdec_ns, q_before_*, iq_*_ua (supply and IBIAS, 0.6..2.6 us) and
*    kick_*_mv (stage 1: the held input from LAT to the read; later: the inputs over the decision's cycle).
* 3. Slewing input (design review RV1): a full-scale decision of the other sign (x = -+0.5 V, held at
*    0.2 us, latched at 0.262 us), then the near-Nyquist shape: x rises (falls) from that peak as a sine of
*    0.5 V amplitude at 124.1 kHz, which crosses zero at 0.39 V/us, tracked from 0.55 us and held at 2.55 us.
*    The sampler's copy gives the sampled charge's level in each run; it lags x(ts), the input at the
*    sampling instant ts (PHSE at 50 %), by the sampler's own delay (sampler_lag_ns: about 3.4 ns at ff_hot
*    to 16 ns at ss_cold, the model's tau(x)), which the replica copies: deciding right means agreeing with
*    the sampled charge. A first run at x(ts) = the offset gives that lag; then a binary search, 5 steps of
*    the +-4 mV around the level whose sampled charge sits at the offset (0.25 mV: the plan's bound for this
*    figure is 4 mV, and each step is a 2.7 us run), for the x(ts) where the decision flips; both directions.
*    Prints slew_thr_up_mv, slew_thr_dn_mv (x(ts) at the flip),
*    slew_samp_up_mv, slew_samp_dn_mv (the sampled charge's level at the flip), slew_err_mv = the larger
*    distance of the latter two from the offset (the error that the slewing input and the last decision add,
*    input-referred, against the sampled charge), slew_err_input_mv (the same against x(ts), the sampler's
*    delay included) and slew_at_bound (a flip 3.9 mV or more from the offset: the figures print 999).
* 4. PD = 1 (no bias current): leakage of each comparator, ileak_na.
* measure_failures counts measures that did not run and decisions left undecided; each figure that depends
* on one is printed as 999 so that it cannot pass.
.include ../spice/fold_s1_hold.spice

.param pv=3.141592653589793
.param vcm=0.9 rsrc=2k pdv=0
* static input: x = d1 - od before 0.5 us, d1 + od after (stage 1); d2 -+ od (later comparator)
.param d1=0 d2=0 od=0 slw=0
* slewing input: direction (+1 rising), level at the sampling instant, amplitude, slope at zero
.param dirn=1 xs=0 amp=0.5 sr=0.39e6
.param fsig={sr/(2*pv*amp)} tq={1/(4*fsig)}
* stage-1 phases: first hold ta, track again from tr, second hold tb (PHSE starts falling; 50 % 1.5 ns later)
.param ta=50n tr=1.05u tb=1.988u tlead=12n tnov=50n
.param ts={tb+1.5n}
.param tz={ts-asin(xs/(dirn*amp))/(2*pv*fsig)}

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdds vdds 0 {vdd}
Vhalf half 0 {vdd/2}
Vcm vcm 0 {vcm}

* bias: bias_cgm on its own supply; IB_CMP1 into comparator_s1, IB_CMP2 into comparator, the rest into sinks
Vpd pd 0 {pdv*vdd}
XB pd ibo1 ibo2 ibo3 ibo4 ibo5 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 bok vdds 0 bias_cgm
Vo1 ibo1 0 0.9
Vo2 ibo2 0 0.9
Vo3 ibo3 0 0.9
Vo4 ibo4 0 0.9
Vo5 ibo5 0 0.9
Vc3 ibc3 0 0.6
Vc4 ibc4 0 0.6
Vc5 ibc5 0 0.6
Vc6 ibc6 0 0.6
Vib1 ibc1 ib1 0
Vib2 ibc2 ib2 0

* ---- stage 1: source, input node with the sampler's copy, replica sample-and-hold, comparator_s1
Bx x 0 V = (1-slw)*(time < 0.5u ? d1-od : d1+od)
+ + slw*dirn*amp*(time < tz-tq ? -1 : (time > tz+tq ? 1 : sin(2*pv*fsig*(time-tz))))
Bp sp1 0 V = vcm + v(x)/2
Bn sn1 0 V = vcm - v(x)/2
Rp1 sp1 inp1 {rsrc}
Rn1 sn1 inn1 {rsrc}
XSPS inp1 bsp phs phsb vdds 0 tgate_in1
XSPF inp1 bfp phs phsb vdds 0 tgate_in1
XSNS inn1 bsn phs phsb vdds 0 tgate_in1
XSNF inn1 bfn phs phsb vdds 0 tgate_in1
XCSP tp bsp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCFP tp bfp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCSN tn bsn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XCFN tn bfn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
XSTP tp vcm phse phseb vdds 0 tgate_s
XSTN tn vcm phse phseb vdds 0 tgate_s
XCWTP tp 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCWTN tn 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XH inp1 inn1 hp hn vcm phse phseb vdds 0 fold_s1_hold
X1 hp hn phse phseb lat1 q1 qb1 ib1 vdd1 0 comparator_s1
Cq1 q1 0 5f
Cqb1 qb1 0 5f
* phases: hold at ta and tb, track from 0 and tr, LAT = PHA from tlead + tnov after each hold to 50 ns
* before the next track
Vphse phse 0 pwl(0 {vdd} {ta} {vdd} {ta+3n} 0 {tr} 0 {tr+3n} {vdd} {tb} {vdd} {tb+3n} 0)
Vphseb phseb 0 pwl(0 0 {ta} 0 {ta+3n} {vdd} {tr} {vdd} {tr+3n} 0 {tb} 0 {tb+3n} {vdd})
Vphs phs 0 pwl(0 {vdd} {ta+tlead} {vdd} {ta+tlead+3n} 0 {tr} 0 {tr+3n} {vdd} {tb+tlead} {vdd}
+ {tb+tlead+3n} 0)
Vphsb phsb 0 pwl(0 0 {ta+tlead} 0 {ta+tlead+3n} {vdd} {tr} {vdd} {tr+3n} 0 {tb+tlead} 0
+ {tb+tlead+3n} {vdd})
Vlat1 lat1 0 pwl(0 0 {ta+tlead+tnov} 0 {ta+tlead+tnov+3n} {vdd} {tr-50n} {vdd} {tr-47n} 0
+ {tb+tlead+tnov} 0 {tb+tlead+tnov+3n} {vdd})

* ---- later comparator: inputs through 50 kOhm onto 100 fF
Vlat2 lat2 0 pulse(0 {vdd} 50n 5n 5n 1u 2u)
Vp2 sp2 0 pwl(0 {vcm+(d2-od)/2} 0.5u {vcm+(d2-od)/2} 0.51u {vcm+(d2+od)/2})
Vn2 sn2 0 pwl(0 {vcm-(d2-od)/2} 0.5u {vcm-(d2-od)/2} 0.51u {vcm-(d2+od)/2})
Rp2 sp2 inp2 50k
Rn2 sn2 inn2 50k
Cp2 inp2 0 100f
Cn2 inn2 0 100f
X2 inp2 inn2 lat2 q2 qb2 ib2 vdd2 0 comparator
Cq2 q2 0 5f
Cqb2 qb2 0 5f

.option trtol=1
.control
set num_threads=1
save v(q1) v(qb1) v(q2) v(qb2) v(lat1) v(lat2) v(half) v(hp) v(hn) v(inp2) v(inn2) v(x)
+ v(bsp) v(bsn) v(tp) v(tn) i(vdd1) i(vdd2) i(vib1) i(vib2)
* Values that outlive a run are kept in variables (each tran makes a new plot). A measure is preset to -9
* (or 9) and checked; a decision counts as made when Q and QB are 0.8 V apart.
set bad = 0
* ---- 1. offset search, both comparators at once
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
  tran 0.1n 200n 0 5n
  let qa1 = -9
  let qa2 = -9
  let qbb1 = -9
  let qbb2 = -9
  meas tran qa1 find v(q1) at=190n
  meas tran qa2 find v(q2) at=190n
  meas tran qbb1 find v(qb1) at=190n
  meas tran qbb2 find v(qb2) at=190n
  let b = $bad + (abs(qa1 - qbb1) lt 0.8) + (abs(qa2 - qbb2) lt 0.8)
  set bad = $&b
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
* a search that ended at a bound did not bracket the offset
let edge = (abs(off1) gt 0.0315) + (abs(off2) gt 0.0315)
if $bad > 0
  let off1mv = 999
  let off2mv = 999
end
echo "offset_s1_mv = $&off1mv"
echo "offset_mv = $&off2mv"
echo "search_at_bound = $&edge"

* ---- 2. decision time, Q rising: offset - 1 mV, then offset + 1 mV
alterparam d1 = $o1
alterparam d2 = $o2
alterparam od = 1m
reset
tran 0.1n 2.6u 0 5n
let tlat1 = -9
let tlat2 = -9
let tq1 = -9
let tq2 = -9
let q1pre = -9
let q2pre = -9
meas tran tlat1 when v(lat1)=v(half) rise=2
meas tran tlat2 when v(lat2)=v(half) rise=2
meas tran tq1 when v(q1)=v(half) rise=1 td=2u
meas tran tq2 when v(q2)=v(half) rise=1 td=2u
meas tran q1pre find v(q1) at=2u
meas tran q2pre find v(q2) at=2u
let tr1 = (tq1 - tlat1)*1e9
let tr2 = (tq2 - tlat2)*1e9
let b = $bad + (tlat1 lt 0) + (tlat2 lt 0) + (tq1 lt 0) + (tq2 lt 0) + (q1pre lt -1) + (q2pre lt -1)
set bad = $&b
let i1 = 9
let i2 = 9
let ib1a = -9
let ib2a = -9
meas tran i1 avg i(vdd1) from=0.6u to=2.6u
meas tran i2 avg i(vdd2) from=0.6u to=2.6u
meas tran ib1a avg i(vib1) from=0.6u to=2.6u
meas tran ib2a avg i(vib2) from=0.6u to=2.6u
let iq1 = (ib1a - i1)*1e6
let iq2 = (ib2a - i2)*1e6
let b = $bad + (i1 gt 1) + (i2 gt 1) + (ib1a lt -1) + (ib2a lt -1)
set bad = $&b
* kickback: stage 1, the held input from its LAT to the read; later, the inputs over the decision's cycle
let kd1 = v(hp) - v(hn)
let kd2 = v(inp2) - v(inn2)
let kmax1 = -9
let kmin1 = 9
let kmax2 = -9
let kmin2 = 9
meas tran kmax1 max kd1 from=2.04u to=2.6u
meas tran kmin1 min kd1 from=2.04u to=2.6u
meas tran kmax2 max kd2 from=1.9u to=2.6u
meas tran kmin2 min kd2 from=1.9u to=2.6u
let kick1 = (kmax1 - kmin1)*1000
let kick2 = (kmax2 - kmin2)*1000
let b = $bad + (kmax1 lt -1) + (kmin1 gt 1) + (kmax2 lt -1) + (kmin2 gt 1)
set bad = $&b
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
tran 0.1n 2.6u 0 5n
let tlat1 = -9
let tlat2 = -9
let tqb1 = -9
let tqb2 = -9
meas tran tlat1 when v(lat1)=v(half) rise=2
meas tran tlat2 when v(lat2)=v(half) rise=2
meas tran tqb1 when v(qb1)=v(half) rise=1 td=2u
meas tran tqb2 when v(qb2)=v(half) rise=1 td=2u
let tf1 = (tqb1 - tlat1)*1e9
let tf2 = (tqb2 - tlat2)*1e9
let b = $bad + (tlat1 lt 0) + (tlat2 lt 0) + (tqb1 lt 0) + (tqb2 lt 0)
set bad = $&b
let tdec_s1 = max($tr1, tf1)
let tdec_later = max($tr2, tf2)
let tdec = max(tdec_s1, tdec_later)
let iqm = max($iq1, $iq2)
if $bad > 0
  let tdec_s1 = 999
  let tdec_later = 999
  let tdec = 999
  let iqm = 999
  set iq1 = 999
  set iq2 = 999
end
echo "tdec_s1_ns = $&tdec_s1"
echo "tdec_later_ns = $&tdec_later"
echo "tdec_ns = $&tdec"
echo "q_before_s1 = $q1pre"
echo "q_before_later = $q2pre"
echo "iq_s1_ua = $iq1"
echo "iq_later_ua = $iq2"
echo "iq_ua = $&iqm"
echo "kick_s1_mv = $kick1"
echo "kick_later_mv = $kick2"

* ---- 3. slewing input after a full-scale decision of the other sign
alterparam slw = 1
alterparam od = 0
alterparam ta = 0.2u
alterparam tr = 0.55u
alterparam tb = 2.55u
set sbad = 0
set sedge = 0
foreach dd 1 -1
  * probe: x(ts) at the offset gives the sampler's lag (sampled level minus x(ts), the same in every run);
  * the search then brackets the level where the sampled charge sits at the offset, +-4 mV
  set lag = 0
  let k = 0
  while k < 6
    if k = 0
      set mm = $o1
    else
      let m = ($lo + $hi)/2
      set mm = $&m
    end
    alterparam dirn = $dd
    alterparam xs = $mm
    reset
    tran 0.1n 2.7u 0 5n
    let qv = -9
    let qbv = -9
    let xat = 9
    let smp = 9
    meas tran qv find v(q1) at=2.69u
    meas tran qbv find v(qb1) at=2.69u
    meas tran xat find v(x) at=2.5515u
    let xsamp = (v(bsp) - v(bsn)) - (v(tp) - v(tn))*1.045
    meas tran smp find xsamp at=2.559u
    let b = $sbad + (abs(qv - qbv) lt 0.8) + (abs(xat - $mm) gt 1e-5) + (smp gt 8)
    set sbad = $&b
    if k = 0
      let l = smp - xat
      set lag = $&l
      let m = $o1 - $lag - 0.004
      set lo = $&m
      let m = $o1 - $lag + 0.004
      set hi = $&m
    else
      if qv gt qbv
        set hi = $mm
      else
        set lo = $mm
      end
    end
    let k = k + 1
  end
  let thr = ($lo + $hi)/2
  let ed = $sedge + (abs(thr + $lag - $o1) gt 0.0039)
  set sedge = $&ed
  let thrs = thr + $lag
  if $dd > 0
    set thr_up = $&thr
    set samp_up = $&thrs
  else
    set thr_dn = $&thr
    set samp_dn = $&thrs
  end
end
* against the sampled charge (the converter's error) and against the input at the sampling instant
let es_up = abs($samp_up - $o1)*1000
let es_dn = abs($samp_dn - $o1)*1000
let slew_err = max(es_up, es_dn)
let ei_up = abs($thr_up - $o1)*1000
let ei_dn = abs($thr_dn - $o1)*1000
let slew_err_in = max(ei_up, ei_dn)
let thr_up_mv = $thr_up*1000
let thr_dn_mv = $thr_dn*1000
let samp_up_mv = $samp_up*1000
let samp_dn_mv = $samp_dn*1000
let lag_ns = $lag/0.39e6*1e9
let b = $bad + $sbad
set bad = $&b
if ($bad > 0) | ($sedge > 0)
  let slew_err = 999
  let slew_err_in = 999
end
echo "slew_thr_up_mv = $&thr_up_mv"
echo "slew_thr_dn_mv = $&thr_dn_mv"
echo "slew_samp_up_mv = $&samp_up_mv"
echo "slew_samp_dn_mv = $&samp_dn_mv"
echo "sampler_lag_ns = $&lag_ns"
echo "slew_err_mv = $&slew_err"
echo "slew_err_input_mv = $&slew_err_in"
echo "slew_at_bound = $sedge"

* ---- 4. PD = 1: no bias current, leakage only
alterparam slw = 0
alterparam pdv = 1
reset
tran 1n 2.6u 0 10n
let l1 = 9
let l2 = 9
meas tran l1 avg i(vdd1) from=0.6u to=2.6u
meas tran l2 avg i(vdd2) from=0.6u to=2.6u
let lk = max(-l1, -l2)*1e9
let b = $bad + (l1 gt 1) + (l2 gt 1)
set bad = $&b
if (l1 > 1) | (l2 > 1)
  let lk = 999
end
echo "ileak_na = $&lk"
echo "measure_failures = $bad"
.endc
.end
