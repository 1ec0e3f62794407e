#!/usr/bin/env python3
"""The `model` bench of signoff/laufold.toml: fit, then the real-number model's long records, and at the
corner's nominal run the model's agreement with fresh transistor runs (design review SR1).

signoff runs it once for each corner and mismatch sample, in the run's folder ($SIGNOFF_DIR), with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST naming the corner's (and sample's) models and the blocks' netlists.

1. model/fit.py: every parameter from block simulations of this corner and sample (model/decks/, the cmp
   bench's deck); written to fit.params (the model's file) and fit.json (the readings behind them).
2. The model (model/laufold_model.sv around the sequencer's RTL, build/model/tb_model.vvp) on fit.params:
     a ramp of 8192 samples (123 hits a code)            dnl_lsb (largest |DNL|, end codes left out),
                                                          dnl_31_lsb, dnl_32_lsb (the middle codes, design
                                                          review DR4), missing_codes, nonmonotonic (the
                                                          model's kT/C noise makes codes flicker at their
                                                          edges on so slow a ramp: not a row)
     a coherent sine of 1024 samples, 511 periods,        sndr_db
     0.472 V peak (-0.5 dBFS, just under fs/2)
     the sine bench's own record (64 samples, 31          sine_record_sndr_db, beside the transistors'
     periods, 0.47197 V, the same phase)                  figure of the sine bench
3. Nominal run only (no SIGNOFF_SEED; rows model_gain and model_thresholds read it):
   - the model's stage-1 residue at inputs outside the fit (+-0.2 and +-0.45 V; the fit used +-0.12, +-0.38),
     from its outputs (residue mode), against a fresh transistor run of the stages deck at the same inputs:
     the gain on each side is the slope between the two inputs over 2; gain_err_pct is the larger
     |model / transistors - 1| in percent;
   - each comparator's threshold found from the model's outputs (threshold mode, binary search), then the
     fresh transistor run puts each comparator's input at that threshold +- 1/16, 1/8 and 1/4 LSB
     (converter LSBs, 15.6 mV, times 2^(k-1) at stage k's input; the sixth comparator at +- 1/16 and 1/8 LSB
     through stage 5, its input read back from the run). The transistor's threshold lies between the two
     inputs of the smallest step whose decisions are both right, so that step bounds |model - transistors|:
     thr_err_lsb is the largest such bound over the six comparators (an upper bound, resolution 1/16 LSB);
     a comparator that no step brackets prints 99.
Each figure prints as `name = value`. Any failed simulation, unread measure or refused record exits 2, with
one exception: where the model refuses the fitted parameters themselves (its parameter check, for example a
stage whose fitted residue gain is not positive, as when a stage's sign is inverted and its residue
saturates), the fit has found a circuit that the model cannot represent. The bench then prints why, and at
the nominal run thr_err_lsb = 99 (no agreement shown: the model gives no threshold to compare), and no other
figure: signoff reports every row that reads the missing figures as giving no value.
"""
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import fit  # noqa: E402
import measure  # noqa: E402

VVP = ROOT / "build" / "model" / "tb_model.vvp"
CHECK_POINTS = (0.45, -0.2, 0.2, -0.45)          # stage inputs for the gain check, outside the fit's
LADDER = (0.25, -0.25, 0.125, -0.125, 0.0625, -0.0625)   # LSB, each comparator's threshold +-
LADDER6 = (0.125, -0.125, 0.0625, -0.0625)       # the sixth comparator, through stage 5 (check samples 0-3)


class BenchError(RuntimeError):
    pass


class ModelRefused(BenchError):
    """The model's parameter check refused the fitted file (a $fatal in read_params at time 0)."""


def vvp(params, mode, out, *args):
    if not VVP.is_file():
        raise BenchError("%s not built (make model-vvp)" % VVP)
    cmd = ["vvp", "-n", str(VVP), "+params=%s" % params, "+mode=%s" % mode, "+out=%s" % out] + list(args)
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
        if "Scope: tb_model.core.read_params" in proc.stdout + proc.stderr:
            raise ModelRefused("the model refused %s: %s" % (params, " ".join(
                ln.strip() for ln in (proc.stdout + proc.stderr).splitlines() if "FATAL" in ln)))
        raise BenchError("%s: exit %d\n%s%s" % (" ".join(cmd), proc.returncode, proc.stdout, proc.stderr))
    return out


