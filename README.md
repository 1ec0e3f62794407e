# Laufold

Laufold is a 6-bit, 250 kS/s switched-capacitor folding ADC hard macro on SKY130 for the RSSI and gain-control
path of a low-power 2.4 GHz receiver. Five fully differential flip-around folding stages each take the sign of
their input as one Gray bit and pass on the residue 2|x| - Vref, on `cap_mim_m3_1` capacitors; a sixth
comparator gives the last bit. A sequencer in SystemVerilog gates the stage clocks, aligns the bits, converts
Gray to binary and holds VALID low until the bias and the OTAs have settled. Targets: under 70 uW converting,
under 1 uA powered down, a valid code within 24 us of wake-up, one supply of 1.62 to 1.98 V, -20 to 85 C.

```
 INP,INN ─▶ STAGE1 ─▶ STAGE2 ─▶ STAGE3 ─▶ STAGE4 ─▶ STAGE5 ─▶ CMP6
 (±0.5 V)    │s1       │s2       │s3       │s4       │s5       │s6
 VREFP,VREFN,VCM ─▶ all stages                                   ▼
 CLK ─▶ SEQUENCER ─(gated clock CLKG, EN)─▶ NOC ─▶ stage phases, latch strobes, PRESET
 PD ──▶ BIAS (start-up, power-down) ─▶ OTAs, comparators;  BIAS_OK ─▶ SEQUENCER
 PD ──▶ SEQUENCER                                 SEQUENCER ─▶ D[5:0], VALID
```

Stage 1 is drawn in Magic (DRC clean, LVS matched, extracted with capacitance) and every converter row simulates
its extracted netlist; stages 2 to 5 carry stage 1's extracted wire loads as estimates until they are drawn. The
stage-1 comparator decides on a held copy of the input; the later comparators write each bit in a strobe over
the early lead (11 to 17 ns) and hold it on an SR latch with their inputs released (design review RV10). The
core's real-number SystemVerilog model is fitted at every corner and mismatch sample from block simulations; the
sequencer goes through the kit's stock OpenROAD flow, and its final netlist runs on transistors in the power
benches.

@@RESULTS@@

## Set-up

The project needs `signoff`, the sign-off tool of this workplace: it judges every row of the specification;
its last line is the verdict and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on
the pending list). It also needs the SKY130 kit under `PDK_ROOT`, xschem, ngspice with d_cosim, Icarus Verilog,
Yosys, OpenROAD with its flow scripts (ORFS) at `FLOW_HOME`, Magic, Netgen, KLayout and Python 3 with pytest
and matplotlib (the datasheet's plots).

- The main job, the 256-sample ramp on the transistor converter, printing the codes: `make sim CORNER=tt`
- The tests (what CI runs): `bash .ci/run`

Other targets: `make help`. Every converter target draws and extracts stage 1 first (`make stage1`). `make corners` runs the ramp at the four corners, `make mc SEED=N` the ramp with
two mismatch draws of seed N at each (samples N*10000+1 and +2, with the corner's nominal run beside them:
`signoff sim` takes no single sample); `make wake`, `make sine`, `make ota`, `make cmp`, `make bias`, `make
noc`, `make hold`, `make hold_loose`, `make pd`, `make power`, `make power_blocks`, `make poweron` run one bench at
`CORNER`; `make stage1` draws stage 1 and
extracts it; `make flow` runs the sequencer's OpenROAD flow; `make sch-match SCH_REV=R` matches the leaf
schematics against the same cells at git revision R (netgen; the leaf schematics record); `make model-check`
runs the core's real-number model on `MODEL_PARAMS` (default `model/ideal.params`); `make test` runs pytest (the
model's harness among the tests) and the sequencer's Icarus bench, on the core's model, on the sequencer's RTL
and its two gate netlists; `make signoff` runs every row; `make model` fits the model at each corner
(`model/fit/CORNER.json`), `make model SEEDS=N` runs the model bench over N further mismatch seeds at tt;
`make datasheet` writes `doc/datasheet.md` and its plots from the last sign-off's folders and the run of
`make power_blocks CORNER=tt` (the supply current of each block; no row reads it, so `signoff run` leaves it out);
without a sign-off it says which command makes one.

## Using the macro

The datasheet (`doc/datasheet.md`) gives the pins, the timing and every figure. In short:
- Supply 1.62 to 1.98 V on VDD (analog and logic share it), VSS ground.
- Drive INP and INN differentially around VCM, +-0.25 V each side for full scale (x = V(INP) - V(INN)
  from -0.5 to +0.5 V; the benches drive them through 1 kohm a side). VREFP = 1.15 V, VREFN = 0.65 V and
  VCM = 0.9 V come from the system (the benches put 20 ohm of pad and wiring in series with each, and the
  macro's switches draw their charge through them).
- CLK 250 kHz, 50 % +- 5 % duty. Stage 1 samples as CLK falls; D[5:0] (binary, D5 the MSB) and VALID change
  on CLK falling 3 periods later: read them on CLK rising.
- PD = 1 powers the macro down (bias off, clocks stopped, VALID and D low). After PD falls, wait for VALID:
  the first code it flags is within 1 LSB of the settled code (row `wake_time`, at most 24 us).
- The sequencer is a gate netlist from the kit's stock OpenROAD flow (`flow/`); the core's stage 1 is drawn
  (`make stage1`), the rest of the core is not drawn yet.

## Files

`xschem/` leaf cells (schematics and symbols), `spice/` the stages, the stage-1 replica sample-and-hold,
core and top, `layout/` the Magic scripts of stage 1, `rtl/laufold_seq.sv` the
sequencer, `model/` the core's real-number model, its harness, its runner and parameter files, `benches/` one
ngspice deck a bench (`benches/logic/` the sequencer's Icarus bench, `benches/inc/` the shared bench sources),
`scripts/` measurement (`measure.py`) and helpers, `flow/` the sequencer's OpenROAD flow (configuration,
constraints, run script, timing and report scripts) and its Yosys synthesis, `signoff/` the configuration, the
locked limits and the pending list, `doc/` the verification record (`doc/verification.md`), the datasheet (`doc/datasheet.md`, generated), the review table (`doc/design_review.rst`), the design failures, the
crossings record, the leaf schematics' record (`doc/schematics.md`) with a plot of each, and the layout plots,
`tests/` pytest with its cases and `tests/faults/` the planted faults' patches. The history of the runs is the
verification record, `doc/verification.md`.
