#!/usr/bin/env python3
"""Laufold measurements from a converter run: codes, missing codes, monotonicity, DNL and INL, SNDR, wake-up
time.

A run is a table written by ngspice (`wrdata` with `set wr_vecnames` and `set wr_singlescale`): a header
line naming the columns and one row a time point, with at least the columns
    time  v(clk)  v(pd)  v(valid)  v(d5) ... v(d0)
(names are matched without case and without the `v(...)`). The table may be linearized or not.

Reading follows the macro's datasheet: D and VALID change on CLK falling and the user reads them on CLK
rising. A record is the state at one CLK rising edge: (t, pd, valid, code). The reader refuses a run whose
outputs change near CLK rising (data read on the wrong edge), a wake record whose VALID is high before PD
fell, and garbled tables (truncated rows, non-numeric or NaN values, time not increasing, wrong code
width). A refusal raises MeasureError and yields no figure.

The core's real-number model (model/tb_model.sv) writes a record instead: a header line
`# t_s pd valid code`, one line a CLK rising edge (the time in seconds, PD, VALID and the code as read
there), and a closing line `# end R`, R the number of lines. read_model_record() refuses a record that did
not close, truncated lines, non-numbers, a time that does not advance by one clock period, PD or VALID other
than 0 or 1, a code outside 0..63, and VALID high while PD is high.

Usage:
    measure.py ramp RUN.txt [--t-first S --t-last S]   prints missing_codes, nonmonotonic, dnl_lsb, inl_lsb
    measure.py sine RUN.txt --t-first S --n N --cycles M   prints sndr_db (and the codes with --codes)
    measure.py wake RUN.txt                            prints t_wake_us
    measure.py model-ramp REC.txt [--expect N]         the model's ramp: missing_codes, nonmonotonic,
                                                       dnl_lsb, inl_lsb
    measure.py model-sine REC.txt --n N --cycles M     the model's sine: sndr_db
"""
import argparse
import cmath
import math
import sys

N_BITS = 6
N_CODES = 1 << N_BITS
T_CLK = 4e-6                    # the bench clock period, s
LATENCY = 3.5 * T_CLK           # sampling instant to the CLK rising edge that reads its code
EDGE_GUARD = 0.2 * T_CLK        # outputs must be steady this long on each side of a reading edge
BIT_NAMES = ["d%d" % k for k in range(N_BITS - 1, -1, -1)]   # d5 (MSB) .. d0


class MeasureError(Exception):
    """A run that cannot be measured: the figure is not computed."""


def _name(col):
    c = col.strip().lower()
    if c.startswith("v(") and c.endswith(")"):
        c = c[2:-1]
    return c


