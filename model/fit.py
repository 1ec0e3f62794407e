#!/usr/bin/env python3
"""Laufold model fit: every parameter of the real-number model (model/laufold_model.sv) from block
simulations at one corner and mismatch sample.

Run by the `model` bench (model/model_bench.py) in signoff's run folder, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST naming the corner's and sample's models and the blocks' netlists (stage 1 extracted where
signoff supplies its layout). No parameter is typed in: each comes from one of these decks (model/decks/):

  stages.sp         the five stages side by side, each on its own DC inputs, clocked as in the converter:
                    per stage and side the residue's gain and reference (two points a side), the unsettled
                    fraction at the end of the amplify phase (three readings 400 ns apart), and BIAS_OK's
                    delay after PD falls
  benches/cmp.sp    the cmp bench's own deck: the stage-1 comparator's threshold behind its sampler copy and
                    replica hold, and the slewing case (design review RV1), which gives the lag of its
                    decision against the sampled charge (stages.sp gives the decision times)
  later_cmp.sp      thresholds of the five later comparators by binary search
  sampler_noise.sp  kT/C noise of the sampled charge (.noise): an estimate

The model's equations (laufold_model.sv) for stage k with input x and decision s:
  s = 1:  y = (1 - eps_k) gp_k (2 x - vp_k)       s = 0:  y = (1 - eps_k) gn_k (-2 x - vn_k)
so a side's end-of-amplify readings y = a x + b give (1 - eps) g = |a| / 2 and v = -b / ((1 - eps) g) * sign.

Usage (library): fit(run_dir, points) -> dict of parameters; write_params(params, path).
"""
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
T_CLK = 4e-6
VREF = 0.5                  # the bench's reference, half the differential full scale (VREFP - VREFN)
LSB = 2 * VREF / 64

# stage timing in the fit decks (model/decks/stages.sp): CLKG rises at 4.5 us + 4 j us
T_ODD_SAMPLE = 6.501e-6     # odd stages hold at CLKG falling (sample j: + 4 j us)
T_EVEN_SAMPLE = 8.501e-6    # even stages hold at CLKG rising
T_ODD_CHANGE = 3.5e-6       # odd stages' inputs change here (+ 4 j us), mid-amplify
T_EVEN_CHANGE = 5.5e-6
SETTLE_STEP = 400e-9        # the three settling readings, 400 ns apart, the last at the end of amplify

# inputs of the fit (V at each stage's own input): two a side, away from the comparator's threshold
FIT_POINTS = (0.38, -0.12, 0.12, -0.38)


class FitError(RuntimeError):
    pass


def _num(s):
    return float(s)


