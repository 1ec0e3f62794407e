* noc: non-overlapping clock generator, non-overlap, early lead, latch strobes, parking, static current and edges at the stage loads

vdd vdd 0 {vdd}
* CLKG: 250 kHz, 50 %, edges 2 ns; rises at 1 + 4k us, falls at 3 + 4k us, stopped low after 31 us.
vclk clkg 0 pwl(0 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0
+ 9u 0 9.002u {vdd} 11u {vdd} 11.002u 0 13u 0 13.002u {vdd} 15u {vdd} 15.002u 0
+ 17u 0 17.002u {vdd} 19u {vdd} 19.002u 0 21u 0 21.002u {vdd} 23u {vdd} 23.002u 0
+ 25u 0 25.002u {vdd} 27u {vdd} 27.002u 0 29u 0 29.002u {vdd} 31u {vdd} 31.002u 0)
* EN rises at 4 us with CLKG low (PH2 must start whole, PH1 at the 5 us CLKG rise), falls at 20.5 us during PH2.
ven en 0 pwl(0 0 4u 0 4.002u {vdd} 20.5u {vdd} 20.502u 0)
xdut clkg en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb preset presetb stb1 stb2 vdd 0 noc_clkgen
* the stages' switch gates on each phase line, the OTAs' preset switches on PRESET/PRESETB
c1  ph1   0 300f
c2  ph1b  0 300f
c3  ph1e  0 300f
c4  ph1eb 0 300f
c5  ph2   0 300f
c6  ph2b  0 300f
c7  ph2e  0 300f
c8  ph2eb 0 300f
c9  preset  0 200f
c10 presetb 0 200f
* the latch strobes: two or three later comparators' LAT gates each (about 6 fF each), and wiring
c11 stb1 0 25f
c12 stb2 0 25f

.control
set num_threads=1
tran 1n 40u 0 1n
let vh = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
let bad = 0

* non-overlap: every phase-1 / phase-2 pair, both transitions, four of each while EN = 1
let nov = 1e3
let novmax = 0
foreach p1 ph1 ph1e
  foreach p2 ph2 ph2e
    foreach k 1 2 3 4
      let tfall_s = -1
      let trise_s = -1
      meas tran tfall_s when v($p1)=$&vh fall=$k
      meas tran trise_s when v($p2)=$&vh rise=1 td=$&tfall_s
      let g = (trise_s - tfall_s)/1n
      if tfall_s < 0 | trise_s < tfall_s
        let bad = bad + 1
      end
      if g < nov
        let nov = g
      end
      if g > novmax
        let novmax = g
      end
      let tfall_s = -1
      let trise_s = -1
      meas tran tfall_s when v($p2)=$&vh fall=$k
      meas tran trise_s when v($p1)=$&vh rise=1 td=$&tfall_s
      let g = (trise_s - tfall_s)/1n
      if tfall_s < 0 | trise_s < tfall_s
        let bad = bad + 1
      end
      if g < nov
        let nov = g
      end
      if g > novmax
        let novmax = g
      end
    end
  end
end
echo "nonoverlap_min_ns = $&nov"
echo "nonoverlap_max_ns = $&novmax"

* early lead: PHxE falls before PHx
let lead = 1e3
let leadmax = -1e3
foreach k 1 2 3 4
  let tfall_s = -1
  let tefall_s = -1
  meas tran tfall_s when v(ph1)=$&vh fall=$k
  meas tran tefall_s when v(ph1e)=$&vh fall=$k
  if tfall_s < 0 | tefall_s < 0
    let bad = bad + 1
  end
  let g = (tfall_s - tefall_s)/1n
  if g < lead
    let lead = g
  end
  if g > leadmax
    let leadmax = g
  end
end
foreach k 1 2 3 4
  let tfall_s = -1
  let tefall_s = -1
  meas tran tfall_s when v(ph2)=$&vh fall=$k
  meas tran tefall_s when v(ph2e)=$&vh fall=$k
  if tfall_s < 0 | tefall_s < 0
    let bad = bad + 1
  end
  let g = (tfall_s - tefall_s)/1n
  if g < lead
    let lead = g
  end
  if g > leadmax
    let leadmax = g
  end
end
echo "early_lead_min_ns = $&lead"
echo "early_lead_max_ns = $&leadmax"