def table(path, ncols):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[-1].split()[:2] != ["#", "end"]:
        raise BenchError("%s: no closing `# end R` line" % path)
    rows = [[float(w) for w in ln.split()] for ln in lines[:-1] if not ln.startswith("#")]
    if any(len(r) != ncols for r in rows) or len(rows) != int(lines[-1].split()[2]):
        raise BenchError("%s: garbled table" % path)
    return rows


def model_records(params, run_dir):
    fig = {}
    rec = vvp(params, "ramp", str(run_dir / "model_ramp.txt"), "+n=8192")
    codes = measure.ramp_codes(measure.read_model_record(rec), measure.MODEL_T_FIRST - measure.EDGE_GUARD)
    if len(codes) != 8192:
        raise BenchError("%d codes in the model's ramp, expected 8192" % len(codes))
    dnl, _ = measure.dnl_inl(codes)
    fig["missing_codes"] = measure.missing_codes(codes)
    fig["nonmonotonic"] = measure.nonmonotonic(codes)
    fig["dnl_lsb"] = max(abs(d) for d in dnl)
    fig["dnl_31_lsb"], fig["dnl_32_lsb"] = dnl[30], dnl[31]      # dnl[k] is code k + 1 (end codes left out)
    for name, n, cycles, amp in (("sndr_db", 1024, 511, 0.472), ("sine_record_sndr_db", 64, 31, 0.47197)):
        rec = vvp(params, "sine", str(run_dir / ("model_%s.txt" % name)), "+n=%d" % n, "+cycles=%d" % cycles,
                  "+amp=%.9g" % amp)
        codes = measure.sine_codes(measure.read_model_record(rec), measure.MODEL_T_FIRST, n)
        fig[name] = measure.sndr_db(codes, cycles)
    return fig


def side_gain(pts):
    """|slope| / 2 between the two inputs of one side."""
    (x0, y0), (x1, y1) = pts
    return abs((y1 - y0) / (x1 - x0)) / 2.0


def agreement(params, p, run_dir):
    """gain_err_pct and thr_err_lsb against a fresh transistor run (nominal run only)."""
    # the model's stage-1 residue at the check points, from its outputs
    xin = run_dir / "check_x.txt"
    xin.write_text("".join("%.6f\n" % x for x in CHECK_POINTS))
    rows = table(vvp(params, "residue", str(run_dir / "model_residue.txt"), "+in=%s" % xin), 12)
    m_pts = {1: [], 0: []}
    for r in rows:
        m_pts[int(r[6])].append((r[0], r[1]))
    # the model's thresholds, from its outputs
    thr_m = {int(r[0]): r[1] for r in table(vvp(params, "threshold", str(run_dir / "model_thr.txt")), 2)}
    if sorted(thr_m) != [1, 2, 3, 4, 5, 6]:
        raise BenchError("model threshold run: comparators %s" % sorted(thr_m))

    # the fresh transistor run: samples 0-3 the check points (stages 1-4) or the sixth comparator's steps
    # through stage 5; samples 4-9 each comparator's ladder around the model's threshold
    inputs = {}
    for k in range(1, 6):
        lsb_k = fit.LSB * 2 ** (k - 1)
        first = list(CHECK_POINTS)
        if k == 5:
            g = (1 - p["eps_5"]) * p["gp_5"]
            first = [((thr_m[6] + d * fit.LSB * 32) / g + p["vp_5"]) / 2 for d in LADDER6]
        inputs[k] = first + [thr_m[k] + d * lsb_k for d in LADDER]
    st = fit.run_stages(run_dir, inputs, "check")

    t_pts = {1: [], 0: []}
    for r in st[1][:4]:
        t_pts[r["s"]].append((r["x"], r["yc"]))
    errs = []
    for s in (1, 0):
        if len(m_pts[s]) != 2 or len(t_pts[s]) != 2:
            raise BenchError("gain check: side s=%d decided %d (model) and %d (transistors) times of 2"
                             % (s, len(m_pts[s]), len(t_pts[s])))
        gm, gt = side_gain(m_pts[s]), side_gain(t_pts[s])
        errs.append(abs(gm / gt - 1) * 100)
        print("stage1_gain_s%d_model = %.6f" % (s, gm))
        print("stage1_gain_s%d_transistors = %.6f" % (s, gt))

    def bound(steps):
        """steps: (delta in LSB, decision) pairs; the smallest step decided right on both sides."""
        best = None
        for d in sorted(set(abs(x) for x, _ in steps)):
            sides = [(x, q) for x, q in steps if abs(x) == d]
            if len(sides) == 2 and all(q == (x > 0) for x, q in sides):
                best = d
                break
        return 99.0 if best is None else best

    thr_bounds = {}
    for k in range(1, 6):
        steps = [(d, st[k][4 + i]["s"]) for i, d in enumerate(LADDER)]
        thr_bounds[k] = bound(steps)
    # the sixth comparator: its input is stage 5's output, read back
    steps6 = []
    for j in range(4):
        y5 = st[5][j]["yc"]
        steps6.append(((y5 - thr_m[6]) / (fit.LSB * 32), st[6][j]["s"]))
    for j, (d, q) in enumerate(steps6):
        print("cmp6_step_%d_lsb = %.4f" % (j, d))
        print("cmp6_step_%d_decision = %d" % (j, q))
    # bound for the sixth: the smallest |step| pair of opposite signs decided right
    pos = sorted((d for d, q in steps6 if d > 0 and q == 1))
    neg = sorted((-d for d, q in steps6 if d < 0 and q == 0))
    wrong = [d for d, q in steps6 if q != (d > 0)]
    thr_bounds[6] = 99.0 if wrong or not pos or not neg else max(pos[0], neg[0])
    for k in range(1, 7):
        print("thr_bound_%d_lsb = %.4f" % (k, thr_bounds[k]))
    return max(errs), max(thr_bounds.values()), {"model_thresholds": thr_m, "check": {str(k): st[k] for k in range(1, 7)},
                                                   "thr_bounds": thr_bounds}


