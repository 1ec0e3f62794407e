#!/usr/bin/env python3
"""Writes Laufold's datasheet, doc/datasheet.md, and its plots in doc/plots/ from a sign-off's folder.

    datasheet.py --signoff build/signoff/laufold --stage1 build/signoff/stage1 --run "WORDS" \
                 [--blocks DIR] [--out doc/datasheet.md] [--plots doc/plots]

--signoff is the folder that `signoff run signoff/laufold.toml` leaves (spec/values.csv and each run's
folder under spec/BENCH/); --stage1 that of `signoff run signoff/stage1.toml`; --run names the sign-off
in the words that the datasheet prints beside every figure (which commit, which machine, which date).
--blocks is a `signoff sim ... power_blocks --corner tt` folder, where the sign-off did not run that bench.

Every figure is taken from those files: the electrical table from values.csv (every row of the
specification's table at every corner, its limit from signoff/laufold.limits.toml, labelled model,
schematic or extracted), the plots from the records that the benches left in their run folders. A file
that is missing or unreadable stops the script with an error; nothing is filled in.
"""
import argparse
import os
import csv
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import measure                                    # noqa: E402
import datasheet_plots as plots                   # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
MODEL_BENCHES = {"model"}
COMMAND_LABELS = {"logic": "RTL and gates", "flow": "routed"}


class DatasheetError(Exception):
    pass


def need(path):
    p = Path(path)
    if not p.is_file():
        raise DatasheetError("missing file: %s" % p)
    return p


def run_dir(base, bench, name):
    d = Path(base) / "spec" / bench / name
    if not d.is_dir():
        raise DatasheetError("no run folder %s" % d)
    return d


def read_values(base):
    """values.csv as {row: [(corner, where, value, unit, netlist)]}."""
    rows = {}
    with open(need(Path(base) / "spec" / "values.csv")) as f:
        for rec in csv.DictReader(f):
            where = rec["where"]
            corner = re.split(r"[ ,]", where)[0]       # "tt", "tt sample 3", "tt, sigma of 30 samples"
            try:
                v = float(rec["value"])
            except ValueError:
                raise DatasheetError("values.csv: %r is not a number (row %s)" % (rec["value"], rec["row"]))
            rows.setdefault(rec["row"], []).append((corner, where, v, rec["unit"], rec["netlist"]))
    if not rows:
        raise DatasheetError("values.csv holds no figure")
    return rows


def read_limits():
    spec = tomllib.loads((ROOT / "signoff" / "laufold.limits.toml").read_text())
    return spec["spec"]


def stage1_extracted(base, bench):
    """Whether the bench's runs simulated stage 1's extracted netlist: signoff writes the cells of each run
    into its folder's cells.spice, the extracted one under the line `* fold_stage1, extracted by Magic`.
    signoff's own netlist column says "schematic" for such a run, as the other blocks are schematics."""
    return any("* fold_stage1, extracted by Magic" in c.read_text()
               for c in (Path(base) / "spec" / bench).glob("*/cells.spice"))


def label(row, netlist, base):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if netlist == "configured":                  # signoff's word for a command bench's own figures
        return COMMAND_LABELS.get(bench, bench)
    # signoff's word for a run on a drawn cell's extracted netlist is "layout"
    if netlist == "layout" or stage1_extracted(base, bench):
        return "extracted"
    return netlist


def worst(row, vals):
    if "max" in row:
        return max(vals, key=lambda r: r[2])
    return min(vals, key=lambda r: r[2])


def fmt(v):
    if abs(v) >= 100 or v == int(v):
        return "%g" % v
    return "%.4g" % v


