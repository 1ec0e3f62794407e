# Design failures

Each failure met while building Laufold, with its cause and fix (or what is still open).

1. **xschem wrote no subcircuit parameters.** The first `tgate` was one schematic with W and L as parameters;
   xschem, netlisting a schematic as the top subcircuit (`top_is_subckt`), writes no parameters on the
   `.subckt` line, so the devices' `W=WN` had no value. Fix: fixed-size leaf cells, one a size class
   (`tgate_in1`, `tgate_loop`, `tgate_s`); the Makefile refuses a netlist without its `.subckt` line.
2. **Yosys `write_spice` and the cells' port order.** The kit's Verilog lists a cell's ports in another order
   than its SPICE subcircuit, and `write_spice` connects by the module's order, so a gate netlist read with the
   Liberty cells would have wired pins wrongly; it also wrote the top module flat, without `.SUBCKT`. Fix:
   black boxes written from the kit's `.subckt` lines (`scripts/stdcells.py stubs`), supply pins connected on
   every cell, and the top mark cleared before `write_spice` (`flow/synth_spice.tcl`; since item 30's flow,
   `flow/final_spice.tcl` writes the flow's final netlist so, its supply pins written by OpenROAD).
3. **Abc chose lpflow cells.** Technology mapping picked `lpflow_inputiso1p` and `lpflow_isobufsrc`, which the
   flow's platform does not use. Fix: `-dont_use *lpflow*` in `dfflibmap` and `abc`.
4. **The converter's operating point at ss_cold.** The first ramp runs started from an operating point; at
   ss_cold it did not converge (latches and the parked clock generator), and ngspice stopped. Fix: every
   converter bench starts from all nodes at 0 V (`uic`), as the wake bench must anyway (design review DR2).
   Still open: with `uic` the 104 us development ramp at ss_cold stopped with "timestep too small" at the
   initial time point (run in build/dev on 2026-12-22, with an ideal stand-in for the bias): not yet
   understood. With the transistor bias and the 0.2 us supply ramp, 8-cycle runs at ss_cold and ss_hot still stop
   there, after "singular matrix: check node xdut.xs2.xres.outan" (stage 2's OTA output), in 12 s
   (`signoff sim ... ramp8`, a development bench, 2026-12-22); tt and ff_hot run. A try with
   `.option rshunt=1e12` did not finish within 5 minutes and was stopped: no conclusion yet.
5. **Stages 2 to 5 did not fold: the OTA had no gain.** A 16-sample development ramp at tt (2026-12-22, the
   transistor core with an ideal stand-in for the bias) gave only codes 7 and 56: s1 followed the input, s2 to s6
   stayed fixed. A stage-1-and-2 deck with an ideal OTA gave exact residues, which put the fault in `ota_fc`;
   `benches/ota.sp` then read -45.8 dB at tt. Cause, two faults in the first cut's bias: (a) the PMOS cascode
   bias came from a regular-Vt diode at 0.56 V below VDD, so the folding nodes sat near VDD and the PMOS sources
   were in triode; (b) mirror ratios were set by width (1.25 um against 4 um, 0.42 um against 2 um), and the
   kit's narrow-width threshold shift (|Vt| of `pfet_01v8` near 1.0 V at W = 0.42 um, ss) spoilt them, so the
   tail and the folded branches were starved. Fix: every mirror built of one unit device (W/L = 1/4) with the
   ratio as a unit count; lvt cascodes (W/L = 2/0.5) and an lvt PMOS cascode-bias diode (0.42/4) sized so that
   at +-0.3 V swing every device keeps at least 137 mV (bench figures `hr_*`). Result, `signoff sim ... ota` on
   2026-12-22 at tt, ss_cold, ss_hot, ff_hot: DC gain 65.8 to 68.0 dB (59.0 dB at the swing, ss_hot), lowest phase
   margin 83.9 deg (stage 5's light load), 1.75 uA without IBIAS.
6. **Two runs of one bench collide.** `signoff sim` of one bench at two corners at once refused the second
   ("another run is using ..."). Fix: `--out` a folder for each run.
7. **The comparators remembered their last decision.** `benches/cmp.sp` gave no value in 73 of 120 mismatch runs
   (signoff run of 2026-12-22): after a decision at the found offset plus 1 mV, the next at the offset minus 1 mV
   did not flip. Probing the later comparator of tt sample 8 showed the preamplifier right (-26 mV between its
   outputs before the latch fired) and the StrongARM deciding the old way. Cause: the NAND SR latch loaded OUTA
   and OUTB unequally, by what it held: the NMOS of the NAND whose other input was high had its channel on, the
   other's source floated, so the latch node that had fallen last time saw less capacitance and fell first
   again (hysteresis of tens of mV at the latch input). Fix: a minimum inverter on each of OUTA and OUTB, and a
   NOR SR latch behind them, in `comparator` and `comparator_s1`; the bench also steps its input well before
   the second decision and runs every decision at 0.1 ns steps. With a 3.5 us step, tt samples 1 and 8 then gave
   offsets and decision times (0.73 to 0.84 ns) with no missing measure (runs in build/dev, 2026-12-22); the
   committed bench steps 1.55 us before, and its 2-sample runs at tt and ss_cold (`signoff sim ... cmp
   --samples 2`, 2026-12-22) gave every figure.
8. **The converter benches crawled from their first nanoseconds.** With the transistor OTA and bias in, a 16-sample
   development ramp at tt ran 24 minutes without finishing, and a 5.2 us run stayed below 0.5 us after 2 minutes.
   The same deck reached 3.6 us in 12 s with another stop time, and 9 us in 146 s with 1 ns steps: no node moved
   far (no oscillation), and the crawl depended on the step sequence, not on the circuit's state. Cause: every bench
   starts from all nodes at 0 V (uic) with VDD, VCM and the references stepping to their values at t = 0, a
   violent and inconsistent start that sent the integrator, for some step sequences, onto a path of tiny steps.
   Fix: the supply, references and PD rise from 0 V in 0.2 us (a power-up) in every converter bench
   (`benches/inc/references.inc`); the same 9 us run then took 28.5 s of analysis (runs in build/dev, 2026-12-22).
9. **The gate-level sequencer never raised VALID.** In the wake bench (the macro with the sequencer's gate netlist
   on the kit's cell transistors, 2026-12-22, tt) codes came out but VALID stayed low. The three count
   flip-flops, probed: count.0 toggled, count.1 and count.2 missed their updates, so the count never reached 4.
   Taken then for a hold race on the slow edge of the `and2_0` that abc picked for the clock gate; the synthesis
   script swaps that cell to `and2_4` (`flow/synth_spice.tcl`). The cause was item 13's: rerun on the netlist
   with `and2_0` (7b68412's deck, run 0, tt, 2026-12-23), count.0 fell at a CLK falling edge (22.5 us) under
   the deck's trtol of 7 and counted 1, 2, 3, 4 on CLKG rising with VALID at 26.5 us under trtol 1. The `and2_4`
   stays (a strong driver for 19 flip-flops and the clock generator costs nothing); no hold race has been shown.
   The benches now run the flow's final netlist (item 30), where the clock gate is `dlclkp_1` behind a clock
   tree and CLKG leaves through a `buf_2`; the Yosys netlist (`flow/synth_gates.tcl`) no longer swaps the cell.

10. **Every converter bench stopped at time zero at ss; the non-overlap was a third of the plan's.** (Item 4's
   open end; design review RV2.) The clock generator's starving NMOS, `nfet_01v8` at W = 0.42 um and L = 20 um,
   falls in a model bin whose Pclm is negative at ss, which BSIM4's parameter check treats as fatal: the `noc`
   bench stopped at its operating point at ss_cold and ss_hot (`signoff sim ... noc`, 2026-12-22). The same bench
   at tt and ff_hot showed a non-overlap of only 18.9 and 17.3 ns, where the schematic's note claimed at least
   50 ns. Fix: two 0.42/8 starving devices in series (L = 8 runs at ss, kit notes) and a 5 x 5 um MOS capacitor
   (was 2.5 x 2.5) on the delay node: non-overlap 58 ns at ff_hot, 62 ns at tt, 83 ns at ss_cold, 99 ns at
   ss_hot, early lead 11 to 16 ns, parking and every measure right at all four corners (`signoff sim
   signoff/laufold.toml noc --corner C`, 2026-12-22). A 7 x 7 um capacitor gave 113 to 191 ns, more than needed.
11. **The bias resistor had no temperature coefficient in simulation.** (Design review RV4.) `bias_cgm` set its
   current with `res_xhigh_po`, whose temperature coefficient ngspice drops. Fix: `res_high_po_0p35`, L = 235 um
   for RS (236 kohm, the value the xhigh_po 0.35 x 32 um had at tt: a plain ngspice operating point of both,
   2026-12-22) and 352 um for the BIAS_OK replica's 1.5 RS. Bias bench: 0.40 to 0.65 uA into each OTA and 0.20 to
   0.33 uA into each comparator, start-up to 0.5 % in 1.87 to 2.26 us, BIAS_OK 0.05 to 0.11 us after PD falls,
   0.06 to 3.8 nA powered down, at tt, ss_cold, ss_hot and ff_hot (`signoff sim ... bias --corner C`, 2026-12-22).
12. **The sequencer's bench failed the gate netlist on a timing artefact.** Run on the Yosys gate netlist with the
   kit's cell models (functional, 1 ns unit delay), the bench reported 147 failures: every code one sample late.
   Cause: the checker read D 1 ns after CLK falling, before a netlist whose cells have delay had changed it (the
   RTL, with none, had). Fix: the checker reads D and VALID on CLK rising, as a user does, half a period after they
   change; the RTL and the gate netlist then give 0 failures (`make logic`, 2026-12-22).
13. **The gate-level sequencer in the first wake bench: D seen changing at the gated clock's rising edge.** (Item 9's
   open end; design review RV3.) Cause: the simulator's step control, not the netlist or the post. The wake deck
   of 7b68412 held no XSPICE device, so ngspice kept its default trtol of 7, and with its 0.25 us step it
   crossed each 2 ns CLK edge in steps of 0.5 to 0.6 ns. Within one such step the storage nodes of flip-flops
   whose clock had not moved went to the other state. Rerun of run 0 (PD released at 7.55 us, +4 mV, floating
   nodes at 0 V; tt, 2026-12-23), output flip-flop D4 (`dfrtn_1`), step 12.5006 to 12.5011 us: CLKG at 0.15 V
   and the cell's internal clocks unchanged (1.80 V, 0 V), yet its master node fell from 1.80 to 0.16 V,
   its slave node rose from 0 to 1.48 V and D4 rose to 1.76 V; D2 and D0 did the same. In the same run
   `cap_fall`, a falling-edge flip-flop, was set at CLK rising (8.5 us), and over 44 us VALID rose at
   30.5 us, one period late. Gear, and Sparse in place of KLU, gave the same kind of flips. Time points
   forced every 10 ps across the clock edges (trapezoidal or Gear), or `.option trtol=1` (steps of 60 to
   260 ps across the edge), remove all of them: D and VALID change only at CLKG falling, and 7b68412's post
   takes the record (run 0 over 44 us: t_wake 21.0 us at trtol 1, 25.0 us with forced points). Why the
   development deck of the sequencer alone (1 ns step bound, trtol 7) did not show it was not examined. Main's
   gate netlist has the same cells and nets, and main's power deck (cut to 19 us, tt) shows the same
   flips under trtol 7: count bits set before CLKG rose (4.5 us), D changed at CLKG rising (4.5 and
   8.5 us), and VALID had not risen by 19 us; under trtol 1 it counts on CLKG rising, changes D only at
   CLKG falling and raises VALID at 18.5 us, as its RTL. In main's power-down deck (cut to 24 us, trtol 7)
   the clock gate's latch, closed and holding EN = 0, flipped at CLK rising (4.5 us) and let one CLKG pulse
   through while powered down. Fix: the benches that run the gate netlist on transistors without an XSPICE
   device (power, power-down) run at trtol 1, as the co-simulated benches already do (item 17, kit notes);
   at tt the power-down current is then 15.6 nA and the active power 37.1 uW, VALID high at the end
   (`signoff sim ... pd` and `... power --corner tt`, 2026-12-23), and 210 nA powered down at ff_hot in the
   clean-clone sign-off of da043b1.
14. **A co-simulated run voided by "time reversal in Icarus Shim VPI".** The first sine run at tt (2026-12-22) printed
   "XSPICE time is behind vtime" and three "Error: time reversal" lines at 288.5 us: ngspice rejected an analog
   step just after a CLK edge reached the sequencer and backed up 0.9 ns, behind the time to which Icarus had
   already run; d_cosim cannot step a co-simulator back, and its Icarus shim reports an error for any back-step of
   more than one tick, the simulation's precision (1 ps). Fix: the sequencer and its co-simulation wrapper run at
   a 1 ns unit and precision, so a back-step within a nanosecond is within one tick; the sequencer's outputs then
   move on a 1 ns grid, which moves the converter's phases by under 1 ns.
15. **The power-on bench measured VALID against the wrong threshold.** Its first run (tt, 2026-12-22) printed
   valid_early = 1: VALID seemed to rise 9.2 us after BIAS_OK. Cause: `{vdd/2}` inside `.control` is not the
   corner's parameter, and the measure crossed another level; the waveform showed VALID rising at 30.5 us, 17.2 us
   after BIAS_OK. Fix: the threshold is 60 % of the final supply, taken from the run's own VDD vector (the
   bridges' logic-high level).
16. **The converter failed a near-Nyquist sine (design review RV1).** A coherent sine of 31 periods in 64 samples
   at -0.5 dBFS gave 16.4 dB at tt on the first cut (`signoff sim ... sine --corner tt`, 2026-12-22; 24.9 dB once
   the clock generator's non-overlap had grown to 62 ns): codes 6 to 50 wrong just after zero crossings. Cause:
   the stage-1 comparator's continuous-time preamplifier lagged the input by 0.1 to 0.3 us, so it decided the
   sign that the input had earlier, and the residue formed with the wrong sign saturated the later stages.
   Fix: `fold_s1_hold`, a replica sample-and-hold that freezes at the sampling instant through the sampler's own
   resistance and capacitance; `comparator_s1` resets its preamplifier while the stage tracks and latches when
   the amplify phase starts. Met on the way (the comparator's design notes):
   - a one-switch replica cannot track the sampler over the corners: `tgate_in1` into a hold capacitor lagged
     3.0 and 6.3 ns (tt, ss_cold) against the sampler's 5.1 and 15.9 ns, most of which is the top-plate switch;
     the replica uses the same switches at half the resistance and twice the capacitance;
   - a regular-Vt minimum reset gate left -116 mV on the first stage at ss_cold, which drove the second stage to
     the rail; lvt 0.42/0.35 switches on both stages;
   - the first cut's offset was 1.74 mV at tt, with the first stage bleeding 3/4 of its current (everything
     after the pair divided by only about 3); bleeding 7/8 gives 0.99 mV;
   - at 2 ns steps and the default trtol the slewing threshold read 4 mV off; the bench runs at trtol = 1, which
     gives at 2 ns the thresholds of 0.2 ns steps;
   - in ngspice's control language, vectors made with `let` vanish at the next `tran`, and `<`, `>` in `let`
     lines are redirections: results kept in `set` variables, `lt`/`gt`.
   Result: slewing case within 0.97 mV of the sampled charge over 30 samples at four corners; sine 36.9, 34.8,
   37.7 and 36.6 dB at tt, ss_cold, ss_hot, ff_hot on the schematic stage 1 (2026-12-23). The 120 cmp runs of
   each clean-clone sign-off since read up to 1.72 mV (ss_cold, sample 22; Laufold review table, RV1).
17. **`.option xtrtol=7` changes the codes.** The ramp at tt (extracted stage 1, the first-cut comparator) ran in
   12.5 min at trtol 7 against 41.8 min at trtol 1, but six codes differed and it had 4 non-monotonic steps
   where trtol 1 had none; with the redesigned comparator the sine at trtol 7 came out garbled (-4.3 dB at tt,
   0.7 dB at ss_cold, against 36.9 and 34.8 dB at trtol 1; 2026-12-23). The benches keep trtol 1 (kit notes).
18. **The common-mode loop had no place to break.** (Design review RV6.) The OTA's sink gates sat on the CMFB
   node, so a bench could not break the common-mode loop; a first fix put a 0 V probe inside `ota_fc`, an
   ideal element in the product's cell that LVS refuses. Fix: `ota_fc_core` keeps VCMC (the CMFB capacitors)
   and VCMG (the sink gates) as ports and `ota_fc` joins them; the ota bench puts its probe between them. Also
   met: the note beside the sense capacitor sized it against about 5 fF of sink gate, where the bench measures
   84 to 88 fF (a CMFB feedback factor of about 0.4, not 0.8; no resize needed, 27 deg of margin to spare).
19. **Stage 1 drawn: offsets and slow loop from the first floorplans.** A top-plate wire running 19 um beside a
   PHS wire put 1.02 fF between them and 17.5 mV of output offset (tt development transient); long routes put
   71 and 90 fF on the OTA outputs and 5.2 fF between TP and OUTAP (about 5 % gain error). Fix: a new floorplan
   with VSS shields, reordered OTA pins and VCM's track between OUTP and OUTN (0.09 fF, 6.4 fF). The drawn loop
   is still about 35 % slower than the schematic's (crossover 0.79 MHz at ss_hot, margin 86.95 to 90.83 deg at
   four corners, `signoff run signoff/stage1.toml`). Batch-mode Magic traps met on the way (units, a helper
   named `box`, `port make` in a namespace, mirrored placement, via centres on a 2.5 nm half grid, metal2
   notches, LU.2, MIM spacing capm.11) are noted in the layout scripts.
20. **Non-monotonic ramps at ss.** With the first-cut comparators, the 256-sample ramp gave 0 missing codes but 9
   non-monotonic steps at ss_cold and 6 at ss_hot (falls of 1 to 12 codes; ramp DNL 0.48 and 0.29 LSB, INL 0.49
   and 0.78 LSB; `signoff sim ... ramp --corner ss_cold|ss_hot`, 2026-12-22, 31 min each), where tt and ff_hot
   gave none. A fall means a decision inconsistent with the residue it formed, or a residue far off. Second
   attempt, the redesigned stage-1 comparator on the extracted stage 1 (clean-clone sign-off, 2026-12-23,
   trapezoidal rule): 3 falls at ss_cold and 1 at tt; items 21 and 22 found two simulation faults behind such
   falls. Third attempt, Gear and the one-threshold bridge (clean-clone sign-off of commit 6ec1513,
   2026-12-23): none at tt, ss_hot and ff_hot, 3 at ss_cold: one of 8 codes at the bottom end (code 8 among 0s,
   the input just below -0.5 V, where every stage's residue is past its range) and two of 1 LSB at code
   transitions (22 to 21, 30 to 29: a stage-5 decision that changed back, an error of at least a quarter LSB at the
   input). The code-8 fall is item 23; the two 1-LSB falls are not analysed yet. The row stays pending.
21. **Held decisions jumped in one time step: the trapezoidal rule's ringing.** (Item 20's cause, in part.) The
   tt ramp of the clean-clone sign-off of 2026-12-23 gave code 8 where 1 was due (nonmonotonic = 1). Its deck
   rerun with internal nodes saved (development run, build/dev, signoff's start-up file) showed stage 3's
   comparator decide right (s3 = 1 on +0.39 V, at PH1E falling), then 67 ns later, with LAT and its
   preamplifier outputs steady, its StrongARM and the NOR latch behind it take the other state within one
   1.3 ns step, followed by the step-to-step alternation of a few mV that is the trapezoidal rule's ringing on
   stiff nodes; stage 3 then amplified with the flipped bit (its amplify phase starts about 75 ns after the
   decision), the residues behind it saturated, and the sequencer read the flipped bit. A first copy of the hold
   bench (four later comparators on the clock generator's phases; plain ngspice, no start-up file) counted
   changes of Q outside decisions at tt and ss_cold; in one, with a write window tried on the SR latch (its set
   and reset gated for 20 to 40 ns after LAT rises), the SR latch jumped with its inputs shut, so the fault is the
   integration, not the latch, and the window was dropped. (`benches/hold.sp` as committed, under signoff's
   start-up file, counts no change in the span where a bit is used under either rule: it shows the latch's
   hold, not this fault, which needed the whole converter.) Fix: every
   converter bench and the hold bench integrate with Gear (`.option method=gear`), which damps those modes (it does
   not stop every jump: item 23). Gear costs about
   1.4 times the run time of the trapezoidal rule on the converter (a 75 us ss_cold sine: 376 s against 261 s,
   2026-12-23). One-step spikes of Q still occur about 60 ns after a clock edge, when the clock generator
   switches its phases, after the sequencer has read the bit: see the hold bench.
22. **The co-simulated sequencer clocked twice on some clock edges.** With Gear the ss_cold sine fell to
   23.9 dB where the comparators' decisions gave the right codes. The ngspice event trace of the run (`eprvcd`
   of the bridge nodes, development run) showed CLK's bridge output go 1 -> X -> 0 on each edge, X for 0.35 ns
   whenever a time point fell between the bridge's in_low (0.4 VDD) and in_high (0.6 VDD), and Icarus counts
   1 -> X and X -> 0 as two negative edges (0 -> X -> 1 as two positive ones): the capture registers moved twice
   and the code mixed the bits of two samples. A replay of the RTL with that edge rule on the recorded inputs
   gave Icarus's codes exactly (12 of 12). Which edges carried an X depended on where the time points fell, so
   the fault came and went with the integration method and the stop time. (It is not what garbles the runs at
   xtrtol = 7, item 17: with the fix below, Gear and xtrtol = 7 gave the same garbled sines as without it,
   14.0 dB at tt and 23.2 dB at ss_cold.) Fix: the bridge into the sequencer has one threshold at VDD/2
   (`in_low = in_high`), so it never gives X.
23. **Gear does not stop every jump of a held decision.** The code-8 fall of the ss_cold ramp in item 20's third
   attempt, rerun with internal nodes saved to 72 us (development run, signoff's start-up file, Gear): stage 3
   decided s3 = 1 on +0.52 V at PH1E falling (46.505 us); 76 ns later, in the non-overlap, with its input
   still at +0.50 V and no phase switching, Q3 fell from 1.62 V to 0 within one 1.7 ns time step; stage 3 then
   amplified with s3 = 0 (its output saturated at -1.37 V) and the bits behind it followed. A latch that holds a
   decision is bistable: at a long time step both of its states solve the circuit, and a step that ngspice
   tries and rejects can leave Newton's start in the other one. Not fixed yet. The next attempt: a held
   decision with one solution, charged on a capacitor behind switches that are off and buffered by inverters
   (drawn on the branch `later`, not yet run on the converter), or a time step limit around the decisions if
   its cost allows.
24. **With mismatch the ramp falls at code transitions.** `make mc SEED=1` (README, 2026-12-23): six of the
   eight mismatch draws give 1 to 5 non-monotonic steps, spikes of 1 to 3 codes at a code transition (for
   example 37, 38, 38, 35, 38 at tt, draw 10002), where the nominal runs give none but ss_cold's three.
   Most of the falls sit on the Gray bits of stages 4 to 6. The tt spike, rerun with the stages' residues and
   decisions saved (the same deck to 660 us, development run): the sample taken at 642.5 us reached stage 4
   with its input at -0.340 V, and stage 4's comparator latched 0 at PH2E falling (648.505 us), as its
   neighbours did; 66 ns later, in the non-overlap, with no phase switching, Q4 rose from 0 to 1.66 V and
   stage 4's input nodes moved by +0.30 V (differential), both within one 1.6 ns time step (after a 10.8 ns
   one). Stage 4 then amplified with the wrong sign and the bits behind it followed. The same deck rerun with
   time points forced at most 1 ns apart from 648.50 to 648.62 us (the corners of a PWL source joined to
   nothing but a resistor, so the circuit is unchanged; development run, 2026-12-23): Q4 stays 0 and the code
   stays 38, so this flip is the simulator's, not the circuit's. This is item 23's jump of a held decision, and
   items 13 and 21 met the same kind of one-step flip of a latch. Not fixed yet: the ramp row that it touches
   has had its three recorded attempts, so the next attempt (time points bounded in the quiet part of each
   half period after the decisions, or item 23's held decision with one solution) waits until the rest of
   the specification is built. `make mc SEED=2` (nine of its twelve runs, README): ss_cold's two draws fall 6
   and 4 times, spikes of up to 8 codes; those falls were not rerun with probes, so their cause is not shown.
25. **The model's ramp counted one code too few.** The first reading of the model's 8192-sample ramp
   (`measure.py model-ramp`, 2026-12-23) gave 8191 codes: the reader counts a code when its reading time less
   the latency (3.5 T) is at or after the first counted sampling instant, 30.5 us, and for that first sample
   44.5e-6 - 14e-6 came out a rounding error below 30.5e-6 in floating point. Fix: the window opens a guard
   (0.2 T) early, as the sine reader's does; `--expect` and `model/run_model.py` refuse a ramp with a code too
   few or too many.
26. **Netgen matched a resistor drawn upside down.** In the redrawn `bias_cgm` the start-up and BIAS_OK
   resistors `RS` and `RY` were first drawn with their terminals exchanged: the kit's `res_high_po` symbol
   netlists its pins in the order M, P, B (the order of its pin boxes), not P, M, so the drawing's plan had them
   reversed. Netgen still reported a unique match, since the kit's setup treats a resistor's two terminals as
   interchangeable; the device lines differed (`XRS RS VSS VSS` for `XRS VSS RS VSS`). Fix: the resistors drawn
   with P up, and `make sch-match` compares the sorted device lines as well as netgen's verdict.
27. **A port drawn as a label.** The first redrawn comparators named INN, RST and RSTB with labels, not input
   pins: xschem still wrote the `.subckt` line from the symbol but exited with status 10, and `make netlists`
   stopped. Fix: every port an input, output or inout pin of the kind it had; `make sch-match` compares the
   `.subckt` lines.
28. **The same circuit gave other figures.** The redrawn schematics, with the same devices and nets but their
   instances in another order in the file, gave the ota bench at tt other last digits: DC gain 67.48145 dB for
   67.48136, phase margin 85.07529 deg for 85.07506, common-mode margin 87.61261 deg for 87.61247. xschem
   writes instances in file order, and ngspice's matrix follows the netlist's order. Fix: the instances and
   ports kept in their old order in each file; the netlists are then the same as before but for the
   `sch_path` comment line, and the ota bench prints the same 110 figures (Laufold leaf schematics record).
29. **A stale copy of ota_fc_core in ota_fc's netlist.** `build/netlist/ota_fc.spice` holds ota_fc_core's
   subcircuit, but the Makefile rebuilt it only when `ota_fc.sch` changed, so a changed core left its old copy
   there, which stage 1's LVS and the converter decks read. Fix: `ota_fc.spice` depends on `ota_fc_core.sch`
   and `.sym`.
30. **Yosys refused the flow's clock gate beside the RTL's.** The flow reads the sequencer's clock gate as the
   kit's `dlclkp_1` from a flow-only file (`flow/laufold_icg_cell.v`), so that the RTL, which the converter
   benches co-simulate, stays as it is. Given to ORFS as a second Verilog file, it stopped synthesis with
   "Re-definition of module `$abstract\laufold_icg'": ORFS reads every file with `read_verilog -defer`,
   which takes one definition of a module. Fix: ORFS's `SYNTH_CANONICALIZE_TCL` hook reads the file with
   `read_verilog -overwrite` once the RTL's hierarchy is elaborated (`flow/laufold_icg_cell.tcl`).
31. **The flow's timing script printed a slack of 0 ns that no path had.** The first `flow/sta.tcl` printed
   its figures with `sta::worst_slack_cmd max` and `min`, an internal call of OpenSTA: 0.0000 at both corners,
   while its own path reports in the same log gave 99.06 ns of setup and 0.12 ns of hold slack (fast corner,
   development run, 2026-12-23). A zero meets both rows, so the error would have passed unseen. Fix: the
   figures come from `sta::worst_slack -max` and `-min`, printed beside `report_worst_slack` (the two agree
   in every run since), and `flow/flow_report.py` refuses a slack that is not finite or over 1e5 ns (OpenSTA
   gives 1e30 where nothing is timed), a missing report and a missing or repeated figure.
32. **The stock clock tree doubled the sequencer's leakage.** The flow's first routed netlist, with ORFS's
   defaults, had 16 `clkbuf_8` in its clock tree (four of them on the ungated branch, only to match the
   latency through the clock gate) and `clkdlybuf4s15_1` delay cells as its 17 port buffers. In the pd bench
   the macro then drew 394 nA at ff_hot, against 210 nA with the Yosys gate netlist (development runs of
   `signoff sim ... pd --corner ff_hot`, 2026-12-23); the limit is 1000 nA. At 250 kHz the tree needs no
   drive strength. Fix: `CTS_BUF_LIST = clkbuf_1` (253 nA; port buffers as `buf_2`, which a run without port
   buffers showed to cost nothing measurable, 252.9 against 252.6 nA), with the same figures of the flow
   bench: no DRC violation and positive slack at both corners (`flow/config.mk`).
33. **The sequencer's bench did not compile on the flow's netlist.** Its power-on check forces the count to
   its terminal value (`force dut.count = 3'd4`); OpenROAD's `write_verilog` keeps the count as three wires,
   `\count[2]` to `\count[0]`, so Icarus found no `dut.count`. Fix: with `FLOW_NETLIST` defined the bench
   forces the three wires (`benches/logic/tb_laufold_seq.sv`). As on the Yosys netlist, forcing a register's
   output wire there does not set the register inside the cell model, so this check is weaker on both gate
   netlists than on the RTL.
34. **`make gates` kept the previous flow's netlist.** The first Makefile gave the flow's two Verilog netlists
   as targets with no recipe behind the flow's `figures.txt`; after the flow ran again, make did not remake the
   SPICE netlist from them, and the pd and power benches started on the netlist of the run before (seen from
   the files' times; both runs were stopped). Fix: the SPICE netlist and the bench's compiled
   netlist depend on `figures.txt` itself, which the flow writes last.
35. **The model bench's check latched a wrong sign at trtol 7.** The first agreement run of the model bench
   (`signoff sim ... model --corner tt`, 2026-12-23) found the sixth comparator deciding 1 for a residue
   62 mV below its threshold in the stages deck, which, having no XSPICE device, ran at ngspice's default
   trtol of 7. The same deck with steps of at most 1 ns decided 0, as the threshold says: the simulator's
   flip, the kind of items 9 and 13. A first fix kept trtol 7 for the fit's run, whose inputs lie 0.12 V or
   more from every threshold (its residues at tt were within 0.11 mV of those at trtol 1, in a quarter of the
   time); over the corners' mismatch samples, though, stage 1 then decided 0 for +0.12 V (ff_hot, sample 1).
   Fix: the deck integrates at trtol 1 in every run, as the converter benches do.
36. **Behavioural sources made the fit's deck three times slower.** The first stages deck fed each stage
   from B sources (`V = 0.9 + v(X)/2`): 0.5 us of it took 93 s against 31 s with plain PWL sources, on the
   same loaded machine (2026-12-23), and a whole run did not end in 10 min. Fix: each side of each input is
   a PWL source that the fit writes.
37. **A later comparator's decision does not hold a full period.** The plan has each comparator hold s_k
   until its next decision, a full period, so that the sequencer reads it mid-way. The model bench's stages
   deck (`signoff sim ... model --corner tt`, 2026-12-23) shows otherwise for the later comparators: stage 2,
   which had decided 0 at 12.5 us, took the sign of its next input at 14.574 us, 74 ns after CLKG fell and its
   sample phase began, two microseconds before the decision at 16.5 us that confirms it; mismatch samples at
   tt do the same, so the fit's search for the decision time, which began 200 ns before the sampling instant,
   found no crossing there. The sequencer reads an even stage's bit at CLKG falling, before that change, so
   the ramp, sine and wake rows read right, but the read's margin is those 74 ns at tt, not half a period.
   Not fixed yet: the comparator's output latch should hold while the comparator tracks. The fit takes the
   decision time from the stages whose Q changes at the decision and records the others (`early_q_stages`
   in `fit.json`).
38. **A planted fault gave an error, not a failure, at one corner.** In the development sign-off of c0eecf5
   (2026-12-23) the fault `stage_cmp_inputs_crossed` was caught at tt, ss_cold and ff_hot (thr_err_lsb 99),
   but at ss_hot the fit on the patched copy found stage 2's residue gain to be -5.2e6: with the sign
   inverted, the residue saturated at both of the fit's inputs on a side, and the slope between them was
   nearly zero. The model refused that parameter file (gains must be positive), the model bench exited 2,
   and signoff counts a run with no value as an error of the row, not a failure, so the fault was not
   caught and the sign-off failed. Fix: the model bench tells the model's refusal of a fitted file from any
   other failure, prints why and `thr_err_lsb = 99` at a nominal run (no agreement shown) and no other
   figure (signoff then reports the other rows as giving no value); checked on a patched copy at ss_hot.
39. **The middle codes' DNL does not hold over a wider set of draws.** The model over 100 further mismatch
   draws at tt (design review DR4; `signoff sim ... model --corner tt --samples 100 --seed 1`, commit 6ff2249,
   2026-12-23) gives DNL sigma 0.290 LSB at code 31 and 0.238 LSB at code 32, and 13 of the 100 draws over
   0.5 LSB (worst 1.049 LSB), each at one of those two codes; the sign-off's 10 draws a corner had all passed
   (worst 0.479 LSB). Cause, from the 100 fits: stage 1's residue offset (its effective references vp_1 and
   vn_1 move together, sigma 6.7 mV) correlates 0.88 with code 31's DNL, stage 1's comparator threshold
   (sigma 1.19 mV) 0.40; the plan budgeted the whole mid-code offset at sigma 2.0 mV. Not fixed yet: stage
   1's OTA offset (doubled by the flip-around) is the likely source; an offset-storing amplify phase or a
   larger input pair are the candidates, to be shown first on the ota bench with mismatch.
40. **Held decisions: the cause of the jumps, and what it costs to see them.** (Design review RV10; items 21,
   23, 24 and 37.) The later comparators took LAT from the inverted early sample phase, so their StrongARM
   stayed in evaluation for the whole amplify phase with its input pair on the live input, and the held bit
   depended on those devices. They now take a strobe from the clock generator (`noc_clkgen` STB1, STB2) over
   the early lead, 11 to 17 ns (noc bench at the four corners, 2026-12-24): the bit is written there and
   held by the SR latch, the StrongARM reset. Found on the way, each on the hold bench (`benches/inc/hold.inc`:
   four later comparators on the clock generator, each input at +-0.3 V at its decision, 0 V from 25 ns after
   it, the other sign from 130 ns), development runs of 2026-12-24 at ss_cold unless named:
   - A first strobe from PHxE falling to just before the other phase rises (68 to 111 ns) held the StrongARM in
     evaluation through the non-overlap. Under the trapezoidal rule at trtol 7 it jumped to the other state in
     one 19 ns step 92 ns after a right decision, with its preamplifier still 0.65 V the right way (hold_wrong
     2 of 40 decisions); the strobe was cut to the early lead.
   - The held bit's own nodes were a few femtofarads: ngspice's step control bounds each step's error by the
     charge on each capacitance with chgtol (1e-14 C) as its floor, more than such a node swings. With 5 fF on the
     held node, Gear at trtol 7 let the SR latch flip with its inputs shut (hold_changes 4; in one run a held bit
     fell from 1.62 V to 0 in one 6.6 ns step about 90 ns after its decision, as the other phase rose); with
     20 fF, 2; with 40 fF, 0 (plain ngspice runs, verification record). At trtol 1, the converter decks' value,
     none of these moved. A floor of chgtol = 1e-16 C removed the flips at trtol 1
     under either method (with the long strobe; plain ngspice runs), but cost too much: on the ss_cold ramp deck run to 62 us, Gear 188 s, Gear with
     chgtol 1e-16 381 s, the trapezoidal rule with it 286 s (and 191 s with reltol 3e-3, 217 s with chgtol
     1e-15); the whole sine with the trapezoidal rule and chgtol 1e-16 had not ended after 52 CPU-minutes at any
     of the four corners, where Gear at the default takes 15 to 17 (runs stopped, 2026-12-24).
   - At trtol 7 the decisions themselves went wrong inside the 11 to 17 ns strobes: Gear at trtol 7, ff_hot,
     the first 11 of 30 mismatch samples (run stopped there): a wrong bit at the read in 3 samples, a decision
     that did not move Q or that no measure found in 5, 3 clean. trtol 7 was already refused for the converter
     (items 17 and 22) and is not used; the looser setting of the hold bench is the trapezoidal rule at trtol 1.
   - The hold bench first searched for each change of Q from the strobe's half-VDD point; Q can change while the
     strobe is still rising, so a right decision read as a change 4 us later (a read margin of -2 us); it now
     looks from 10 ns before, and counts a change outside the strobe only while the strobe is under VDD/10.
   Fix: the strobe over the early lead, and a 4.4 x 4.4 um MIM (about 42 fF) on each of the SR latch's nodes
   (CQ, CQB in `comparator`), so that the held bit swings about 68 fC, over the step control's floor, and
   coupling moves it little; the converter decks stay on Gear at the default chgtol (`benches/inc/
   integration.inc`), and the hold bench runs there and under the trapezoidal rule (hold_loose). Results in the
   verification record.
41. **The first strobe pulsed after both phases.** STB2 was first NOR(PH2E, a1), high from PH2E falling until
   phase 1 began; but between phase 1's end and phase 2's start PH2E and a1 are low as well, so STB2 pulsed
   there too, deciding stage 2's bit on the wrong half period (hold bench, tt, 2026-12-24: STB2 rising at
   22.50 us, a CLKG fall). Fix: each strobe is gated by the request of the phase that follows it (STB2 by r1n,
   low only while CLKG and EN are high), which also keeps it low while parked; the noc bench counts the strobe
   pulses (8 in four periods, none as a phase starts).
42. **The model's stages deck reads residues at Gear and the default chgtol.** On the branch `helper-model`
   (not merged; its runs of 2026-12-24 in the tree of 50a5935, one at a time), the fit deck at the same inputs
   under Gear at the default floor against the trapezoidal rule with chgtol 1e-16: the same decisions, but
   residues up to 100 uV apart and gains up to 3.4e-4 (ss_cold sample 1), and stage 1's unsettled tail read as 0
   (6.4 ppm at tt); the trapezoidal rule at the default floor decided 1 for -0.38 V at stages 3 and 5 (ss_hot).
   The tight floor costs that deck about 48 % more Newton iterations. Not fixed on main: the branch has the deck
   on the tight floor, a shorter run, narrower first brackets for the comparator searches, a check that each
   stage decides with its input's sign, and a 7-sample agreement check; its 44 runs would cost about 127
   CPU-minutes against 107 today (allowance 25). To be merged and run through the sign-off with the strobed
   comparators. (The branch is not in this repository; the changes listed here are to be made
   again.)
43. **A stage-1 comparator decision that depends on the one before.** Found by the same branch's agreement runs
   (tt, under three integration settings): right after an input of -0.45 V stage 1 decides 0 at +1/16 LSB above
   its threshold, and right after -1/8 LSB it decides 1. The model has no memory, so the agreement check should
   see this; its ladder's order hides it. Cause not traced yet (the replica hold or the comparator's reset are
   the candidates, to be shown on the cmp bench). Open.
44. **The hold rows judged their samples at tt alone.** A row with `samples` and no `corners` runs its mismatch
   samples at the typical corner only (signoff's rule for sampled rows). So the clean-clone CI of f51770e ran the
   hold bench's 30 samples at tt alone, and the pending row `hold_loose_read_margin`, written from development
   runs at ff_hot (`--seed 1`, draws 10001 to 10030), had nothing under it: SIGNOFF FAIL on that item. Fix: the
   six hold rows name the four corners; the pending row's reason gives the sign-off's own samples (1 to 30, the
   default seed), run at each corner before it was written.
45. **The cmp bench's later comparator and its integration, against the strobed design.** Found on the branch
   `helper-cmp` (not merged; its runs of 2026-12-24 in the tree of 50a5935, under /tmp/hcmp, 30 samples at four
   corners). The deck still gives the later comparator a 1 us LAT at ngspice's default chgtol.
   - At ff_hot that floor puts stage-1 offsets up to 2 search steps (0.125 mV), the later offsets up to 4
     (0.25 mV) and slew_err one step off the same deck at 5 ns steps with chgtol 1e-16.
   - An 11 ns strobe moves the later offsets by up to 0.875 mV a sample. The sigmas stay met; the slowest later
     decision is 1.99 ns (ss_cold) against the 11 ns strobe.
   - `ileak_na` is not leakage: with the clocks running in its PD run it is mostly the latch recharging after
     each LAT pulse (static leakage 0.36 nA at tt sample 1, against about 40 nA printed).
   - On the way: a control vector named `lt` was read as the operator, so two counters stopped counting (fix:
     renamed). A DC operating point of the PD run read 20.5 uA, since the NOR SR latch settles at its balance
     point (fix: kept the transient). trtol 7 with chgtol 1e-16 moved stage 1's threshold by 1.8 mV (fix:
     trtol 1).
   The branch's deck: strobe, chgtol 1e-16, no `reset` between runs, narrower first brackets, 1373 CPU-seconds
   for 120 runs against 2619 s today (allowance 900 s). Not merged: it has not run through the sign-off. (As
   with item 42, the branch is not in this repository since; the deck's changes listed here are to be made
   again.)