def read_table(path):
    """Return {column name: list of floats}; refuse anything garbled."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    if len(lines) < 3:
        raise MeasureError("%s: too few lines (%d) for a run" % (path, len(lines)))
    names = [_name(c) for c in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasureError("%s: repeated column names %s" % (path, names))
    need = ["time", "clk", "pd", "valid"] + BIT_NAMES
    missing = [n for n in need if n not in names]
    if missing:
        raise MeasureError("%s: missing columns %s (code width must be %d bits)" % (path, missing, N_BITS))
    extra_bits = [n for n in names if n.startswith("d") and n[1:].isdigit() and n not in BIT_NAMES]
    if extra_bits:
        raise MeasureError("%s: code columns %s beyond the %d-bit width" % (path, extra_bits, N_BITS))
    cols = {n: [] for n in names}
    for i, ln in enumerate(lines[1:], start=2):
        words = ln.split()
        if len(words) != len(names):
            raise MeasureError("%s line %d: %d values for %d columns (truncated or garbled)"
                               % (path, i, len(words), len(names)))
        for n, w in zip(names, words):
            try:
                v = float(w)
            except ValueError:
                raise MeasureError("%s line %d: non-numeric value %r in %s" % (path, i, w, n))
            if not math.isfinite(v):
                raise MeasureError("%s line %d: %r in %s" % (path, i, w, n))
            cols[n].append(v)
    t = cols["time"]
    for i in range(1, len(t)):
        if not t[i] > t[i - 1]:
            raise MeasureError("%s: time does not increase at row %d (%g after %g)" % (path, i + 2, t[i], t[i - 1]))
    return cols


def _logic(values, vdd):
    """Logic levels with hysteresis-free thresholds; a value between 30 % and 70 % of VDD is refused."""
    out = []
    for v in values:
        if v > 0.7 * vdd:
            out.append(1)
        elif v < 0.3 * vdd:
            out.append(0)
        else:
            out.append(None)
    return out


def _edges(t, x, rising):
    """Times where the logic sequence x changes, interpolated to the row; rising/falling/any."""
    res = []
    last = None
    for i, b in enumerate(x):
        if b is None:
            continue
        if last is not None and b != last[1]:
            if rising is None or (b == 1) == rising:
                res.append(t[i])
        last = (i, b)
    return res


def records(cols):
    """The state at each CLK rising edge: list of (t_edge, pd, valid, code)."""
    t = cols["time"]
    vdd = max(max(cols["clk"]), 1e-3)
    if vdd < 1.0:
        raise MeasureError("CLK never exceeds 1 V: no clock in the run")
    clk = _logic(cols["clk"], vdd)
    sig = {n: _logic(cols[n], vdd) for n in ["pd", "valid"] + BIT_NAMES}
    rises = _edges(t, clk, True)
    falls = _edges(t, clk, False)
    if len(rises) < 2 or not falls:
        raise MeasureError("fewer than two CLK rising edges in the run")
    # outputs change on CLK falling only: any change near a rising edge means data on the wrong edge
    changes = []
    for n in ["valid"] + BIT_NAMES:
        changes += _edges(t, sig[n], None)
    j = 0
    changes.sort()
    for tr in rises:
        while j < len(changes) and changes[j] < tr - EDGE_GUARD:
            j += 1
        if j < len(changes) and changes[j] <= tr + EDGE_GUARD:
            raise MeasureError("outputs change at %.3f us, within %.2f us of the CLK rising edge at %.3f us: "
                               "data on the wrong clock edge" % (changes[j] * 1e6, EDGE_GUARD * 1e6, tr * 1e6))
    recs = []
    i = 0
    for tr in rises:
        # the first row at least EDGE_GUARD/2 after the edge
        while i < len(t) and t[i] < tr + EDGE_GUARD / 2:
            i += 1
        if i >= len(t):
            break
        vals = [sig[n][i] for n in ["pd", "valid"] + BIT_NAMES]
        if any(v is None for v in vals):
            raise MeasureError("an output is between logic levels at %.3f us" % (t[i] * 1e6))
        code = 0
        for b in vals[2:]:
            code = 2 * code + b
        recs.append((tr, vals[0], vals[1], code))
    return recs


def ramp_codes(recs, t_first=None, t_last=None):
    """Codes with VALID high, in order; optionally only samples taken within [t_first, t_last]."""
    codes = []
    for tr, pd, valid, code in recs:
        if pd or not valid:
            continue
        ts = tr - LATENCY
        if t_first is not None and ts < t_first:
            continue
        if t_last is not None and ts > t_last:
            continue
        codes.append(code)
    if not codes:
        raise MeasureError("no valid code in the run")
    return codes


MODEL_T_FIRST = 30.5e-6         # the model harness's first counted sampling instant, s
MODEL_HEADER = "# t_s pd valid code"


def read_model_record(path):
    """The model harness's record as a list of (t_edge, pd, valid, code); refuse anything garbled."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    lines = text.splitlines()
    if not lines or lines[0].strip() != MODEL_HEADER:
        raise MeasureError("%s: not a model record (first line must be %r)" % (path, MODEL_HEADER))
    if not text.endswith("\n"):
        raise MeasureError("%s: the last line is truncated (no line end)" % path)
    end = lines[-1].split()
    if len(end) != 3 or end[:2] != ["#", "end"]:
        raise MeasureError("%s: no closing `# end R` line: the run did not finish" % path)
    recs = []
    for i, ln in enumerate(lines[1:-1], start=2):
        words = ln.split()
        if len(words) != 4:
            raise MeasureError("%s line %d: %d fields, expected 4 (t_s pd valid code): truncated or garbled"
                               % (path, i, len(words)))
        try:
            t = float(words[0])
            pd, valid, code = (int(w) for w in words[1:])
        except ValueError:
            raise MeasureError("%s line %d: non-numeric field in %r" % (path, i, ln))
        if not math.isfinite(t):
            raise MeasureError("%s line %d: time %r" % (path, i, words[0]))
        if pd not in (0, 1) or valid not in (0, 1):
            raise MeasureError("%s line %d: pd and valid must be 0 or 1" % (path, i))
        if not 0 <= code < N_CODES:
            raise MeasureError("%s line %d: code %d outside 0..%d" % (path, i, code, N_CODES - 1))
        if valid and pd:
            raise MeasureError("%s line %d: VALID high while PD is high" % (path, i))
        if recs:
            dt = t - recs[-1][0]
            if not dt > 0:
                raise MeasureError("%s line %d: time does not increase (%g after %g)" % (path, i, t, recs[-1][0]))
            if abs(dt - T_CLK) > 1e-9:
                raise MeasureError("%s line %d: %g s after the line before, not one clock period" % (path, i, dt))
        recs.append((t, pd, valid, code))
    try:
        count = int(end[2])
    except ValueError:
        raise MeasureError("%s: closing line %r does not count the lines" % (path, lines[-1]))
    if count != len(recs) or not recs:
        raise MeasureError("%s: %d lines, the closing line counts %d" % (path, len(recs), count))
    return recs