def electrical_table(limits, values, run, base):
    out = ["| Row | Limit | " + " | ".join(CORNERS) + " | Unit | From |",
           "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    missing = []
    for row in limits:
        name = row["name"]
        lim = ("at most %s" % fmt(row["max"])) if "max" in row else ("at least %s" % fmt(row["min"]))
        if row.get("stretch"):
            lim += " (stretch)"
        vals = values.get(name)
        cells = []
        kinds = set()
        for c in CORNERS:
            here = [r for r in (vals or []) if r[0] == c]
            if not here:
                corners = row.get("corners", CORNERS)
                cells.append("not run" if c in corners else "-")
                if c in corners:
                    missing.append("%s at %s" % (name, c))
                continue
            w = worst(row, here)
            ok = (w[2] <= row["max"]) if "max" in row else (w[2] >= row["min"])
            n = len(here)
            cell = fmt(w[2]) + ("" if ok else " (unmet)")
            if n > 1:
                cell += " (worst of %d)" % n
            cells.append(cell)
            kinds.add(label(row, w[4], base))
        unit = row.get("unit", "")
        about = row.get("about", "").replace("|", "\\|")
        if not about and row.get("stretch"):
            base_row = next((r for r in limits if r["figure"] == row["figure"] and not r.get("stretch")), None)
            about = "stretch goal on the figure of %s" % ("`%s`" % base_row["name"] if base_row else row["figure"])
        out.append("| `%s`: %s | %s | %s | %s | %s |" % (name, about, lim, " | ".join(cells), unit,
                                                         ", ".join(sorted(kinds)) or "-"))
    return out, missing


def stage1_figures(base):
    """The stage-1 sign-off's figures from its values.csv (the amplify loop's phase margin, extracted)."""
    rows = read_values(base)
    return rows


def pins():
    line = [ln for ln in (ROOT / "spice" / "laufold.spice").read_text().splitlines()
            if ln.lower().startswith(".subckt laufold ")]
    if len(line) != 1:
        raise DatasheetError("spice/laufold.spice: no .subckt laufold line")
    ports = line[0].split()[2:]
    what = {
        "INP": ("in", "differential input, plus side; x = V(INP) - V(INN), full scale -0.5 to +0.5 V around VCM"),
        "INN": ("in", "differential input, minus side"),
        "VREFP": ("in", "reference, VCM + 0.25 V (1.15 V)"),
        "VREFN": ("in", "reference, VCM - 0.25 V (0.65 V)"),
        "VCM": ("in", "common mode, 0.9 V"),
        "CLK": ("in", "sample clock, 250 kHz, 50 % +- 5 % duty"),
        "PD": ("in", "power-down, 1 = powered down (bias off, clocks stopped, VALID = 0)"),
        "VALID": ("out", "1 while D holds a converted code; low from PD until the first counted sample's code"),
        "VDD": ("supply", "1.62 to 1.98 V, analog and logic"),
        "VSS": ("supply", "ground"),
    }
    out = ["| Pin | Direction | Function |", "|---|---|---|"]
    for p in ports:
        if re.fullmatch(r"D[0-5]", p):
            d, f = "out", "output code bit %s (binary, D5 the MSB); changes on CLK falling" % p[1]
        elif p in what:
            d, f = what[p]
        else:
            raise DatasheetError("pin %s of spice/laufold.spice has no description here" % p)
        out.append("| %s | %s | %s |" % (p, d, f))
    return out


def read_log_figures(path):
    figs = {}
    for ln in need(path).read_text().splitlines():
        m = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def find_log(d):
    for name in ("run.log", "command.log"):
        if (d / name).is_file():
            return d / name
    raise DatasheetError("no run.log or command.log in %s" % d)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--signoff", required=True)
    ap.add_argument("--stage1", required=True)
    ap.add_argument("--run", required=True, help="the sign-off's name, as the datasheet prints it")
    ap.add_argument("--blocks", default=None)
    ap.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    ap.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    a = ap.parse_args(argv)
    try:
        write(a)
    except (DatasheetError, measure.MeasureError, OSError, KeyError) as e:
        print("datasheet.py: %s" % e, file=sys.stderr)
        return 2
    return 0


def write(a):
    base = Path(a.signoff)
    pdir = Path(a.plots)
    pdir.mkdir(parents=True, exist_ok=True)
    limits = read_limits()
    values = read_values(base)
    s1 = stage1_figures(a.stage1)
    table, missing = electrical_table(limits, values, a.run, base)

    # ---- plots
    t_ramps = [(c, plots.transistor_ramp(need(run_dir(base, "ramp", c) / "ramp.txt"))) for c in CORNERS]
    m_tt = run_dir(base, "model", "tt")
    m_ramp = plots.model_ramp(need(m_tt / "model_ramp.txt"))
    plots.plot_ramp(t_ramps, m_ramp, pdir / "ds_ramp.png")
    t_tt_codes = dict(t_ramps)["tt"][1]
    plots.plot_dnl_inl(m_ramp[1], t_tt_codes, pdir / "ds_dnl_inl.png", "transistors, tt")
    m_sine = measure.sine_codes(measure.read_model_record(need(m_tt / "model_sndr_db.txt")), measure.MODEL_T_FIRST,
                                1024)
    m_sndr = measure.sndr_db(m_sine, 511)
    t_sine = measure.sine_codes(measure.records(measure.read_table(need(run_dir(base, "sine", "tt") / "sine.txt"))),
                                30.5e-6, 64)
    t_sndr = measure.sndr_db(t_sine, 31)
    plots.plot_spectra(m_sine, m_sndr, t_sine, t_sndr, "transistors, tt", pdir / "ds_spectrum.png")
    wake_dirs = sorted((base / "spec" / "wake").glob("tt*1"))
    if not wake_dirs:
        raise DatasheetError("no wake run of case 1 at tt under %s" % (base / "spec" / "wake"))
    plots.plot_wake(need(wake_dirs[0] / "wake.txt"), pdir / "ds_wake.png",
                    "wake bench, tt, case 1 (PD released 3.05 us after CLK rising, x = +4 mV, floating nodes at 0 V)")
    bdir = Path(a.blocks) / "spec" / "power_blocks" / "tt" if a.blocks else run_dir(base, "power_blocks", "tt")
    bf = read_log_figures(find_log(bdir))
    names = [("bias", "i_bias_ua"), ("clocks", "i_noc_ua"), ("stage 1", "i_s1_ua"), ("stage 2", "i_s2_ua"),
             ("stage 3", "i_s3_ua"), ("stage 4", "i_s4_ua"), ("stage 5", "i_s5_ua"), ("CMP6", "i_c6_ua"),
             ("sequencer", "i_seq_ua")]
    blocks = [(n, bf[k]) for n, k in names]
    plots.plot_supply(blocks, pdir / "ds_supply.png", "power_blocks bench, tt, converting a 9.8 kHz full-scale sine")
    need(pdir / "stage1_layout.png")       # make datasheet draws it from the GDS first (layout/plot.py)

    # ---- text
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    L = []
    w = L.append

    def rel(name):
        return os.path.relpath(pdir / name, Path(a.out).parent)
    w("<!-- Generated by scripts/datasheet.py (make datasheet) from %s and %s; do not edit: run make datasheet. -->"
      % (base, a.stage1))
    w("")
    w("# Laufold: 6-bit, 250 kS/s switched-capacitor folding ADC on SKY130")
    w("")
    w("Every figure here comes from **%s**, written by `make datasheet` at commit %s on %s. Each is labelled "
      "*model* (the real-number SystemVerilog model fitted to block simulations of that corner and sample, stage 1 "
      "extracted), *schematic* (transistors, the leaf cells' schematics) or *extracted* (transistors with stage 1 "
      "from its layout's extracted netlist, the other blocks from their schematics); the sequencer's rows are "
      "labelled *RTL and gates* (its Icarus bench on the RTL and both gate netlists) or *routed* (the OpenROAD "
      "flow's routed block)."
      % (a.run, commit, time.strftime("%Y-%m-%d")))
    w("")
    w("## Features")
    w("")
    w("- 6 bits, 250 kS/s, one conversion a CLK period; Gray-code folding, one bit a stage: five fully "
      "differential switched-capacitor folding stages (residue 2|x| - Vref on cap_mim_m3_1) and a sixth comparator.")
    w("- Input 1 V peak-to-peak differential (+-0.5 V around VCM, references VCM +- 0.25 V from the system), "
      "LSB 15.6 mV; no trim, no calibration.")
    w("- One supply, 1.62 to 1.98 V, -20 to 85 C; power-down pin; a valid flag that stays low until the "
      "first settled code after wake-up.")
    w("- Fully differential folded-cascode OTAs with switched-capacitor common-mode feedback, two-stage "
      "preamplifier comparators with a cross-coupled latch, a non-overlapping clock generator, a constant-gm "
      "bias with start-up, and a synthesised sequencer (sky130_fd_sc_hd) that gates the stage clocks and aligns "
      "the bits.")
    w("")
    w("## Pins")
    w("")
    L.extend(pins())
    w("")
    w("## Timing")
    w("")
    w("- CLK high is phase 1: stage 1 tracks the input while CLK is high and samples it as CLK falls (the "
      "sampling instant). Stages 2 to 5 take the residue in turn, half a period each.")
    w("- D[5:0] and VALID change on CLK falling, 3 T after the sampling instant (T = 4 us), and are read on "
      "the next CLK rising edge, 3.5 T after it. The benches read them so (`scripts/measure.py` refuses a record "
      "whose outputs change within 0.8 us of a CLK rising edge).")
    w("- From PD falling, the bias comes up (BIAS_OK), the sequencer releases on the next CLK edge, holds the "
      "stages' common-mode preset until one phase before the first counted sample, and raises VALID with that "
      "sample's code. Row `wake_time` below gives the time to a code within 1 LSB of the settled one.")
    w("- PD high: bias off, clocks stopped, VALID low, D holds 0.")
    w("")
    w("![wake-up](%s)" % rel("ds_wake.png"))
    w("")
    w("## Electrical characteristics")
    w("")
    w("Each row of the specification's table, its limit, and the worst figure at each corner (of its mismatch "
      "samples or cases where it has several), from %s. 'not run' marks a corner that the row names and the "
      "sign-off has no figure for; '-' a corner that the row does not name." % a.run)
    w("")
    L.extend(table)
    w("")
    if missing:
        w("Not run in this sign-off: " + ", ".join(missing) + ".")
        w("")
    s1rows = []
    for row, recs in sorted(s1.items()):
        for corner, where, v, unit, netlist in recs:
            s1rows.append("| %s | %s | %s %s | %s |" % (row, where, fmt(v), unit,
                                                       {"layout": "extracted"}.get(netlist, netlist)))
    w("Stage 1 drawn (`signoff run signoff/stage1.toml`, %s):" % a.run)
    w("")
    w("| Row | Where | Figure | From |")
    w("|---|---|---|---|")
    L.extend(s1rows)
    w("")
    w("## Transfer, linearity and spectrum")
    w("")
    w("Codes against input: the transistor ramp (256 samples, 4 a code) at each corner, and the model's ramp at "
      "tt (8192 samples, nominal fit).")
    w("")
    w("![ramp](%s)" % rel("ds_ramp.png"))
    w("")
    w("DNL and INL: the model's nominal ramp at tt, with the transistors' at tt (4 samples a code, so each "
      "transistor point is good to about 0.25 LSB).")
    w("")
    w("![DNL and INL](%s)" % rel("ds_dnl_inl.png"))
    w("")
    w("The near-Nyquist sine: the model's coherent 1024-sample record (511 periods, 0.472 V peak, -0.5 dBFS) and "
      "the transistors' 64-sample record (31 periods, 0.472 V), both at tt. SNDR %.2f dB (model) and %.2f dB "
      "(transistors), recomputed here from the records with `scripts/measure.py`." % (m_sndr, t_sndr))
    w("")
    w("![spectrum](%s)" % rel("ds_spectrum.png"))
    w("")
    w("## Supply current by block")
    w("")
    w("Mean VDD current of each block while converting, at tt (bench `power_blocks`: the power bench's run with "
      "an ammeter on each block's VDD pin; %s). Sum of the blocks %.2f uA, the VDD source %.2f uA "
      "(%.2f uW)." % (a.run if not a.blocks else "run " + str(a.blocks), bf["i_sum_ua"], bf["idd_ua"],
                      bf["p_active_uw"]))
    w("")
    w("| Block | uA |")
    w("|---|---|")
    for n, v in blocks:
        w("| %s | %.3f |" % (n, v))
    w("")
    w("![supply current by block](%s)" % rel("ds_supply.png"))
    w("")
    w("## Layout")
    w("")
    w("Stage 1 (`make stage1`: Magic Tcl, the capacitor pairs in common centroid; DRC, LVS and extraction in "
      "the stage-1 sign-off above). The other blocks are not drawn yet.")
    w("")
    w("![stage 1](%s)" % rel("stage1_layout.png"))
    w("")
    w("## Open items")
    w("")
    w("What the sign-off left open, from `signoff/pending` at commit %s:" % commit)
    w("")
    for ln in (ROOT / "signoff" / "pending").read_text().splitlines():
        if ln.strip():
            key, _, reason = ln.partition(" ")
            w("- `%s`: %s" % (key, reason.strip()))
    Path(a.out).write_text("\n".join(L) + "\n")
    print("wrote %s and 5 plots in %s" % (a.out, pdir))


if __name__ == "__main__":
    sys.exit(main())
