# Laufold leaf schematics

The review of the first cut on transistors found the leaf schematics, among its minor findings, to be grids of
devices with a label on every pin and no wire, readable only as netlists. `ota_fc_core` (with `ota_fc`, its
instance with VCMC joined to VCMG), `comparator_s1`, `comparator` and `bias_cgm` are drawn again as circuits;
the circuit of each is unchanged. `tgate_in1`, `tgate_loop`, `tgate_s`, `bit_driver` and `noc_clkgen` are not
redrawn yet.

## How they are drawn

- Supply rail at the top, ground rail at the bottom, each with its port at the left end; every source on a rail
  by a wire. The bodies are shown as the kit's three-terminal symbols (`nfet3_01v8`, `pfet3_01v8_lvt`, ...)
  with the body net as a property, which netlists to the same four-terminal line as before.
- Differential pairs symmetric about a vertical axis, the left device with its gate to the left, the right one
  mirrored; loads, cascodes and followers stacked above them, tails under them.
- Bias on the left: in `ota_fc_core` the diode MB and the VBP, VCP and VCN branches wired to the folded
  columns; in the comparators MB and the bleed reference, with the bleed gates on one wire (VPB) over the load
  row and the tail gates on one wire (IBIAS) under the tail row; in `bias_cgm` the PD inverter, then the
  beta-multiplier core drawn in its usual cross-coupled form, start-up, BIAS_OK and the eleven output mirrors on
  one VBP wire.
- Signal left to right: in the comparators the first stage, the second stage, the StrongARM latch (cross-coupled
  pairs drawn face to face), the OUTB buffer, the first NOR, the OUTA buffer and the second NOR; in
  `ota_fc_core` the bias, the folded cascode and its switched-capacitor common-mode feedback, the last drawn as
  two mirrored halves about the VCMC node, each transmission gate as its NMOS and PMOS side by side.
- Labels only where a net leaves the drawing or crosses it: the phase and preset controls, the reset and latch
  controls, the cross-coupled inputs of the second stages and of the NOR gates, VCM, and the output nodes taken
  into the feedback network. Every internal net that a wire joins carries its old name on the wire, since the
  benches read some of them (`xota.fp`, `xota.sn`, `xota.tail`).
- Each device's size is the symbol's own text (model, multiplicity x W / L, nf); each device's comment on the
  reasons for its size is kept word for word as text beside it (in `bias_cgm` headed by the device's name),
  and the cells' header texts and the comparator's section titles are kept.
- Instances and ports keep their order in the file: xschem writes instances in file order, and ngspice's
  matrix follows the netlist's order, so another order gave the ota bench other last digits (design failures,
  item 28).

Plots of the drawings (xschem's SVG export in batch mode, converted with rsvg-convert): `doc/plots/sch_*.png`.

## The check: `make sch-match SCH_REV=R`

`scripts/sch_match.py` netlists each cell's schematic at git revision R (default HEAD) the way `make netlists`
does, and compares it with this tree's netlist: xschem's log without a warning or an error, the same
`.subckt` lines (decks connect by position), netgen's verdict (`netgen -batch lvs` with the kit's
`sky130A_setup.tcl`) "Circuits match uniquely.", and the same device lines once sorted (the same instances,
nets by name and parameters: netgen treats a resistor's terminals as interchangeable and would not see them
exchanged, design failures, item 26). A missing tool, file, revision or report fails.

Run on 2026-12-23, the schematics of 78e09a0 against those of 517f3ec (`make -s sch-match SCH_REV=78e09a0`):

```
sch-match: 78e09a0 (78e09a0) against the working tree at 517f3ec
ota_fc_core     45 devices: ports equal, netgen "Circuits match uniquely.", device lines equal
ota_fc          46 devices: ports equal, netgen "Circuits match uniquely.", device lines equal
comparator_s1   67 devices: ports equal, netgen "Circuits match uniquely.", device lines equal
comparator      43 devices: ports equal, netgen "Circuits match uniquely.", device lines equal
bias_cgm        32 devices: ports equal, netgen "Circuits match uniquely.", device lines equal
sch-match: 5 of 5 cells match
```

Netgen counts 45, 45, 44, 40 and 32 devices (it merges parallel units). The same check against 270952f, whose
`comparator_s1` had no reset inputs, fails as it should (other ports, no unique match, 54 device lines differ).
The five netlists written from the new schematics are the old ones line for line but for xschem's `sch_path`
comment, and the symbols (`xschem/*.sym`) are unchanged.

## Runs after the redrawing (2026-12-23)

- `make -s netlists stage1`, then `signoff run signoff/stage1.toml`: DRC fold_stage1: 0, LVS of the drawn stage 1
  against these schematics passed, stage 1's loop phase margin 86.9 to 90.8 deg over the four corners (at least
  60), `SIGNOFF PASS stage1`.
- `signoff sim signoff/laufold.toml ota --corner tt`, run before the change (78e09a0) and after it: the same
  110 figures in its log, the rows DC gain 67.48136 dB, phase margin 85.07506 deg, common-mode phase margin
  87.61247 deg; `values.csv` and the run's log equal to the last digit.
