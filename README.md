# Laufold

Laufold is a 6-bit, 250 kS/s switched-capacitor folding ADC hard macro on SKY130 for the RSSI and gain-control
path of a low-power 2.4 GHz receiver. Five fully differential flip-around folding stages each take the sign of
their input as one Gray bit and pass on the residue 2|x| - Vref, on `cap_mim_m3_1` capacitors; a sixth
comparator gives the last bit. A sequencer in SystemVerilog gates the stage clocks, aligns the bits, converts
Gray to binary and holds VALID low until the bias and the OTAs have settled. Targets: under 70 uW converting,
under 1 uA powered down, a valid code within 24 us of wake-up, one supply of 1.62 to 1.98 V, -20 to 85 C.

**Status: converting on transistors at four corners with stage 1 drawn and extracted.** Every block of the
plan is built. Stage 1 is drawn in Magic (DRC clean in both decks, LVS matched, extracted with capacitance),
and every converter row simulates its extracted netlist. The stage-1 comparator decides on a held copy of the
input (design review RV1). The converter benches integrate with Gear and feed the co-simulated sequencer
through a bridge with one threshold: with the trapezoidal rule held decisions jumped to the other state in one
time step, and the old bridge's undefined band made the sequencer clock twice on some edges (design failures,
items 21 and 22). Still open, each on `signoff/pending` with its reason: the model and its rows, the
sequencer's flow, the datasheet, the planted faults, the mismatch ramps (`make mc`) and level-crossing
sampling; and, with no row of their own, the simulation-time budgets (below).

```
 INP,INN ─▶ STAGE1 ─▶ STAGE2 ─▶ STAGE3 ─▶ STAGE4 ─▶ STAGE5 ─▶ CMP6
 (±0.5 V)    │s1       │s2       │s3       │s4       │s5       │s6
 VREFP,VREFN,VCM ─▶ all stages                                   ▼
 CLK ─▶ SEQUENCER ─(gated clock CLKG, EN)─▶ NOC ─▶ stage phases, PRESET
 PD ──▶ BIAS (start-up, power-down) ─▶ OTAs, comparators;  BIAS_OK ─▶ SEQUENCER
 PD ──▶ SEQUENCER                                 SEQUENCER ─▶ D[5:0], VALID
```

## Results

Each row of the specification with its limit, the figure at each corner and the run that made it; "extracted"
means stage 1's extracted netlist, "schematic" its schematic (both with every other block on its schematic).
The run of a whole sign-off is named by its date; single runs by their command (`signoff sim
signoff/laufold.toml BENCH --corner C`, "C" each corner). Rows not met are on `signoff/pending` with their reason.

| row | limit | figure | run | status |
|---|---|---|---|---|
| ramp missing codes (and at tt alone) | 0 | extracted, first-cut comparator: tt 0, ff_hot 0 (ramp DNL 0.22 LSB); schematic stage 1, first-cut comparators: ss_cold 0, ss_hot 0; schematic, redesigned stage-1 comparator: tt 0 (DNL 0.22, INL 0.23 LSB) | `signoff sim ... ramp --corner C` (`--schematic` where schematic), 2026-12-22/23; each about 31 to 42 min on one core | met where run; the whole sign-off of this commit: see below |
| ramp non-monotonic steps (and at tt alone) | 0 | the same runs: tt 0, ff_hot 0, ss_cold 9, ss_hot 6, tt (redesigned comparator) 0 | as above | unmet at ss: pending (design failures, item 20) |
| near-Nyquist sine SNDR, transistors | >= 34 dB | schematic stage 1: tt 36.9, ss_cold 34.8, ss_hot 37.7, ff_hot 36.6 dB; extracted stage 1: tt 32.9, ss_cold 32.4, ss_hot 37.7, ff_hot 36.7 dB | `signoff sim ... sine --corner C` (`--schematic`), 2026-12-23, 11 to 12 min a corner | unmet extracted at tt and ss_cold: pending |
| DNL, SNDR (model) | 0.5 LSB; >= 34 dB (36 stretch) | model not built | - | pending |
| OTA DC gain, lowest of the loads | >= 55 dB | tt 67.5, ss_cold 66.2, ss_hot 65.8, ff_hot 68.0 dB | `signoff sim ... ota --corner C`, 2026-12-22 | met |
| OTA phase margin, lowest of the loads | >= 60 deg | tt 85.1, ss_cold 83.9, ss_hot 85.1, ff_hot 85.1 deg; stage 1's loop extracted: 87.4, 90.8, 89.3, 87.0 deg | as above; `signoff run signoff/stage1.toml`, 2026-12-23 | met |
| OTA common-mode phase margin | >= 60 deg | tt 87.6, ss_cold 88.0, ss_hot 88.1, ff_hot 87.5 deg | as above | met |
| bias start-up to 0.5 % | <= 3 us | tt 2.06, ss_cold 2.26, ss_hot 2.22, ff_hot 1.87 us | `signoff sim ... bias --corner C`, 2026-12-22 | met |
| comparator offset sigma, stage 1 (30 samples) | <= 4 mV | tt 0.99, ss_cold 1.29, ss_hot 1.17, ff_hot 1.14 mV | `signoff sim ... cmp --corner C --samples 30`, 2026-12-23 | met |
| comparator offset sigma, later (30 samples) | <= 6 mV | tt 1.82, ss_cold 1.82, ss_hot 1.82, ff_hot 1.83 mV | as above | met |
| wake-up to 1 LSB, six cases a corner | <= 24 us | tt, first-cut stage 1: 15 to 22 us over the six cases; ss_cold case 2: 21 us | `signoff sim ... wake --corner C --at wake_case=K`, 2026-12-22 | met where run; the whole sign-off: see below |
| powered-down current | <= 1000 nA at ff_hot (200 nA stretch at tt) | ff_hot 183 nA | `signoff sim ... pd --corner ff_hot`, 2026-12-22 | met |
| active power, tt | <= 70 uW | 36.1 uW | `signoff sim ... power --corner tt`, 2026-12-23 (the bench is good to about +-2 uW: its 0.1 us steps make the supply current ring) | met |
| model residue gain, thresholds | 0.5 %, 0.25 LSB | model not built | - | pending |
| sequencer bench failures, RTL and gate netlist | 0 | 0 and 0 | `make logic`, 2026-12-22 | met |
| sequencer flow slack, DRC | >= 0 ns, 0 | flow not built | - | pending |

