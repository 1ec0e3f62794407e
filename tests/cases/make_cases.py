#!/usr/bin/env python3
"""Writes the measurement test cases in this folder (generated files; rerun this to remake them).

Each case is a table in the form ngspice's `wrdata` writes for the ramp and wake benches: a header naming
the columns, then one row a time point, every half microsecond. An ideal 6-bit converter stands in for the
macro: sampling at CLK falling, code and VALID out 3 periods later at CLK falling.
"""
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
T = 4e-6
DT = T / 8
VDD = 1.8
HEADER = "time v(clk) v(pd) v(valid) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)"


def ideal_code(x):
    return min(63, max(0, int(math.floor((x + 0.5) * 64))))


def run(x_of_t, n_periods, t_pd_fall=-1.0, t_first_valid=None, skip=None, swap=None, clk_inverted=False):
    """Rows of an ideal converter. skip(code) -> code lets a case plant a converter fault."""
    rows = []
    code, valid = 0, 0
    pipeline = []            # (t_out, code)
    for i in range(int(n_periods * T / DT) + 1):
        t = i * DT + DT / 2
        phase = (t % T) / T
        clk = 1 if phase < 0.5 else 0
        pd = 1 if t < t_pd_fall else 0
        # sampling instant at each falling edge (phase 0.5); output 3 T later at a falling edge
        if i > 0 and ((t - DT) % T) / T < 0.5 <= phase:
            ts = t - (phase - 0.5) * T
            if not pd and (t_first_valid is None or ts + 3 * T >= t_first_valid):
                c = ideal_code(x_of_t(ts))
                if skip:
                    c = skip(c)
                pipeline.append((ts + 3 * T, c))
            while pipeline and pipeline[0][0] <= t + 1e-12:
                _, code = pipeline.pop(0)
                valid = 1
        if pd:
            code, valid = 0, 0
        if clk_inverted:
            clk = 1 - clk
        bits = [(code >> k) & 1 for k in range(5, -1, -1)]
        rows.append([t, clk * VDD, pd * VDD, valid * VDD] + [b * VDD for b in bits])
    return rows


def write(name, rows, header=HEADER):
    with open(os.path.join(HERE, name), "w") as f:
        f.write(header + "\n")
        for r in rows:
            f.write(" ".join("%.9e" % v if isinstance(v, float) else str(v) for v in r) + "\n")


def ramp_x(t0, n):
    """A full-scale ramp from -0.52 V to +0.52 V over n periods starting at t0."""
    def x(t):
        u = (t - t0) / (n * T)
        return -0.52 + 1.04 * min(1.0, max(0.0, u))
    return x


def sine_x(t_first, n, cycles, amp, phase):
    """A sine of `cycles` periods in n sample periods, at `phase` (rad) at the sampling instant t_first."""
    def x(t):
        return amp * math.sin(2 * math.pi * cycles * (t - t_first) / (n * T) + phase)
    return x


def wide_code_ramp(n):
    """Codes of a slow ramp (n samples from -0.5 V to +0.5 V) through a converter whose code 30 is two LSB
    wide and codes 31 and 32 half an LSB each (transitions at 30, 32, 32.5 and 33 LSB): DNL +1.0, -0.5,
    -0.5 at those codes, 0 elsewhere."""
    edges = [float(k) for k in range(64)]          # edges[c]: lower transition of code c, in LSB
    edges[31], edges[32] = 32.0, 32.5
    codes = []
    for i in range(n):
        u = (i + 0.5) / n * 64.0                    # input in LSB above -0.5 V
        codes.append(max(c for c in range(64) if edges[c] <= u))
    return codes


def model_record(x_of_sample, n, first_read=24.5e-6):
    """Lines of the model harness's record (model/tb_model.sv) for an ideal converter: one a CLK rising edge
    (0.5 us + k T) from first_read until the edge that reads sample n-1, sample j taken at 30.5 us + j T and
    read 3.5 T later; x_of_sample(j) is sample j's input (j < 0: samples before the counted ones)."""
    lines = ["# t_s pd valid code"]
    k = int(round((first_read - 0.5e-6) / T))
    while True:
        tr = 0.5e-6 + k * T
        j = int(round((tr - 3.5 * T - 30.5e-6) / T))
        if j >= n:
            break
        lines.append("%.9e 0 1 %d" % (tr, ideal_code(x_of_sample(j))))
        k += 1
    lines.append("# end %d" % (len(lines) - 1))
    return lines


def write_lines(name, lines):
    with open(os.path.join(HERE, name), "w") as f:
        f.write("\n".join(lines) + "\n")


