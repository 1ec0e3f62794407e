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
   every cell, and the top mark cleared before `write_spice` (`flow/synth_spice.tcl`).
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
   Cause: abc mapped the clock gate's AND to `and2_0`, the weakest cell, which drives 13 flip-flops and the clock
   generator: its slow edge clocked the flip-flops at different times and the later ones saw their inputs
   already changed (hold race). Fix: the synthesis script swaps the cell that drives CLKG to `and2_4`
   (`flow/synth_spice.tcl`). The routed flow (not built) will need a clock tree for the same reason. Still open in
   the wake runs: the gate-level flip-flops change D at the first gated-clock rising edge, even at 10 ns steps,
   so the wake post refuses every run (signoff/pending, wake_time).

