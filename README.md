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

## Results

**Status: every row of the specification met at every corner but the model's DNL (pending, below).** Each row
with its limit and the figure at each corner (the worst over the samples where a row has them), from the
clean-clone CI of 15c51e0 (`bash .ci/run`, empty HOME, 8 cores, 2026-12-25; verification record): the
specification's sign-off SIGNOFF OPEN, every failure on the pending list (5415 s for its table, 6310 s with the
planted faults); stage 1's own sign-off SIGNOFF PASS. That CI took 107 minutes; the CI of a842bd7, the same circuit
and benches on a machine of the same description, took 127, over CI's 120 (simulation cost, below). Every figure
equals that of the earlier CIs of the same circuit (verification record). Converter rows
simulate stage 1's extracted netlist (capacitance only) with every other block on its schematic; model rows come
from the model fitted to block simulations with the same extracted stage 1. Rows not met are on
`signoff/pending`, each with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| ramp missing codes (and at tt alone) | 0 | 0 | 0 | 0 | 0 | met (CI; ramp DNL 0.22 LSB at every corner) |
| ramp non-monotonic steps (and at tt alone) | 0 | 0 | 0 | 0 | 0 | met (as above; ss_cold fell 3 times on the earlier circuit) |
| near-Nyquist sine SNDR, transistors | >= 34 dB | 36.79 | 37.52 | 37.68 | 36.68 | met (CI) |
| DNL (model), worst of 10 mismatch samples | <= 0.5 LSB | 0.594 | 0.594 | 0.602 | 0.626 | unmet in sample 5 at every corner, pending (CI; the others at most 0.47) |
| SNDR (model), worst of 10 mismatch samples | >= 34 dB (36 stretch) | 36.60 | 36.64 | 36.63 | 36.57 | met, stretch met (CI) |
| model's stage-1 residue gain against the transistors | <= 0.5 % | 0.072 | 0.057 | 0.075 | 0.088 | met (CI) |
| model's thresholds against the transistors | <= 0.25 LSB | 0.125 | 0.0625 | 0.0625 | 0.0625 | met (CI; the check's resolution is 1/16 LSB) |
| OTA DC gain, lowest of the loads | >= 55 dB | 67.5 | 66.2 | 65.8 | 68.0 | met (CI) |
| OTA phase margin, lowest of the loads | >= 60 deg | 86.1 | 85.0 | 86.1 | 86.1 | met (CI) |
| OTA common-mode phase margin | >= 60 deg | 88.0 | 88.3 | 88.4 | 87.9 | met (CI) |
| stage 1's loop on its extracted netlist (`signoff/stage1.toml`) | >= 60 deg | 87.4 | 90.8 | 89.3 | 86.9 | met (CI, stage 1's sign-off SIGNOFF PASS) |
| bias start-up to 0.5 % | <= 3 us | 2.06 | 2.26 | 2.22 | 1.87 | met (CI) |
| comparator offset sigma, stage 1 (30 samples) | <= 4 mV | 1.36 | 1.29 | 1.28 | 1.94 | met (CI) |
| comparator offset sigma, later (30 samples) | <= 6 mV | 1.98 | 2.03 | 2.03 | 1.95 | met (CI) |
| wake-up to 1 LSB, worst of the six cases | <= 24 us | 22 | 22 | 22 | 22 | met (CI; 19 to 22 us over the cases) |
| powered-down current, the flow's final netlist | <= 1000 nA at ff_hot (200 nA stretch at tt) | 50.9 (stretch) | | | 344 | met, stretch met (CI) |
| active power, tt, the flow's final netlist | <= 70 uW | 37.2 | | | | met (CI) |
| sequencer bench failures; flow setup and hold slack, DRC | 0; >= 0 ns; 0 | 0; 99.18, 0.134; 0 | | | | met (CI) |
| held bits: changes outside the strobe / wrong / least read margin, 30 samples, Gear (project's rows) | 0 / 0 / >= 1 us | 0 / 0 / 1.996 | 0 / 0 / 1.994 | 0 / 0 / 1.994 | 0 / 0 / 1.997 | met (CI) |
| the same under the trapezoidal rule (hold_loose) | 0 / 0 / >= 1 us | 0 / 0 / 1.996 | 0 / 0 / 1.994 | 0 / 0 / 1.994 | 0 / 1 / -2.003 | wrong bit and read margin unmet at ff_hot (1 and 5 of 30 samples), pending (CI) |

Planted faults (`tests/faults/`, patches that signoff applies to a copy; each must turn its check from pass to
fail): `seq_stage3_early` (row logic_failures), `stage_cmp_inputs_crossed` (row model_thresholds, patch renewed
for the comparator's strobe port), `bias_rs_decimal` (row active_power) and `stage1_vref_labels` (LVS of the
drawn stage 1, caught in that CI's stage-1 sign-off, SIGNOFF PASS). In the CI of 15c51e0 every one was caught
(its faults' check PASS, 3 of 3, 894 s; stage 1's PASS).

Simulation cost (design review RV9): not within the plan's 220 CPU-minutes, and the CPU time of a run changes up to
about twofold between the machines met. The CI of a842bd7 (above; 8 cores, AMD EPYC at 2.45 GHz) summed 909
CPU-minutes over its monitored runs (`scripts/bench_times.py --cpu` in its log): ramp 366 (83 to 104 a corner),
model 179 (with the four reruns of its planted fault), sine 105 (25 to 28 a corner), wake 104, cmp 52, hold 34,
hold_loose 23, power 28 (with its planted fault's rerun), power_blocks 12, pd 6, the rest under 1. Its wall time is
the build (109 s), the specification's table (6604 s, ended about 4 minutes after the ramp at ss_cold, 6370 s),
then the planted faults (862 s, the longest their rerun of the power bench, 755 s): 127 minutes. The CI of 15c51e0
(above), on another machine of that description with the same figures and codes, summed 753 CPU-minutes (ramp 298,
model 149, sine 111, wake 60, cmp 40, hold 27, hold_loose 25, power 24, power_blocks 14, pd 4) and took 107
minutes: its ramp at ss_cold 4848 s, its table 5415 s, its planted faults 894 s. On a machine like
that of the CIs of a6c95c1 and 90c2e69 (8 cores at 2.0 GHz; a ramp took 111 to 131 CPU-minutes there) the CI took
168 and 217 minutes; the CI of f51770e, on a faster machine, summed 566 CPU-minutes with the hold rows at tt alone,
and the landing CI of 365547a, the same circuit, passed in 4509 s. The logic and flow commands run from the
project's folder, outside every run folder, so the monitor does not count them. The benches' time-outs stop hung
runs only (ramp 240 min, sine 120): on the slower machine the ramps outran a 110-minute one and two sines a
50-minute one (the CI of 365547a there, 2026-12-24, ended SIGNOFF FAIL on those alone). `.option xtrtol=7`, tried
again on the strobed circuit (2026-12-24), ran the sine about three times faster and gave wrong codes at every
corner (SNDR 1.7 to 20.4 dB), so it stays out (verification record). Short sine records at trtol 7 (2026-12-25)
traced wrong codes to wrong comparator decisions, stage 1's also with capacitors added on every StrongARM output;
with capacitors on stage 1's latch nodes X1 and X2 as well, the whole sine at trtol 7 kept its codes at tt and lost
them at the other three corners (verification record). Most of a converter run is the devices' loading at some 250
time points after each clock edge; `.option bypass=1` (2026-12-25) ran the first 60 us of the ramp deck 1.6 times
faster and changed 4 of the 192 sine codes of three corners (2 at tt, 2 at ff_hot), and a tolerance twice as tight
kept tt's codes and changed one at ff_hot, the same one that `bypass=1` changed: the signed-off records carry an
error of their own, and against that tighter run `bypass=1` still changed two codes at tt, so it stays out. Which
reference a faster setting must match, and what the CI may cost, wait for the lead (pending `sim-cost`; verification
record).

Still open, each on `signoff/pending`: the DNL row (one mismatch sample in ten over 0.5 LSB at the middle codes,
design review DR4; the next part of the plan stores the offsets of stages 1 and 2), the hold bench's read margin
under the trapezoidal rule (5 of 30 samples at ff_hot; a candidate fix, a 42 fF MIM on each StrongARM output of the
later comparators, met the hold rows at every corner in development runs and is not merged; the branch that held it
is not in this repository), the mismatch ramps on the new comparators (not run yet), the simulation cost (above),
level-crossing sampling, and three finds of the helpers of 2026-12-24. The history of the runs, the mismatch ramps
and model runs of earlier circuits and the attempts at the simulation time are in the verification record; each
design failure, with its cause and fix, in the design failures list (`doc/failures.md`); the design-review findings
in the review table (`doc/design_review.rst`).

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

The datasheet (`doc/datasheet.md`) gives the pins, the timing and every figure (CI writes its own copy under
`build/datasheet/`). In short:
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