def main():
    t0 = time.time()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    seed_env = os.environ.get("SIGNOFF_SEED", "")
    nominal = seed_env == ""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        p, record = fit.fit(run_dir, int(seed_env or 0))
        params = run_dir / "fit.params"
        fit.write_params(p, params, "corner %s, %s" % (corner, "nominal" if nominal else "sample " + seed_env))
        try:
            figs = model_records(str(params), run_dir)
        except ModelRefused as e:
            record["params"] = p
            record["model_refused"] = str(e)
            (run_dir / "fit.json").write_text(json.dumps(record, indent=1, sort_keys=True))
            print("model_bench.py: %s" % e)
            print("model_bench.py: the fit is not a circuit that the model can represent; no model figure")
            if nominal:
                print("model_bench.py: no agreement shown: thr_err_lsb = 99")
                print("thr_err_lsb = %.4f" % 99.0)
            return 0
        if nominal:
            gain_err, thr_err, check = agreement(str(params), p, run_dir)
            figs["gain_err_pct"] = gain_err
            figs["thr_err_lsb"] = thr_err
            record["agreement"] = check
        record["params"] = p
        record["figures"] = figs
        (run_dir / "fit.json").write_text(json.dumps(record, indent=1, sort_keys=True))
    except (fit.FitError, BenchError, measure.MeasureError, OSError, ValueError, KeyError,
            subprocess.TimeoutExpired) as e:
        print("model_bench.py: %s" % e)
        return 2
    for key in ("thr_1", "lag1_ns", "gp_1", "gn_1", "vp_1", "vn_1"):
        print("fit_%s = %.6g" % (key, p[key]))
    print("missing_codes = %d" % figs["missing_codes"])
    print("nonmonotonic = %d" % figs["nonmonotonic"])
    print("dnl_lsb = %.4f" % figs["dnl_lsb"])
    print("dnl_31_lsb = %.4f" % figs["dnl_31_lsb"])
    print("dnl_32_lsb = %.4f" % figs["dnl_32_lsb"])
    print("sndr_db = %.3f" % figs["sndr_db"])
    print("sine_record_sndr_db = %.3f" % figs["sine_record_sndr_db"])
    if nominal:
        print("gain_err_pct = %.4f" % figs["gain_err_pct"])
        print("thr_err_lsb = %.4f" % figs["thr_err_lsb"])
    print("model_bench_wall_s = %.1f" % (time.time() - t0))
    return 0


if __name__ == "__main__":
    sys.exit(main())
