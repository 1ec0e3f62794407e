#!/usr/bin/env python3
"""Runs the core's real-number model (model/laufold_model.sv in its harness model/tb_model.sv, compiled once to
build/model/tb_model.vvp by `make model-vvp`) on a parameter file, and prints its figures.

    run_model.py [--params FILE] [--out DIR] MODE [MODE ...]

    ramp        a ramp of --n samples (default 8192, 123 hits a code): missing_codes, nonmonotonic, dnl_lsb,
                inl_lsb, and dnl_31_lsb, dnl_32_lsb (the middle codes)
    sine        a coherent sine, --sine-n samples, --cycles periods, --amp V peak (default 1024, 511, 0.472:
                -0.5 dBFS near fs/2): sndr_db
    residue     the inputs of --residue-in (default model/tests/residue_x.txt): stage 1's residue fitted by a
                line on each side of its decision, res1_gain_pos and res1_gain_neg (slope / 2, ideal 1),
                res1_vp_v and res1_vn_v (the references the lines imply), and the largest distance of res_1
                from the ideal 2|x| - vref, res1_ideal_err_max_v
    threshold   each comparator's threshold found from the model's outputs, against the parameter file's
                thr_k: thr_meas_k_v and thr_err_max_uv
    all         the four

Each run prints its wall time. A run that fails, a record the reader refuses or an output that does not close
with its `# end R` line stops with exit 2 and no figure.
"""
import argparse
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

VVP = os.path.join(ROOT, "build", "model", "tb_model.vvp")


class RunError(Exception):
    pass


def params_of(path):
    """name -> value of a parameter file (the model itself refuses a bad one; this only reads it)."""
    vals = {}
    with open(path) as f:
        for ln in f:
            words = ln.split("#", 1)[0].split()
            if len(words) == 2:
                vals[words[0]] = float(words[1])
    return vals


def vvp(params, mode, out, *args):
    if not os.path.exists(VVP):
        raise RunError("%s not built (make model-vvp)" % VVP)
    cmd = ["vvp", "-n", VVP, "+params=" + os.path.abspath(params), "+mode=" + mode, "+out=" + out] + list(args)
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.time() - t0
    if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
        raise RunError("%s: exit %d\n%s%s" % (" ".join(cmd), proc.returncode, proc.stdout, proc.stderr))
    print("%s_wall_s = %.2f" % (mode, wall))
    return out


def table(path, ncols):
    """Rows of a residue or threshold output, refusing one that did not close or has a garbled row."""
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or lines[-1].split()[:2] != ["#", "end"]:
        raise RunError("%s: no closing `# end R` line" % path)
    rows = []
    for ln in lines[:-1]:
        if ln.startswith("#"):
            continue
        words = ln.split()
        if len(words) != ncols:
            raise RunError("%s: garbled row %r" % (path, ln))
        rows.append([float(w) for w in words])
    if len(rows) != int(lines[-1].split()[2]):
        raise RunError("%s: %d rows, the closing line counts %s" % (path, len(rows), lines[-1].split()[2]))
    return rows


def line_fit(xs, ys):
    n = float(len(xs))
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    return slope, my - slope * mx


def run_ramp(a, out):
    rec = vvp(a.params, "ramp", os.path.join(out, "ramp.txt"), "+n=%d" % a.n)
    recs = measure.read_model_record(rec)
    codes = measure.ramp_codes(recs, measure.MODEL_T_FIRST - measure.EDGE_GUARD)
    if len(codes) != a.n:
        raise RunError("%d codes in the ramp, expected %d" % (len(codes), a.n))
    dnl, inl = measure.dnl_inl(codes)
    print("missing_codes = %d" % measure.missing_codes(codes))
    print("nonmonotonic = %d" % measure.nonmonotonic(codes))
    print("dnl_lsb = %.4f" % max(abs(d) for d in dnl))
    print("inl_lsb = %.4f" % max(abs(x) for x in inl))
    # dnl[k] is code k + 1 (the end codes are left out)
    print("dnl_31_lsb = %+.4f" % dnl[30])
    print("dnl_32_lsb = %+.4f" % dnl[31])