def run_deck(template, fields, run_dir, name, timeout=1800):
    """Fill a deck template, run ngspice in batch mode in run_dir, return its log text. A deck that ends
    with an error, a time-out or a non-zero exit raises FitError."""
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace("@@%s@@" % key, value)
    left = re.findall(r"@@[A-Z]+@@", text)
    if left:
        raise FitError("%s: fields left unfilled: %s" % (name, ", ".join(sorted(set(left)))))
    deck = Path(run_dir) / ("%s.sp" % name)
    log = Path(run_dir) / ("%s.log" % name)
    deck.write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FitError("%s: ngspice did not finish in %d s" % (name, timeout))
    out = proc.stdout + proc.stderr
    log.write_text(out)
    bad = [ln for ln in out.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "no error" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise FitError("%s: ngspice exit %d; %s (log %s)" % (name, proc.returncode,
                                                            "; ".join(bad[:3]) or "no error line", log))
    return out


def read_values(log, prefix, only=None):
    """name = value lines of a log whose name starts with prefix (or is one of only), each once."""
    vals = {}
    for ln in log.splitlines():
        m = re.match(r"\s*(%s\w*)\s*=\s*([-+0-9.eE]+)\s*$" % prefix, ln)
        if m and (only is None or m.group(1) in only):
            if m.group(1) in vals and vals[m.group(1)] != _num(m.group(2)):
                raise FitError("%s printed twice with different values" % m.group(1))
            vals[m.group(1)] = _num(m.group(2))
    return vals


def common_fields():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    # The levels above the leaves (spice/), each unless signoff's netlist already defines it: with stage 1's
    # layout the netlist holds the extracted fold_stage1 alone, with --schematic its schematic files too.
    defined = set(m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    levels = [".include %s/spice/%s.spice" % (ROOT, name)
              for name in ("fold_residue", "fold_s1_hold", "fold_stage") if name not in defined]
    return {"HEADER": ".include %s" % header, "NETLIST": ".include %s" % netlist, "ROOT": str(ROOT),
            "LEVELS": "\n".join(levels)}


# ---------------------------------------------------------------- stages: residues and settling

def stage_times(k, j):
    """(sampling instant, end of amplify) of stage k's sample j in stages.sp."""
    ts = (T_ODD_SAMPLE if k % 2 else T_EVEN_SAMPLE) + j * T_CLK
    return ts, ts + T_CLK / 2


def stage_inputs(inputs):
    """PWL sources S<k>P and S<k>N = VCM +- x/2: inputs[k] is the list of stage k's input values, one a
    sample; each value holds from the middle of the amplify phase before its sample on."""
    lines = []
    for k in range(1, 6):
        t0 = T_ODD_CHANGE if k % 2 else T_EVEN_CHANGE
        for side, sign in (("P", 1), ("N", -1)):
            v = [0.9 + sign * x / 2 for x in inputs[k]]
            pts = ["0 %.6g" % v[0]]
            for j in range(1, len(v)):
                t = t0 + j * T_CLK
                pts.append("%.6g %.6g %.6g %.6g" % (t, v[j - 1], t + 20e-9, v[j]))
            lines.append("VS%d%s S%d%s 0 PWL(%s)" % (k, side, k, side, " ".join(pts)))
    return "\n".join(lines)


def stage_measures(n):
    meas = ["let d%d = v(O%dP) - v(O%dN)" % (k, k, k) for k in range(1, 6)]
    for k in range(1, 6):
        for j in range(n):
            ts, te = stage_times(k, j)
            for tag, t in (("a", te - 2 * SETTLE_STEP), ("b", te - SETTLE_STEP), ("c", te)):
                meas.append("meas tran st_y%s_%d_%d find d%d at=%.9g" % (tag, k, j, k, t))
            meas.append("meas tran st_q_%d_%d find v(Q%d) at=%.9g" % (k, j, k, te))
    # the sixth comparator decides on stage 5's residue at the end of stage 5's amplify phase
    for j in range(n):
        ts, te = stage_times(5, j)
        meas.append("meas tran st_q_6_%d find v(Q6) at=%.9g" % (j, te + 1e-6))
    # decision time: from sample 1's sampling instant (the middle of its CLKG edge) to Q crossing half the
    # supply, searched from 200 ns before it (each stage's decision changes between samples 0 and 1 of the
    # fit's inputs; a later comparator's Q may cross within the CLKG edge itself, which counts as 0)
    half = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    for k in range(1, 6):
        ts, _ = stage_times(k, 1)
        meas.append("meas tran st_tq_%d when v(Q%d)=%.4f cross=1 td=%.9g" % (k, k, half, ts - 200e-9))
    meas.append("meas tran st_tbias when v(BIAS_OK)=0.9 rise=1")
    meas.append("rusage traniter tranpoints trantime")
    return "\n".join(meas)


def run_stages(run_dir, inputs, name):
    """Runs stages.sp with inputs[k] (k = 1..5) and returns per stage the samples' readings."""
    n = len(inputs[1])
    _, t_end = stage_times(2, n - 1)
    fields = common_fields()
    fields.update({
        "INPUTS": stage_inputs(inputs),
        "SAVES": " ".join(["v(O%dP) v(O%dN) v(Q%d)" % (k, k, k) for k in range(1, 6)] + ["v(Q6) v(BIAS_OK)"]),
        "TSTOP": "%.6g" % (t_end + 1.2e-6),
        "MEASURES": stage_measures(n),
    })
    log = run_deck(DECKS / "stages.sp", fields, run_dir, name)
    vals = read_values(log, "st_")
    res = {}
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    for k in range(1, 7):
        rows = []
        for j in range(n):
            q = vals.get("st_q_%d_%d" % (k, j))
            if q is None:
                raise FitError("%s: stage %d sample %d: no decision read" % (name, k, j))
            if 0.2 * vdd < q < 0.8 * vdd:
                raise FitError("%s: stage %d sample %d: decision undecided (Q = %.3f V)" % (name, k, j, q))
            row = {"s": int(q > vdd / 2)}
            if k <= 5:
                row["x"] = inputs[k][j]
                for tag in "abc":
                    key = "st_y%s_%d_%d" % (tag, k, j)
                    if key not in vals:
                        raise FitError("%s: measure %s did not run" % (name, key))
                    row["y" + tag] = vals[key]
            rows.append(row)
        res[k] = rows
    tq = []
    for k in range(1, 6):
        if "st_tq_%d" % k not in vals:
            raise FitError("%s: stage %d: no decision time read" % (name, k))
        dt = vals["st_tq_%d" % k] - stage_times(k, 1)[0]
        if dt < 500e-9:
            tq.append(max(0.0, dt))
        else:
            # Q took its new value before the search began: a later comparator's Q may follow a reversed
            # input early in the next sample phase, before the decision that confirms it (design failures,
            # item 37); that stage gives no decision time
            res.setdefault("early_q", []).append(k)
    if not tq:
        raise FitError("%s: no stage gave a decision time" % name)
    res["tdec_ns"] = max(tq) * 1e9
    if "st_tbias" not in vals:
        raise FitError("%s: BIAS_OK never rose" % name)
    res["tbias_us"] = (vals["st_tbias"] - 0.305e-6) * 1e6
    return res


def unsettled(rows):
    """Unsettled fraction at the end of amplify from readings a, b, c 400 ns apart: the error decays by
    q = (c - b) / (b - a) each step, so what is left after c is (c - b) q / (1 - q) of the final value.
    Readings that no longer move (within 20 uV) count as settled. The largest over the samples."""
    worst = 0.0
    for r in rows:
        d1, d2 = r["yb"] - r["ya"], r["yc"] - r["yb"]
        if abs(d2) < 20e-6 or abs(d1) < 20e-6:
            continue
        q = d2 / d1
        if not 0.0 < q < 1.0:
            continue
        left = d2 * q / (1.0 - q)
        final = r["yc"] + left
        if abs(final) > 1e-3:
            worst = max(worst, left / final)
    return max(worst, 0.0)


def side_line(rows, s):
    pts = [(r["x"], r["yc"]) for r in rows if r["s"] == s]
    if len(pts) < 2:
        raise FitError("fewer than two samples decided s = %d" % s)
    (x0, y0), (x1, y1) = pts[0], pts[-1]
    if abs(x1 - x0) < 0.05:
        raise FitError("samples of side s = %d too close" % s)
    a = (y1 - y0) / (x1 - x0)
    return a, y0 - a * x0


def fit_stage(rows):
    """gp, vp, gn, vn, eps of one stage from its samples (each side a line y = a x + b)."""
    eps = unsettled(rows)
    ap, bp = side_line(rows, 1)
    an, bn = side_line(rows, 0)
    gp = ap / 2.0 / (1.0 - eps)           # y = (1-eps) gp (2x - vp): a = 2 (1-eps) gp, b = -(1-eps) gp vp
    vp = -bp / (ap / 2.0)
    gn = -an / 2.0 / (1.0 - eps)          # y = (1-eps) gn (-2x - vn): a = -2 (1-eps) gn, b = -(1-eps) gn vn
    vn = -bn / (-an / 2.0)
    return {"gp": gp, "vp": vp, "gn": gn, "vn": vn, "eps": eps}


# ---------------------------------------------------------------- comparators

def later_control():
    """The later comparators' binary search, in ngspice's control language (8 steps over +-32 mV: 0.25 mV)."""
    ks = range(2, 7)
    out = []
    for k in ks:
        out += ["set lo%d = -0.032" % k, "set hi%d = 0.032" % k]
    out += ["set bad = 0", "let n = 0", "while n < 8"]
    for k in ks:
        out += ["  let m = ($lo%d + $hi%d)/2" % (k, k), "  set m%d = $&m" % k, "  alterparam d%d = $m%d" % (k, k)]
    out += ["  reset", "  tran 0.1n 200n 0 5n"]
    for k in ks:
        out += ["  let mqa%d = -9" % k, "  let mqb%d = -9" % k,
                "  meas tran mqa%d find v(q%d) at=190n" % (k, k),
                "  meas tran mqb%d find v(qb%d) at=190n" % (k, k),
                "  let b = $bad + (abs(mqa%d - mqb%d) lt 0.8)" % (k, k), "  set bad = $&b",
                "  if mqa%d gt mqb%d" % (k, k), "    set hi%d = $m%d" % (k, k), "  else",
                "    set lo%d = $m%d" % (k, k), "  end"]
    out += ["  let n = n + 1", "end"]
    for k in ks:
        out += ["let t = ($lo%d + $hi%d)/2" % (k, k), 'echo "fit_thr_%d = $&t"' % k]
    out.append('echo "fit_cmp_bad = $bad"')
    return "\n".join(out)


def run_later_cmp(run_dir):
    fields = common_fields()
    fields["CONTROL"] = later_control()
    vals = read_values(run_deck(DECKS / "later_cmp.sp", fields, run_dir, "later_cmp"), "fit_")
    if vals.get("fit_cmp_bad", 1) != 0:
        raise FitError("later_cmp: a decision was left undecided")
    thr = {}
    for k in range(2, 7):
        t = vals.get("fit_thr_%d" % k)
        if t is None or abs(t) > 0.0315:
            raise FitError("later_cmp: threshold %d not bracketed (%s)" % (k, t))
        thr[k] = t
    return thr


def run_cmp_s1(run_dir):
    """The cmp bench's deck, as it is: stage 1's threshold, decision times and slewing case."""
    text = (ROOT / "benches" / "cmp.sp").read_text()
    title, rest = text.split("\n", 1)
    if rest.count(".include ../spice/fold_s1_hold.spice") != 1 or rest.count(".include") != 1:
        raise FitError("benches/cmp.sp: expected one .include, of fold_s1_hold")
    rest = rest.replace(".include ../spice/fold_s1_hold.spice", "@@LEVELS@@")
    tmpl = Path(run_dir) / "cmp_s1.template"
    tmpl.write_text(title + "\n@@HEADER@@\n@@NETLIST@@\n" + rest)
    need = ["offset_s1_mv", "slew_samp_up_mv", "slew_samp_dn_mv", "search_at_bound"]
    vals = read_values(run_deck(tmpl, common_fields(), run_dir, "cmp_s1"), "", only=need)
    for key in need:
        if key not in vals:
            raise FitError("cmp_s1: %s not printed" % key)
        if vals[key] >= 999:
            raise FitError("cmp_s1: %s failed (999)" % key)
    if vals["search_at_bound"] != 0:
        raise FitError("cmp_s1: the offset search ended at a bound")
    return vals


def run_noise(run_dir):
    vals = read_values(run_deck(DECKS / "sampler_noise.sp", common_fields(), run_dir, "sampler_noise"), "fit_")
    for key in ("fit_sig_1", "fit_sig_later"):
        if key not in vals or not 0 < vals[key] < 0.01:
            raise FitError("sampler_noise: %s missing or out of range" % key)
    return vals


# ---------------------------------------------------------------- the whole fit

SLEW_RATE = 0.39e6          # V/s: the cmp bench's slewing case (its parameter sr)


def fit(run_dir, seed):
    """Every model parameter at this corner and sample. Returns (params, record): params as the model reads
    them, record with the readings behind them."""
    run_dir = Path(run_dir)
    inputs = {k: list(FIT_POINTS) for k in range(1, 6)}
    st = run_stages(run_dir, inputs, "stages")
    later = run_later_cmp(run_dir)
    c1 = run_cmp_s1(run_dir)
    nz = run_noise(run_dir)

    p = {"vref": VREF, "seed": seed}
    for k in range(1, 6):
        for key, val in fit_stage(st[k]).items():
            p["%s_%d" % (key, k)] = val
    p["thr_1"] = c1["offset_s1_mv"] * 1e-3
    for k in range(2, 7):
        p["thr_%d" % k] = later[k]
    # The slewing case: rising, the decision flips when the sampled charge is at up; falling, at dn. A
    # comparator that sees the input lag1 earlier than the capacitors sample it flips at thr + sr lag1 rising
    # and thr - sr lag1 falling: lag1 = (up - dn) / (2 sr), against the sampled charge, as the model has it.
    lag = (c1["slew_samp_up_mv"] - c1["slew_samp_dn_mv"]) * 1e-3 / (2 * SLEW_RATE)
    p["lag1_ns"] = lag * 1e9
    if not 0 <= st["tdec_ns"] < 500:
        raise FitError("stages: decision time %.1f ns out of range" % st["tdec_ns"])
    p["tdec_ns"] = st["tdec_ns"]
    record_early = st.get("early_q", [])
    p["tbias_us"] = st["tbias_us"]
    p["sig_1"] = nz["fit_sig_1"]
    for k in range(2, 6):
        p["sig_%d" % k] = nz["fit_sig_later"]
    record = {"stages": {str(k): st[k] for k in range(1, 7)}, "early_q_stages": record_early,
              "cmp_s1": c1, "later_thr": later,
              "noise": nz, "fit_points": list(FIT_POINTS)}
    return p, record


PARAM_ORDER = (["vref"] + ["%s_%d" % (n, k) for n in ("gp", "vp", "gn", "vn", "eps", "sig") for k in range(1, 6)]
               + ["thr_%d" % k for k in range(1, 7)] + ["lag1_ns", "tdec_ns", "tbias_us", "seed"])


def write_params(p, path, note):
    lines = ["# Laufold model parameters: %s" % note, "# generated by model/fit.py; do not edit"]
    for key in PARAM_ORDER:
        if key not in p:
            raise FitError("parameter %s missing" % key)
        val = p[key]
        lines.append("%s %d" % (key, val) if key == "seed" else "%s %.9g" % (key, val))
    Path(path).write_text("\n".join(lines) + "\n")
