=====================
Laufold review table
=====================

One row for each finding of the design reviews: DR1 to DR8 (the plan's review), SR1 and SR2 (the plan's
second review), RV1 to RV8 (the review of the first cut on transistors), RV9 to RV18 (the review at the third
landing; RV11 to RV15 wait for their parts: offsets stored and the level-crossing mode). Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that answers it, and its status. Status words:
*answered* (the test exists and passed in the run named), *built, not yet run at every corner*, *open* (with
what is missing), *waits for* (the part it needs is not built). Runs are named by their command and date; the
figures of the whole table come from the runs listed in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 18 18 6 22 18 12

   * - finding
     - failing case
     - what fails
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - DR1
     - PD released just after the CLK edge that would capture it
     - wake-up over 24 us
     - serious
     - the release is captured on whichever CLK edge comes first; the first stage-1 sample after it is counted
     - the sequencer's Icarus bench sweeps the release over one period in 50 ns steps, RTL and gate netlist
       (`make logic`); the wake bench on transistors at the worst phase (3.05 us after CLK rising) and at 1.05
       and 2.05 us, one run for each wake_case
     - answered in the logic bench (worst 22.95 us RTL, 23.00 us gates, with the 3 us bias allowance); wake on
       transistors: see the README (six cases a corner)
   * - DR2
     - every floating node at 0 V or at VDD before PD falls
     - CMFB charge lost in power-down; the clock generator cannot park
     - serious
     - `noc_clkgen` has EN: EN = 0 parks the phases and raises PRESET, which ties the OTA outputs to VCM and its
       CMFB capacitors to their operating charge
     - noc bench (parking, every corner and the crossings); wake bench from floating nodes at either rail
     - answered (noc bench); wake: see the README
   * - DR3
     - a supply ramp with PD held low
     - no power-on reset: VALID on codes taken while the bias starts
     - serious
     - `bias_cgm` gives BIAS_OK; PD or not BIAS_OK resets the sequencer
     - the sequencer's bench forces its terminal count at power-up (RTL and gates); the poweron bench ramps the
       supply over 20 us with PD low on the transistor converter
     - answered: logic bench 0 failures; poweron at tt: BIAS_OK at 13.3 us, VALID first high at 30.5 us, with
       the first counted sample's code (`signoff sim ... poweron --corner tt`, 2026-12-22; the same figures on
       2026-12-23 with the converter benches' Gear integration)
   * - DR4
     - every mismatch seed must hold, not the average
     - mid-code DNL budgeted at one sigma
     - serious
     - mid-code offset budget sigma(c1 + o1 + (c2 + o2)/2 + ...) <= 2.0 mV
     - the model over 100 further seeds at tt, sigma of DNL at codes 31 and 32
     - open: sigma 0.290 LSB (code 31) and 0.238 LSB (code 32), 13 of 100 draws over 0.5 LSB, worst 1.049 LSB,
       all at the middle codes (``signoff sim ... model --corner tt --samples 100 --seed 1``, commit 6ff2249,
       2026-12-23; README). The budget's 2.0 mV (0.128 LSB) is not met: stage 1's residue offset (sigma
       6.7 mV in the fits) dominates, not its comparator (1.19 mV); Laufold design failures, item 39
   * - DR5
     - a full-scale near-Nyquist sine at ss_cold
     - stage-1 sampler and comparator see different inputs
     - serious
     - stage-1 input switches `tgate_in1` (time constant 1.9 ns at ss_cold); the comparator decides on a replica
       sample-and-hold frozen at the sampling instant through the same resistance and capacitance (RV1)
     - tgate bench; cmp bench's slewing case; sine bench at every corner
     - answered with RV1
   * - DR6
     - the in-loop switches' R_on at ss_cold
     - switches inside the amplify loop eat the phase margin
     - serious
     - in-loop switches `tgate_loop`, R_on at most 47.5 kohm at ss_cold (plan: 150 kohm)
     - tgate bench; ota bench with the transistor switches in the amplify state; stage 1's loop on its
       extracted netlist (signoff/stage1.toml)
     - answered: lowest phase margin 83.9 deg on the schematic, 86.95 deg extracted
   * - DR7
     - ff, 85 C, CLK running
     - power-down current of the sequencer
     - serious
     - only the two capture flip-flops and the clock-gate latch see CLK in reset; 21 flip-flops
     - pd bench at ff_hot with CLK toggling, the gate netlist on the kit's cell transistors
     - answered: 183 nA at ff_hot (`signoff sim ... pd --corner ff_hot`, 2026-12-22)
   * - DR8
     - the full ramp at every corner on one core
     - simulation time unproven
     - serious
     - each bench timed; KLU; each bench's wall time in the CI log
     - `scripts/bench_times.py` in `.ci/run`
     - open with RV7
   * - SR1
     - model_gain and model_thresholds read from the fit
     - the model-agreement rows compare the fitted parameters with themselves
     - serious
     - the model bench runs the SystemVerilog model itself and measures gain and thresholds from its outputs, on
       inputs outside the fit
     - model bench (its nominal run at each corner; its header says how); planted fault
       ``stage_cmp_inputs_crossed`` shows that the check can fail
     - answered: ``signoff sim signoff/laufold.toml model`` at the four corners, 2026-12-23 (commit 1e1fa7c):
       gain within 0.0575 to 0.0873 %, thresholds within 0.0625 LSB (the check's resolution); the fault gave
       thr_err_lsb 99 (2026-12-23); in the development sign-off of c0eecf5 the fault gave thr_err_lsb 99 at
       three corners and an error at ss_hot, where the model refused the fit (Laufold design failures, item 38);
       after the fix it misses with 99 at ss_hot too (``signoff sim`` on a patched copy, 2026-12-23)
   * - SR2
     - stage 5 loaded by the sixth comparator alone
     - the phase-margin row can miss the lightest load
     - serious
     - the ota bench runs one loop for each load and reports the lowest margin
     - ota bench (stage 1, stages 2-4, stage 5, stage 5 at the swing)
     - answered: stage 5's is the lowest, 83.9 deg (ss_cold)
   * - RV1
     - tt, a coherent sine near fs/2 at -0.5 dBFS
     - samples a few hundred ns after a zero crossing come out 6 to 50 codes wrong: stage 1's comparator
       decided the sign the input had 0.1 to 0.3 us earlier (16.4 dB at tt on the first cut)
     - serious
     - `fold_s1_hold`, a replica sample-and-hold that freezes at the sampling instant with the sampled charge;
       `comparator_s1`'s preamplifier is reset while the stage tracks and amplifies the held value, and latches
       when the amplify phase starts, after the early lead and the non-overlap (58 ns or more)
     - cmp bench's slewing case (slew_err_mv: the decision against the sampled charge after a full-scale
       decision of the other sign, at 0.39 V/us); sine bench at every corner (row sine_sndr)
     - answered: slew_err_mv at most 1.72 mV over the 120 cmp runs (30 samples at four corners) of the
       clean-clone sign-off of 69327e1 (62.5 uV search steps) and 1.63 mV in that of ae481b4 (0.25 mV steps),
       both at ss_cold, sample 22; 0.125 to 0.625 mV at the four crossings (Laufold crossings record); sine on
       the extracted stage 1 36.7 to 37.7 dB at four corners in the clean-clone sign-off of ae481b4
       (2026-12-23, README), once the benches integrate with Gear and the sequencer's bridge has one threshold
       (Laufold design failures, items 21 and 22)
   * - RV2
     - ss_cold and ss_hot, any deck with the core
     - every converter bench stopped at time zero
     - serious
     - the clock generator's 0.42/20 starving NMOS (a fatal ss model bin) became two 0.42/8 with a 5 x 5 um MOS
       capacitor; non-overlap 58 to 99 ns at the four corners (it was 17 to 19 ns)
     - noc bench at every corner; every converter bench at ss
     - answered
   * - RV3
     - the wake deck on the gate-level sequencer
     - no transistor figure for wake-up
     - serious
     - the wake deck co-simulates the RTL, one run for each wake_case; the gate netlist passes the sequencer's own
       bench in Icarus on the kit's cell models (`make logic` prints the failures of both); the first wake runs'
       wrong edge was ngspice's default trtol of 7 in a deck with no XSPICE device: steps of 0.5 ns across a
       CLK edge let flip-flops change state with no clock edge; the power and power-down benches, which run
       the gate netlist, now run at trtol 1 (Laufold design failures, items 9 and 13)
     - wake bench (row wake_time); logic bench (failures_rtl, failures_gates); power and power-down benches
     - answered; the power and power-down rows rerun at trtol 1 at their rows' corners (tt; tt and ff_hot) in
       the sign-off of da043b1
   * - RV4
     - `res_xhigh_po` in `bias_cgm`
     - the bias resistor had no temperature coefficient in simulation
     - serious
     - `res_high_po_0p35`, 235 um (236 kohm at tt)
     - bias bench at every corner (row bias_startup) and the crossings; power, powered-down and wake rows re-run
     - answered: start-up 1.87 to 2.26 us at four corners
   * - RV5
     - ideal bench sources
     - input, references and VCM from ideal sources; bridges with no load
     - serious
     - 1 kohm source impedance on each input side; 20 ohm of pad and wiring on VREFP, VREFN and VCM with only the
       macro's own decoupling; CLK from a kit inverter; each Q loads an hd buf_1 input; CLKG and EN come from an hd
       buf_4 and buf_2; decks load no models and no netlists by path
     - every converter bench (`benches/inc/references.inc`, `benches/inc/cosim.inc`)
     - built; read at the next review
   * - RV6
     - the new locked rows
     - start-up, common-mode stability and a typical-only main row were missing
     - serious
     - `ota_fc_core` keeps VCMC and VCMG as ports, which `ota_fc` joins, so the ota bench breaks the common-mode
       loop there with Tian's double injection and no probe sits in the product's cell; the bias bench's
       t_settle_us is the start-up
     - ota bench (pm_cm_deg), bias bench (t_settle_us), the ramp rows at tt
     - answered: common-mode margin 87.5 to 88.1 deg at four corners
   * - RV7
     - the ramp took 21 min a corner in CI; a 2-core machine
     - CI over its budget
     - serious
     - `.option xtrtol=7` was compared and rejected: the same record gave other codes at trtol 7 under the
       trapezoidal rule and under Gear (Laufold design failures, items 17 and 22); Gear, needed for the codes,
       costs about 1.4 times the run time; the slewing search of the cmp bench takes 12 runs, not 16, and its
       decision runs 5 ns steps, not 2. `bypass=1` (1.36 times faster) and `bypass=1 chgtol=1e-13` (2.3 times)
       were compared on the whole sine and rejected: other codes at tt and ss_cold (up to 14 LSB at ss_cold).
       What dominates is in the README (simulation time): three bursts of 50 to 90 time points at each clock
       edge, at the phase transitions; no fix that keeps the codes has been found yet
     - each bench's wall time in the CI log
     - open: the ramp takes 49 to 53 min a corner on one core, the model bench's nominal runs 250 to 273 s
       (budget 3 min); the whole sign-off 75 min on 8 cores and 501 min of CPU with the model bench and the
       planted faults, so neither the 45 min on 8 cores nor a 2-core machine's 120 min holds (development
       sign-off of c0eecf5, 2026-12-23; README, simulation time); the clean-clone CI of 6ff2249 took 79 min
       on 8 cores. Before the model: 44 min and 308 min of CPU (clean-clone sign-off of da043b1)
   * - RV8
     - only a missing code (DNL -1) was tested
     - the DNL test could not see a factor of 2
     - minor
     - a known answer with a code twice as wide (DNL +1.0) and its half-width neighbours (-0.5); wake's pick of
       the worst is gone, as signoff judges each wake_case on its own
     - `tests/test_measure.py::test_dnl_sees_a_code_twice_as_wide`
     - answered: pytest passes
   * - RV9
     - the whole sign-off on a 2-core machine
     - about 500 CPU-minutes: CI could not end within 120 minutes on 2 cores
     - serious
     - allowances a bench, adding up to 220 CPU-minutes; CPU time of every run in the CI log
       (`scripts/cpu_monitor.py`, `scripts/bench_times.py --cpu`); cheaper benches by design. A tighter
       integration floor (chgtol 1e-16) was measured and refused for its cost (Laufold design failures, item 40);
       `xtrtol=7` on the strobed circuit, about three times faster, was refused again: the sine's codes went
       wrong at every corner (1.7 to 20.4 dB; Laufold verification record, xtrtol=7 on the current circuit).
       Short sine records at trtol 7 (2026-12-25): stage 1's comparator decides wrong within a few LSB of its
       threshold, also with capacitors on every StrongARM output; with capacitors on its X1 and X2 as well, the
       whole sine kept its codes at tt alone (Laufold verification record, trtol 7 and held decisions on the
       strobed circuit). Where the time goes (2026-12-25): 87 % of the ramp deck's accepted points (tt, 12 to 48 us)
       lie within 100 ns after a CLK edge, on 1092 MOSFETs whose loading is 79 % of the run; `bypass=1`, 1.6 times
       faster on the ramp deck's first 60 us, changed 4 of the 192 sine codes of three corners (2 at tt, 2 at
       ff_hot); a tolerance twice as tight (`reltol=5e-4`) kept tt's codes and changed one at ff_hot, where
       `bypass=1` changed the same one, so the signed-off records carry an error of their own, and `bypass=1` stays
       out against either (Laufold verification record, where the converter decks' time goes). Under the present
       admission rule the four ramps alone exceed the 220 CPU-minutes; the choice of reference and of the CI's cost
       is the lead's
     - the CI log: each run's wall and CPU time, each bench's sum and the whole sum
     - open: the sums of the CI of this issue's last commit are in the README (simulation cost); the allowances
       are not met yet
   * - RV10
     - later comparators in evaluation for the whole amplify phase with the input live; held latches that jump in
       one time step unseen by the step control
     - falls of the ramp at ss_cold and in 9 of 18 mismatch draws; item 37's decision 74 ns early
     - serious
     - the later comparators and CMP6 latch in a strobe from `noc_clkgen` over the early lead (11 to 17 ns) and
       hold the bit on the SR latch with the StrongARM reset; each held node carries 42 fF, over the step
       control's charge floor (Laufold design failures, items 40 and 41). `comparator_s1` checked against the same
       rule: its latch evaluates through the amplify phase, but on the replica's held copy, which no live input
       moves; its SR latch nodes are not loaded (stage 1 is drawn; a change waits for its redrawing)
     - noc bench (strobe timing, pulses); hold bench and hold_loose (rows hold_* of the project's configuration,
       30 samples at four corners); the converter rows; the mismatch ramps that fell
     - built; figures in the README: the hold rows, the ramp rows at four corners; the nine mismatch draws that
       fell are not rerun yet (pending mc); hold_loose misses at ff_hot (pending): a 42 fF MIM on each StrongARM
       output met hold and hold_loose at every corner (2026-12-25, on a branch not in this repository),
       not merged yet
   * - RV16
     - stages 2 to 5 with 9 fF on each top plate and 20 fF on each OTA output
     - settling and margins read optimistic
     - minor
     - stage 1's extracted figures on the undrawn stages: 36 fF (4.1 x 4.1 um MIM) on each top plate, 50 fF
       (4.85 x 4.85 um) on each OTA output, in `fold_stage` and in the ota bench
     - ota bench at four corners; the converter rows
     - answered: DC gain unchanged (67.5 dB at tt), phase margin 85.0 to 86.1 deg, CM margin 87.9 to 88.4 deg
       (`signoff sim ... ota`, four corners, commit 50a5935, 2026-12-24)
   * - RV17
     - the README at 363 lines of run history; decks that open with 40 lines of method
     - a user cannot find what the macro is and does
     - minor
     - the README keeps what a user needs; the history moves to the verification record (`doc/verification.md`);
       the ota bench opens with a title and a short line, its method notes beside the measures
     - read
     - answered for the README and the ota bench; the other decks' headers are 1 to 40 lines and were not all
       rewritten
   * - RV18
     - `make sim CORNER=tt` from a fresh clone
     - stopped at once: no stage-1 layout
     - serious
     - every converter target draws and extracts stage 1 first (`converter-prep`); `make datasheet` with no
       sign-off says which command makes one
     - `make -n sim CORNER=tt` lists the drawing; the README's commands from a fresh clone
     - built; the fresh-clone run of `make sim` was not repeated by itself (CI's build draws stage 1 before any
       bench)

