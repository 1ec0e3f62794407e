"""The datasheet's plots (scripts/datasheet.py draws them with these), each from the records of one run.

Every function takes the record files that a bench left in its run folder and writes one small PNG. The
readers are scripts/measure.py's, so a plot shows the codes that the rows were judged on.
"""
import cmath
import math

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402

import measure                                       # noqa: E402

DPI = 90
SIZE = (6.4, 3.4)
LSB = 1.0 / measure.N_CODES                          # V: 1 V differential full scale, 15.6 mV


def _save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def ramp_input(ts):
    """The ramp bench's input x = V(INP) - V(INN) at a sampling instant (benches/ramp.sp): -0.52 V until
    29.5 us, +0.52 V at 29.5 us + 256 x 4 us."""
    return -0.52 + 1.04 * (ts - 29.5e-6) / (256 * measure.T_CLK)


def transistor_ramp(path):
    """(inputs, codes) of the ramp bench's record: the 256 counted samples."""
    recs = measure.records(measure.read_table(path))
    xs, codes = [], []
    for tr, pd, valid, code in recs:
        ts = tr - measure.LATENCY
        if pd or not valid or ts < 29.5e-6 or ts > 1053.5e-6:
            continue
        xs.append(ramp_input(ts))
        codes.append(code)
    if len(codes) != 256:
        raise measure.MeasureError("%s: %d ramp codes, expected 256" % (path, len(codes)))
    return xs, codes


def model_ramp(path, n=8192):
    """(inputs, codes) of the model's ramp (model/tb_model.sv: -0.52 V to +0.52 V over n samples, sampled
    at their mid-points)."""
    recs = measure.read_model_record(path)
    codes = measure.ramp_codes(recs, measure.MODEL_T_FIRST - measure.EDGE_GUARD)
    if len(codes) != n:
        raise measure.MeasureError("%s: %d model ramp codes, expected %d" % (path, len(codes), n))
    xs = [-0.52 + 1.04 * (j + 0.5) / n for j in range(n)]
    return xs, codes


def plot_ramp(t_ramps, m_ramp, path):
    """Codes against the input: each corner's transistor ramp (256 samples) and the model's (8192)."""
    fig, ax = plt.subplots(figsize=SIZE)
    xs, codes = m_ramp
    ax.plot(xs, codes, color="0.75", lw=3, label="model, tt (8192 samples)", drawstyle="steps-mid")
    for corner, (xs, codes) in t_ramps:
        ax.plot(xs, codes, ".", ms=3, label="transistors, %s (256)" % corner)
    ax.set_xlabel("input x = V(INP) - V(INN) (V)")
    ax.set_ylabel("code D[5:0]")
    ax.set_xlim(-0.53, 0.53)
    ax.set_ylim(-1, 64)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper left")
    _save(fig, path)


def plot_dnl_inl(m_codes, t_codes, path, t_label):
    """DNL and INL by code: the model's 8192-sample ramp and the transistors' 256-sample ramp."""
    md, mi = measure.dnl_inl(m_codes)
    td, ti = measure.dnl_inl(t_codes)
    ks = list(range(1, measure.N_CODES - 1))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a1.step(ks, md, where="mid", label="model, tt (123 hits a code)")
    a1.plot(ks, td, ".", ms=4, label="%s (4 hits a code)" % t_label)
    a1.set_ylabel("DNL (LSB)")
    a1.axhline(0.5, color="r", lw=0.8, ls="--")
    a1.axhline(-0.5, color="r", lw=0.8, ls="--")
    a1.legend(fontsize=7)
    a1.grid(alpha=0.3)
    a2.step(ks, mi, where="mid")
    a2.plot(ks, ti, ".", ms=4)
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("code")
    a2.grid(alpha=0.3)
    _save(fig, path)


def spectrum_db(codes):
    """Power spectrum (dB, relative to the largest bin) of a record of codes, DC removed, no window (the
    records are coherent); bins 0 to n/2."""
    n = len(codes)
    mean = sum(codes) / float(n)
    out = []
    for k in range(n // 2 + 1):
        acc = 0j
        for j, c in enumerate(codes):
            acc += (c - mean) * cmath.exp(-2j * math.pi * k * j / n)
        out.append(abs(acc) ** 2)
    top = max(out)
    return [10 * math.log10(max(p / top, 1e-12)) for p in out]


def plot_spectra(m_codes, m_sndr, t_codes, t_sndr, t_label, path):
    """The sine's spectrum: the model's 1024-sample record and the transistors' 64-sample record, against
    frequency over fs."""
    fig, ax = plt.subplots(figsize=SIZE)
    ms = spectrum_db(m_codes)
    ax.plot([k / float(len(m_codes)) for k in range(len(ms))], ms, lw=0.8,
            label="model, tt, 1024 samples: SNDR %.2f dB" % m_sndr)
    ts = spectrum_db(t_codes)
    ax.plot([k / float(len(t_codes)) for k in range(len(ts))], ts, "o-", ms=3, lw=0.8,
            label="%s, 64 samples: SNDR %.2f dB" % (t_label, t_sndr))
    ax.set_xlabel("frequency / fs")
    ax.set_ylabel("power (dB, re. the sine)")
    ax.set_ylim(-90, 5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    _save(fig, path)


def plot_wake(path_txt, path, label):
    """The wake-up: PD, BIAS_OK, VALID and the code against time, from the wake bench's record."""
    cols = measure.read_table(path_txt)
    t = [x * 1e6 for x in cols["time"]]
    recs = measure.records(cols)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(t, cols["pd"], label="PD")
    if "bias_ok" in cols:
        a1.plot(t, [v - 0.05 for v in cols["bias_ok"]], label="BIAS_OK")
    a1.plot(t, [v - 0.1 for v in cols["valid"]], label="VALID")
    a1.set_ylabel("V")
    a1.legend(fontsize=7, loc="center right")
    a1.grid(alpha=0.3)
    a1.set_title(label, fontsize=8)
    xs = [r[0] * 1e6 for r in recs if r[2] and not r[1]]
    cs = [r[3] for r in recs if r[2] and not r[1]]
    a2.plot(xs, cs, "o", ms=4)
    a2.set_ylabel("code (VALID high)")
    a2.set_xlabel("time (us); codes at the CLK rising edges that read them")
    a2.set_ylim(-2, 65)
    a2.grid(alpha=0.3)
    _save(fig, path)


def plot_supply(blocks, path, label):
    """Mean VDD current of each block while converting (the power_blocks bench), a bar each."""
    fig, ax = plt.subplots(figsize=SIZE)
    names = [b[0] for b in blocks]
    vals = [b[1] for b in blocks]
    ax.bar(names, vals)
    for i, v in enumerate(vals):
        ax.text(i, v, "%.2f" % v, ha="center", va="bottom", fontsize=7)
    ax.set_ylabel("mean VDD current (uA)")
    ax.set_title(label, fontsize=8)
    ax.grid(axis="y", alpha=0.3)
    _save(fig, path)