def model_cases():
    """Records in the model harness's form: an ideal ramp and sine, and garbled copies."""
    n = 1024
    ramp = model_record(lambda j: -0.52 if j < 0 else -0.52 + 1.04 * (j + 0.5) / n, n)
    write_lines("model_ramp_ideal.txt", ramp)
    n_s, cycles = 64, 31
    amp = 0.5 * 10 ** (-0.5 / 20)
    sine = model_record(lambda j: amp * math.sin(2 * math.pi * cycles * j / n_s + 0.3 * 2 * math.pi / n_s), n_s)
    write_lines("model_sine_ideal.txt", sine)
    short = ramp[:40]
    # a run cut short: its last line half written, no closing line
    write_lines("model_truncated.txt", short[:-1] + [short[-1][:14]])
    # a run that stopped between lines: whole lines, no closing line
    write_lines("model_no_end.txt", short)
    bad = short + ["# end %d" % (len(short) - 1)]
    write_lines("model_nonnumeric.txt", bad[:10] + [bad[10].replace(" 1 ", " one ")] + bad[11:])
    back = list(bad)
    back[21] = bad[19].split(" ", 1)[0] + " " + bad[21].split(" ", 1)[1]     # the time of two lines before
    write_lines("model_time_back.txt", back)
    write_lines("model_code64.txt", bad[:30] + [bad[30].rsplit(" ", 1)[0] + " 64"] + bad[31:])
    # one CLK edge's line left out, the closing line counting what is there
    gap = bad[:25] + bad[26:-1]
    write_lines("model_line_missing.txt", gap + ["# end %d" % (len(gap) - 1)])
    # the closing line counting one line more than there are
    write_lines("model_count.txt", bad[:-1] + ["# end %d" % len(bad)])


def main():
    model_cases()
    n = 256
    t0 = 2 * T
    # ideal ramp: every code, monotonic
    write("ramp_ideal.txt", run(ramp_x(t0, n), n + 8))
    # a converter that never gives code 40 (it gives 41) and gives 20 where 21 is due once: 1 missing, 2 falls
    state = {"done": False}

    def fault(c):
        if c == 40:
            return 41
        if c == 22 and not state["done"]:
            state["done"] = True
            return 20
        return c
    write("ramp_faulty.txt", run(ramp_x(t0, n), n + 8, skip=fault))
    # wake: PD falls at 1 us, first valid code (an ideal one) after the sequencer's count, a DC input
    write("wake_step.txt", run(lambda t: 0.2, 10, t_pd_fall=1e-6))
    # swapped edge: the same ramp with the clock inverted, so outputs change at CLK rising
    write("swapped_edge.txt", run(ramp_x(t0, 16), 20, clk_inverted=True))
    # PD edge after VALID: VALID high while PD is still high
    rows = run(lambda t: 0.2, 10)
    for r in rows:
        if r[0] < 30e-6:
            r[2] = VDD
    write("pd_after_valid.txt", rows)
    # garbled tables
    good = run(ramp_x(t0, 8), 12)
    write("truncated.txt", [r if i < len(good) - 1 else r[:5] for i, r in enumerate(good)])
    bad = [list(r) for r in good]
    bad[10][4] = "1.8V?"
    write("nonnumeric.txt", bad)
    bad = [list(r) for r in good]
    bad[12][5] = float("nan")
    write("nan.txt", bad)
    bad = [list(r) for r in good]
    bad[20][0], bad[21][0] = bad[21][0], bad[20][0]
    write("time_back.txt", bad)
    write("width5.txt", [r[:-1] for r in good], header=HEADER.rsplit(" ", 1)[0])
    write("width7.txt", [r + [0.0] for r in good], header=HEADER.replace("v(d5)", "v(d6) v(d5)").replace(
        "v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)", "v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)"))
    # a code twice as wide (design review RV8): 4096 codes of a slow ramp, one a line
    with open(os.path.join(HERE, "ramp_wide_code.txt"), "w") as f:
        f.write("\n".join(str(c) for c in wide_code_ramp(4096)) + "\n")
    # near-Nyquist sine, 31 periods in 64 samples at -0.5 dBFS, first counted sample at 2 us (the first CLK
    # falling edge), phase 0.3 of the samples' spacing modulo half a period (as the sine bench)
    amp = 0.5 * 10 ** (-0.5 / 20)
    x = sine_x(2e-6, 64, 31, amp, 0.3 * math.pi / 32)
    write("sine_ideal.txt", run(x, 64 + 5))
    # the same with one code error of +8 LSB at the sample taken at 2 us + 20 T
    hits = {"n": 0}

    def one_error(c):
        hits["n"] += 1
        return c + 8 if hits["n"] == 21 else c
    write("sine_one_error.txt", run(x, 64 + 5, skip=one_error))


if __name__ == "__main__":
    main()
