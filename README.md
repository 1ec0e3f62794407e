# Laufold

Laufold is a 6-bit, 250 kS/s switched-capacitor folding ADC hard macro on SKY130 for the RSSI and gain-control
path of a low-power 2.4 GHz receiver. Five fully differential flip-around folding stages each take the sign of
their input as one Gray bit and pass on the residue 2|x| - Vref, on `cap_mim_m3_1` capacitors; a sixth
comparator gives the last bit. A sequencer in SystemVerilog gates the stage clocks, aligns the bits, converts
Gray to binary and holds VALID low until the bias and the OTAs have settled. Targets: under 70 uW converting,
under 1 uA powered down, a valid code within 24 us of wake-up, one supply of 1.62 to 1.98 V, -20 to 85 C.

**Status: first cut, converting on transistors at tt.** Every block of the plan exists at a first cut;
the 256-sample ramp on the transistor converter (sequencer co-simulated) gives all 64 codes, monotonic, at tt.
The other corners of the ramp, the comparator offsets over their 30 samples, the wake-up on transistors, the model,
the flow and the stage-1 layout are open: every unmet or unrun row is on `signoff/pending` with its reason.

```
 INP,INN ─▶ STAGE1 ─▶ STAGE2 ─▶ STAGE3 ─▶ STAGE4 ─▶ STAGE5 ─▶ CMP6
 (±0.5 V)    │s1       │s2       │s3       │s4       │s5       │s6
 VREFP,VREFN,VCM ─▶ all stages                                   ▼
 CLK ─▶ SEQUENCER ─(gated clock CLKG, EN)─▶ NOC ─▶ stage phases, PRESET
 PD ──▶ BIAS (start-up, power-down) ─▶ OTAs, comparators;  BIAS_OK ─▶ SEQUENCER
 PD ──▶ SEQUENCER                                 SEQUENCER ─▶ D[5:0], VALID
```

## Results

Each row of the specification with its limit, the figure at each corner run so far and the run that made it.
"pending" rows are listed with their reason in `signoff/pending`.

| row | limit | figure | run | status |
|---|---|---|---|---|
| ramp missing codes | 0 | tt: 0 (256 codes, ramp DNL 0.22 LSB, INL 0.23 LSB) | `signoff sim signoff/laufold.toml ramp --corner tt`, 2026-12-22, 41 min | met at tt; ss_cold and ss_hot stop at the initial time point, ff_hot not run: pending |
| ramp non-monotonic steps | 0 | tt: 0 | as above | met at tt; pending |
| DNL (model) | 0.5 LSB | model not built | - | pending |
| SNDR (model) | >= 34 dB (36 stretch) | model not built | - | pending |
| OTA DC gain, lowest of the loads | >= 55 dB | tt 67.5, ss_cold 66.2, ss_hot 65.8, ff_hot 68.0 dB (at +-0.3 V swing: 66.5, 63.0, 59.0, 67.5) | `signoff sim ... ota --corner C`, 2026-12-22 | met |
| OTA phase margin, lowest of the loads (stage 5's) | >= 60 deg | tt 85.1, ss_cold 83.9, ss_hot 85.1, ff_hot 85.1 deg | as above | met |
| comparator offset sigma, stage 1 | <= 4 mV | tt 2 samples: 2.03 mV; ss_cold 2 samples: 1.41 mV | `signoff sim ... cmp --samples 2`, 2026-12-22 | 30 samples not run: pending |
| comparator offset sigma, later | <= 6 mV | tt 2 samples: 0.84 mV; ss_cold 2 samples: 1.46 mV | as above | pending |
| wake-up to 1 LSB | <= 24 us | transistors: no figure (gate-level flip-flops, see pending); sequencer alone: 22.95 us worst over 80 PD phases with BIAS_OK at 3 us; bias alone: BIAS_OK 0.05 to 0.11 us, currents within 0.5 % in 1.8 to 2.4 us | `make logic`; `signoff sim ... bias --corner C`, 2026-12-22 | pending |
| powered-down current | <= 1000 nA at ff_hot (200 nA stretch at tt) | ff_hot 186 nA; tt 14 nA | `signoff sim ... pd --corner ff_hot` and `--corner tt`, 2026-12-22 | met; stretch met |
| active power, tt | <= 70 uW | 37.7 uW (21.0 uA), VALID high at the end | `signoff sim ... power --corner tt`, 2026-12-22 | met |
| model residue gain, thresholds | 0.5 %, 0.25 LSB | model not built | - | pending |
| sequencer bench failures | 0 | 0 | `make logic`, 2026-12-22 | met |
| sequencer flow slack, DRC | >= 0 ns, 0 | flow not built | - | pending |

Block figures with no row of their own (plan targets): `ota_fc` 1.75 uA without its 0.5 uA bias, loop unity gain
1.1 to 1.4 MHz (stages 1 to 4) and 2.6 to 3.3 MHz (stage 5); `bias_cgm` 0.52 to 1.25 uA of its own, 0.36 to
0.71 uA into each OTA over the corners with the resistor corners, power-down 0.06 to 3.8 nA, BIAS_OK low through a
20 us supply ramp until the current is up (`signoff sim ... bias`, four corners, 2026-12-22).

## Set-up

The project needs `signoff`, the sign-off tool of this workplace: it judges every row of the specification;
its last line is the verdict and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means every failure is on
the pending list). It also needs the SKY130 kit under `PDK_ROOT`, xschem, ngspice with d_cosim, Icarus Verilog,
Yosys and Python 3 with pytest.

- The main job, the 256-sample ramp on the transistor converter, printing the codes: `make sim CORNER=tt`
- The tests (what CI runs): `bash .ci/run`

Other targets: `make help`. `make corners`, `make wake`, `make ota`, `make cmp`, `make pd`, `make power` run one
bench; `make test` runs pytest and the sequencer's Icarus bench; `make signoff` runs every row.

## Files

`xschem/` leaf cells (schematics and symbols), `spice/` the stages, core and top, `rtl/laufold_seq.sv` the
sequencer, `benches/` one ngspice deck a bench (`benches/logic/` the sequencer's Icarus bench, `benches/inc/`
the shared bench sources), `scripts/` measurement (`measure.py`) and helpers, `flow/` the sequencer's synthesis
to a gate netlist, `signoff/` the configuration, the locked limits and the pending list, `doc/` the review
table and the design failures, `tests/` pytest with its cases.