* latch strobes (design review RV10): STB1 over phase 1's early lead (PH1E falling to PH1 falling), STB2 over
* phase 2's. stb_start_max_ns: the latest strobe rise after its early phase's fall (the decision starts then);
* stb_end_margin_min_ns: the least time from a strobe's fall to the other early phase's rise (positive: the
* strobe ends inside the non-overlap); widths at half VDD; stb_pulses: strobe rises while EN = 1 (8 expected:
* one a phase, none as a phase starts).
let sst = -1e3
let sem = 1e3
let swmin = 1e3
let swmax = 0
foreach k 1 2 3 4
  foreach pair 1 2
    if $pair = 1
      set pe = ph1e
      set st = stb1
      set po = ph2e
    else
      set pe = ph2e
      set st = stb2
      set po = ph1e
    end
    let te_s = -1
    let ts_s = -1
    let tf_s = -1
    let to_s = -1
    meas tran te_s when v($pe)=$&vh fall=$k
    meas tran ts_s when v($st)=$&vh rise=1 td=$&te_s
    meas tran tf_s when v($st)=$&vh fall=1 td=$&ts_s
    meas tran to_s when v($po)=$&vh rise=1 td=$&te_s
    if te_s < 0 | ts_s < te_s | tf_s < ts_s | to_s < te_s
      let bad = bad + 1
    end
    let g = (ts_s - te_s)/1n
    if g > sst
      let sst = g
    end
    let g = (to_s - tf_s)/1n
    if g < sem
      let sem = g
    end
    let g = (tf_s - ts_s)/1n
    if g < swmin
      let swmin = g
    end
    if g > swmax
      let swmax = g
    end
  end
end
echo "stb_start_max_ns = $&sst"
echo "stb_end_margin_min_ns = $&sem"
echo "stb_width_min_ns = $&swmin"
echo "stb_width_max_ns = $&swmax"
* pulses while EN is high, 4.1 to 20.4 us: four phases of each
let n1 = v(stb1) gt vh
let n2 = v(stb2) gt vh
let nn = length(n1)
let win = (time[1,nn-1] gt 4.1u) * (time[1,nn-1] lt 20.4u)
let rises = mean((n1[1,nn-1] gt n1[0,nn-2]) * win + (n2[1,nn-1] gt n2[0,nn-2]) * win) * (nn - 1)
let rises = floor(rises + 0.5)
echo "stb_pulses = $&rises"

* start with EN: PH2 whole from its request, PH1 only at the 5 us CLKG rise
let tr2_s = -1
let tf2_s = -1
let tr1_s = -1
meas tran tr2_s when v(ph2)=$&vh rise=1
meas tran tf2_s when v(ph2)=$&vh fall=1
meas tran tr1_s when v(ph1)=$&vh rise=1
let w2 = (tf2_s - tr2_s)/1n
echo "first_ph2_width_ns = $&w2"
if tr2_s < 4u | tf2_s < 4.9u | tr1_s < 5u
  let bad = bad + 1
end

* edges, 10..90 %, first rise and first fall of each output at its load
let tedge = 0
foreach n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb preset presetb
  let t1_s = -1
  let t2_s = -1
  let t3_s = -1
  let t4_s = -1
  meas tran t1_s when v($n)=$&v10 rise=1
  meas tran t2_s when v($n)=$&v90 rise=1
  meas tran t3_s when v($n)=$&v90 fall=1
  meas tran t4_s when v($n)=$&v10 fall=1
  if t1_s < 0 | t2_s < 0 | t3_s < 0 | t4_s < 0
    let bad = bad + 1
  end
  let er = (t2_s - t1_s)/1n
  let ef = (t4_s - t3_s)/1n
  if er > tedge
    let tedge = er
  end
  if ef > tedge
    let tedge = ef
  end
end
echo "tedge_max_ns = $&tedge"

* supply current: running (two cycles), EN = 0 with CLKG moving, EN = 0 with CLKG stopped
meas tran iact_a avg i(vdd) from=8u to=16u
meas tran itog_a avg i(vdd) from=22u to=30u
meas tran istop_a avg i(vdd) from=34u to=40u
let iact = -iact_a/1u
let itog = -itog_a/1n
let istop = -istop_a/1n
let istat = (itog + istop + abs(itog - istop))/2
echo "idd_active_ua = $&iact"
echo "idd_toggle_na = $&itog"
echo "idd_stopped_na = $&istop"
echo "idd_static_na = $&istat"

* parked: EN = 0, clock stopped
let park = 1
foreach n ph1 ph1e ph2 ph2e presetb stb1 stb2
  meas tran vpark_v find v($n) at=38u
  if vpark_v > v10
    let park = 0
  end
end
foreach n ph1b ph1eb ph2b ph2eb preset
  meas tran vpark_v find v($n) at=38u
  if vpark_v < v90
    let park = 0
  end
end
echo "park_ok = $&park"
echo "measure_failures = $&bad"
.endc
.end
