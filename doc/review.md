# Laufold review table

One row for each finding of the design review of the plan (DR1 to DR8), and for each case of the second review
of the plan (SR1, SR2): the test or run that answers it, where it lives, and its status. Status words: *answered*
(the test exists and passes), *built, not yet run at every corner*, *waits for* (the part it needs is not built).

| finding | test or run | where | status |
|---|---|---|---|
| DR1 wake-up over 24 us at the worst PD phase | the sequencer's Icarus bench sweeps PD release over one CLK period in 50 ns steps with BIAS_OK 3 us after PD, and asserts VALID within 24 us and a first code from a sample after the release; the `wake` bench runs the transistor converter at that worst phase (3.05 us after CLK rising) and at 1.05 and 2.05 us | `benches/logic/tb_laufold_seq.sv`, `benches/wake.sp` | logic bench answered: worst 22.95 us at 3050 ns after CLK rising (run `make logic`, 2026-12-22). The release is captured on either edge, but the clock gate passes only whole phase-1 periods, so the worst case is BIAS_OK + 2 T + 3 T, not the plan's BIAS_OK + 1.5 T + 3 T. `bias_cgm` raises BIAS_OK 0.05 to 0.11 us after PD falls (bias bench, four corners), far inside the 3 us allowance. `wake` on transistors still open: no figure yet (signoff/pending) |
| DR2 CMFB charge lost in power-down; clock generator cannot park | `noc_clkgen` has EN: EN = 0 parks every phase low and raises PRESET, which ties the OTA outputs to VCM and its CMFB capacitors to their operating charge; `wake` starts from every node at 0 V (uic) with the stages' floating nodes at 0 V or at VDD | `xschem/noc_clkgen.sch`, `xschem/ota_fc.sch`, `benches/noc.sp`, `benches/wake.sp` | parking answered by `benches/noc.sp`; `wake` gives no figure yet (signoff/pending) |
| DR3 no power-on reset | PD or not BIAS_OK is the sequencer's asynchronous reset; the Icarus bench forces the state to its terminal count (VALID high) at power-up with PD low and BIAS_OK low for 6 us, and asserts VALID low until the first counted code | `rtl/laufold_seq.sv`, `benches/logic/tb_laufold_seq.sv` | answered in RTL (run `make logic`); on transistors, the bias bench ramps the supply over 20 us with PD low: BIAS_OK stays low until the OTA current passes half its final value, at four corners (`signoff sim ... bias`, 2026-12-22) |
| DR4 mid-code DNL budgeted at one sigma | the model over 100 extra seeds at tt, sigma of DNL at codes 31 and 32 <= 0.13 LSB | model (not built) | waits for the model (order of work step 3) |
| DR5 stage-1 sampler and comparator see different inputs near Nyquist | stage 1 samples through `tgate_in1` (tau <= 20 ns at ss_cold over 0.6-1.2 V) and its comparator sees the input through a replica of the sampling RC; a stage-1 transistor run with the sine at ss_cold counting sign disagreements | `spice/fold_stage1.spice`, `benches/tgate.sp` | circuit built; the ss_cold sine run is for the next issue (corners and mismatch) |
| DR6 switches inside the amplify loop eat the phase margin | in-loop switches are `tgate_loop` (R_on <= 150 kohm at ss_cold); the `ota` bench measures the loop with the transistor switches in the amplify state | `benches/tgate.sp`, `benches/ota.sp` | built; figures in the README's table |
| DR7 power-down current of the sequencer | only the two capture flip-flops and the clock-gate latch see CLK in reset; 21 flip-flops; the `pd` bench runs the gate netlist (Yosys write_spice) on the kit's cell transistors at ff_hot with CLK toggling | `rtl/laufold_seq.sv`, `benches/pd.sp` | answered: the whole macro powered down with CLK running draws 186 nA at ff_hot and 14 nA at tt (`signoff sim ... pd`, 2026-12-22) |
| DR8 simulation time unproven | the full ramp timed at tt, and 8-cycle runs at the corners; each bench's wall time in the CI log (`scripts/bench_times.py`) | `.ci/run` | at tt the full ramp took 41 min on one core (`signoff sim ... ramp --corner tt`, 2026-12-22), just over the 40 min budget: device evaluation of the transistor OTAs and bias dominates (about 12 ms a time point); ss_cold and ss_hot stop at the initial time point (design failures, item 4): open |
| SR1 the model-agreement rows compare the fitted parameters with themselves | the rule is written into the pending rows `model_gain` and `model_thresholds`: the bench runs the SystemVerilog model itself and measures its residue gain and thresholds from its outputs, on inputs outside the fit | `signoff/pending` | the model is not built yet |
| SR2 the phase-margin row can miss stage 5, whose OTA has the lightest load | the `ota` bench runs one loop for each load (stage 1, stages 2-4, stage 5 with only the sixth comparator) and reports the lowest margin as `pm_deg` | `benches/ota.sp` | built; figures in the README's table |
