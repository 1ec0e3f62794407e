# Laufold

Laufold is a 6-bit, 250 kS/s switched-capacitor folding ADC hard macro on SKY130 for the RSSI and gain-control
path of a low-power 2.4 GHz receiver. Five fully differential flip-around folding stages each take the sign of
their input as one Gray bit and pass on the residue 2|x| - Vref, on `cap_mim_m3_1` capacitors; a sixth
comparator gives the last bit. A sequencer in SystemVerilog gates the stage clocks, aligns the bits, converts
Gray to binary and holds VALID low until the bias and the OTAs have settled. Targets: under 70 uW converting,
under 1 uA powered down, a valid code within 24 us of wake-up, one supply of 1.62 to 1.98 V, -20 to 85 C.

**Status: first cut, not converting yet.** The leaf cells, stages, core, sequencer and every bench exist; the
bias block is not built, and in the first development ramp stages 2 to 5 did not fold (docs/failures.md).
Every unmet row is on `signoff/pending`.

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
| ramp missing codes | 0 | not measured: bias_cgm not built; stages 2-5 stuck in a development ramp | - | pending |
| ramp non-monotonic steps | 0 | not measured (as above) | - | pending |
| DNL (model) | 0.5 LSB | model not built | - | pending |
| SNDR (model) | >= 34 dB (36 stretch) | model not built | - | pending |
| OTA DC gain | >= 55 dB | see `signoff run` report (benches/ota.sp) | CI of this commit | see pending |
| OTA phase margin, lowest of the three loads | >= 60 deg | see `signoff run` report (benches/ota.sp) | CI of this commit | see pending |
| comparator offset sigma, stage 1 | <= 4 mV | see `signoff run` report (benches/cmp.sp, 30 samples) | CI of this commit | see pending |
| comparator offset sigma, later | <= 6 mV | as above | CI of this commit | see pending |
| wake-up to 1 LSB | <= 24 us | transistors: not run (bias_cgm); sequencer alone: 22.95 us worst over 80 PD phases with BIAS_OK at 3 us | `make logic`, 2026-12-22 | pending |
| powered-down current, ff_hot | <= 1000 nA (200 nA stretch at tt) | not run (bias_cgm) | - | pending |
| active power, tt | <= 70 uW | not run (bias_cgm) | - | pending |
| model residue gain, thresholds | 0.5 %, 0.25 LSB | model not built | - | pending |
| sequencer bench failures | 0 | 0 | `make logic`, 2026-12-22 | met |
| sequencer flow slack, DRC | >= 0 ns, 0 | flow not built | - | pending |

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
to a gate netlist, `signoff/` the configuration, the locked limits and the pending list, `docs/` the review
table and the design failures, `tests/` pytest with its cases.