def missing_codes(codes):
    return sum(1 for c in range(N_CODES) if c not in set(codes))


def nonmonotonic(codes):
    """Steps where the code falls on a rising ramp."""
    return sum(1 for a, b in zip(codes, codes[1:]) if b < a)


def dnl_inl(codes):
    """DNL and INL (LSB) from the code histogram of a uniform ramp; end codes excluded."""
    hist = [0] * N_CODES
    for c in codes:
        hist[c] += 1
    inner = hist[1:N_CODES - 1]
    avg = sum(inner) / float(len(inner))
    if avg <= 0:
        raise MeasureError("empty histogram")
    dnl = [h / avg - 1.0 for h in inner]
    inl, acc = [], 0.0
    for d in dnl:
        acc += d
        inl.append(acc)
    # INL by the end-point line: remove the straight line through both ends
    n = len(inl)
    line = [inl[-1] * (k + 1) / n for k in range(n)]
    inl = [a - b for a, b in zip(inl, line)]
    return dnl, inl


def sine_codes(recs, t_first, n):
    """The n codes whose sampling instants lie from t_first on, one a period, all with VALID high."""
    codes = []
    for tr, pd, valid, code in recs:
        ts = tr - LATENCY
        if ts < t_first - EDGE_GUARD:
            continue
        if len(codes) == n:
            break
        if pd or not valid:
            raise MeasureError("no valid code for the sample taken at %.3f us" % (ts * 1e6))
        if abs(ts - (t_first + len(codes) * T_CLK)) > EDGE_GUARD:
            raise MeasureError("sample %d read at %.3f us, not one period after the last"
                               % (len(codes), ts * 1e6))
        codes.append(code)
    if len(codes) != n:
        raise MeasureError("%d codes in the sine record, expected %d" % (len(codes), n))
    return codes


def sndr_db(codes, cycles):
    """SNDR (dB) of a coherent sine record: `cycles` whole input periods in the len(codes) samples, with
    cycles and the record length coprime and cycles below half the length. The signal is the DFT's bins
    +-cycles; noise and distortion are every other bin but DC."""
    n = len(codes)
    if n < 8:
        raise MeasureError("a sine record needs at least 8 samples (got %d)" % n)
    if not 0 < cycles < n / 2.0 or math.gcd(cycles, n) != 1:
        raise MeasureError("%d cycles in %d samples is not a coherent record" % (cycles, n))
    power = []
    for k in range(n):
        acc = 0j
        for j, c in enumerate(codes):
            acc += c * cmath.exp(-2j * math.pi * k * j / n)
        power.append(abs(acc) ** 2)
    signal = power[cycles] + power[n - cycles]
    noise = sum(power) - power[0] - signal
    if signal <= 0:
        raise MeasureError("no signal in the sine record")
    if noise <= 0:
        raise MeasureError("no noise in the sine record: SNDR unbounded")
    return 10.0 * math.log10(signal / noise)