**The whole sign-off of this commit** (clean-clone `.ci/run`): run on 2026-12-23 from a clean clone; its verdict, each bench's wall time and the whole run's are in the CI log (`.ci/run` prints them) and in the issue's note.

Block figures with no row of their own (plan targets; all from `signoff sim ... BENCH --corner C` at the four
corners, 2026-12-22, and the crossings record, Laufold crossings record): `noc_clkgen` non-overlap 58 to 99 ns,
early lead 11 to 16 ns; `tgate_in1` sampling time constant 0.5 to 1.9 ns, in-loop switches at most 47.5 kohm;
`ota_fc` 1.75 uA without its 0.5 uA bias, swing +-0.3 V at every corner; `bias_cgm` 0.40 to 0.65 uA into each
OTA and 0.20 to 0.33 uA into each comparator, BIAS_OK 0.05 to 0.11 us after PD falls, 0.06 to 3.8 nA powered
down; `comparator_s1` 1.4 to 2.9 uA (mean of 30 samples at each corner), decision 0.6 to 2.4 ns after the amplify
phase starts; the drawn stage 1 31,483 um2 with 1,845 fF of extracted wiring.

## Set-up

The project needs `signoff`, the sign-off tool of this workplace: it judges every row of the specification;
its last line is the verdict and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on
the pending list). It also needs the SKY130 kit under `PDK_ROOT`, xschem, ngspice with d_cosim, Icarus Verilog,
Yosys, Magic, Netgen, KLayout and Python 3 with pytest.

- The main job, the 256-sample ramp on the transistor converter, printing the codes: `make sim CORNER=tt`
- The tests (what CI runs): `bash .ci/run`

Other targets: `make help`. `make corners` runs the ramp at the four corners, `make mc SEED=N` the ramp with
mismatch draw N at each; `make wake`, `make sine`, `make ota`, `make cmp`, `make bias`, `make noc`, `make pd`,
`make power`, `make poweron` run one bench at `CORNER`; `make stage1` draws stage 1 and extracts it; `make test`
runs pytest and the sequencer's Icarus bench on its RTL and its gate netlist; `make signoff` runs every row.

## Files

`xschem/` leaf cells (schematics and symbols), `spice/` the stages, the stage-1 replica sample-and-hold,
core and top, `layout/` the Magic scripts of stage 1, `rtl/laufold_seq.sv` the
sequencer, `benches/` one ngspice deck a bench (`benches/logic/` the sequencer's Icarus bench, `benches/inc/`
the shared bench sources), `scripts/` measurement (`measure.py`) and helpers, `flow/` the sequencer's synthesis
to a gate netlist, `signoff/` the configuration, the locked limits and the pending list, `doc/` the review table
(`doc/design_review.rst`), the design failures, the crossings record and the layout plot, `tests/` pytest with its cases.