def run_sine(a, out):
    rec = vvp(a.params, "sine", os.path.join(out, "sine.txt"), "+n=%d" % a.sine_n, "+cycles=%d" % a.cycles,
              "+amp=%.9g" % a.amp)
    codes = measure.sine_codes(measure.read_model_record(rec), measure.MODEL_T_FIRST, a.sine_n)
    print("sndr_db = %.3f" % measure.sndr_db(codes, a.cycles))


def run_residue(a, out):
    p = params_of(a.params)
    res = vvp(a.params, "residue", os.path.join(out, "residue.txt"), "+in=" + os.path.abspath(a.residue_in))
    rows = table(res, 12)
    pos = [(r[0], r[1]) for r in rows if r[6] == 1]
    neg = [(r[0], r[1]) for r in rows if r[6] == 0]
    if len(pos) < 2 or len(neg) < 2:
        raise RunError("residue run: fewer than two inputs on a side of stage 1's decision")
    gp, cp = line_fit(*zip(*pos))
    gn, cn = line_fit(*zip(*neg))
    print("res1_gain_pos = %.6f" % (gp / 2))
    print("res1_gain_neg = %.6f" % (-gn / 2))
    # y = g_p (2x - v_p) for s_1 = 1 and y = g_n (-2x - v_n) for s_1 = 0: slope and intercept give g and v
    print("res1_vp_v = %.6f" % (-cp / (gp / 2)))
    print("res1_vn_v = %.6f" % (-cn / (-gn / 2)))
    err = max(abs(r[1] - (2 * abs(r[0]) - p["vref"])) for r in rows)
    print("res1_ideal_err_max_v = %.3g" % err)


def run_threshold(a, out):
    p = params_of(a.params)
    rows = table(vvp(a.params, "threshold", os.path.join(out, "threshold.txt")), 2)
    if [int(r[0]) for r in rows] != [1, 2, 3, 4, 5, 6]:
        raise RunError("threshold run: comparators %s, expected 1..6" % [r[0] for r in rows])
    worst = 0.0
    for k, thr in rows:
        print("thr_meas_%d_v = %.7f" % (int(k), thr))
        worst = max(worst, abs(thr - p["thr_%d" % int(k)]))
    print("thr_err_max_uv = %.3f" % (worst * 1e6))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("modes", nargs="+", choices=["ramp", "sine", "residue", "threshold", "all"])
    ap.add_argument("--params", default=os.path.join(ROOT, "model", "ideal.params"))
    ap.add_argument("--out", default=None, help="folder for the runs' outputs (default build/model/NAME)")
    ap.add_argument("--n", type=int, default=8192, help="ramp samples")
    ap.add_argument("--sine-n", type=int, default=1024)
    ap.add_argument("--cycles", type=int, default=511)
    ap.add_argument("--amp", type=float, default=0.472)
    ap.add_argument("--residue-in", default=os.path.join(ROOT, "model", "tests", "residue_x.txt"))
    a = ap.parse_args(argv)
    modes = ["ramp", "sine", "residue", "threshold"] if "all" in a.modes else a.modes
    name = os.path.splitext(os.path.basename(a.params))[0]
    out = a.out or os.path.join(ROOT, "build", "model", name)
    os.makedirs(out, exist_ok=True)
    print("params = %s" % os.path.relpath(os.path.abspath(a.params), ROOT))
    run = {"ramp": run_ramp, "sine": run_sine, "residue": run_residue, "threshold": run_threshold}
    try:
        for m in modes:
            run[m](a, out)
    except (RunError, measure.MeasureError, OSError, ValueError, KeyError) as e:
        print("run_model.py: %s" % e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