def wake_time(cols, lsb_tol=1):
    """Time from PD falling to the first CLK rising edge that reads a valid code within lsb_tol of the
    settled code (the last record's). Refuses a record whose VALID is high while PD is high, or one where
    PD never falls, or whose VALID never rises."""
    t = cols["time"]
    vdd = max(max(cols["clk"]), 1e-3)
    pd = _logic(cols["pd"], vdd)
    falls = _edges(t, pd, False)
    if len(falls) != 1:
        raise MeasureError("the wake run must release PD exactly once (found %d PD falling edges)" % len(falls))
    if _edges(t, pd, True):
        raise MeasureError("PD rises again in the wake run (a PD edge after the release)")
    t_rel = falls[0]
    recs = records(cols)
    for tr, p, valid, code in recs:
        if valid and (p or tr < t_rel):
            raise MeasureError("VALID high at %.3f us, before PD fell at %.3f us: PD edge after VALID"
                               % (tr * 1e6, t_rel * 1e6))
    valid_recs = [r for r in recs if r[2] and r[0] > t_rel]
    if len(valid_recs) < 3:
        raise MeasureError("VALID high on fewer than 3 readings after the release: no settled code")
    settled = valid_recs[-1][3]
    for tr, p, valid, code in valid_recs:
        if abs(code - settled) <= lsb_tol:
            return tr - t_rel, settled
    raise MeasureError("no code within %d LSB of the settled one" % lsb_tol)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("ramp")
    r.add_argument("run")
    r.add_argument("--t-first", type=float, default=None, help="first sampling instant counted, s")
    r.add_argument("--t-last", type=float, default=None, help="last sampling instant counted, s")
    r.add_argument("--expect", type=int, default=None, help="number of codes the ramp must give")
    r.add_argument("--codes", action="store_true", help="print the codes too")
    s = sub.add_parser("sine")
    s.add_argument("run")
    s.add_argument("--t-first", type=float, required=True, help="first sampling instant counted, s")
    s.add_argument("--n", type=int, required=True, help="number of samples in the record")
    s.add_argument("--cycles", type=int, required=True, help="whole input periods in the record")
    s.add_argument("--codes", action="store_true", help="print the codes too")
    w = sub.add_parser("wake")
    w.add_argument("run")
    mr = sub.add_parser("model-ramp")
    mr.add_argument("run")
    mr.add_argument("--t-first", type=float, default=MODEL_T_FIRST, help="first sampling instant counted, s")
    mr.add_argument("--expect", type=int, default=None, help="number of codes the ramp must give")
    ms = sub.add_parser("model-sine")
    ms.add_argument("run")
    ms.add_argument("--t-first", type=float, default=MODEL_T_FIRST, help="first sampling instant counted, s")
    ms.add_argument("--n", type=int, required=True, help="number of samples in the record")
    ms.add_argument("--cycles", type=int, required=True, help="whole input periods in the record")
    a = ap.parse_args(argv)
    try:
        if a.what.startswith("model-"):
            recs = read_model_record(a.run)
            if a.what == "model-ramp":
                # the window opens a guard early: a reading's time less the latency is t_first to rounding
                codes = ramp_codes(recs, a.t_first - EDGE_GUARD)
                if a.expect is not None and len(codes) != a.expect:
                    raise MeasureError("%d codes in the ramp, expected %d" % (len(codes), a.expect))
                dnl, inl = dnl_inl(codes)
                print("n_codes = %d" % len(codes))
                print("missing_codes = %d" % missing_codes(codes))
                print("nonmonotonic = %d" % nonmonotonic(codes))
                print("dnl_lsb = %.4f" % max(abs(d) for d in dnl))
                print("inl_lsb = %.4f" % max(abs(x) for x in inl))
            else:
                print("sndr_db = %.3f" % sndr_db(sine_codes(recs, a.t_first, a.n), a.cycles))
            return 0
        cols = read_table(a.run)
        if a.what == "ramp":
            codes = ramp_codes(records(cols), a.t_first, a.t_last)
            if a.expect is not None and len(codes) != a.expect:
                raise MeasureError("%d codes in the ramp, expected %d" % (len(codes), a.expect))
            if a.codes:
                print("codes: " + " ".join(str(c) for c in codes))
            dnl, inl = dnl_inl(codes)
            print("n_codes = %d" % len(codes))
            print("missing_codes = %d" % missing_codes(codes))
            print("nonmonotonic = %d" % nonmonotonic(codes))
            print("dnl_ramp_lsb = %.4f" % max(abs(d) for d in dnl))
            print("inl_ramp_lsb = %.4f" % max(abs(x) for x in inl))
        elif a.what == "sine":
            codes = sine_codes(records(cols), a.t_first, a.n)
            if a.codes:
                print("codes: " + " ".join(str(c) for c in codes))
            print("sndr_db = %.3f" % sndr_db(codes, a.cycles))
        else:
            tw, settled = wake_time(cols)
            print("settled_code = %d" % settled)
            print("t_wake_us = %.4f" % (tw * 1e6))
    except MeasureError as e:
        print("measure.py: %s" % e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
