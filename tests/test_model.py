"""Tests of the core's real-number model (model/laufold_model.sv) in its harness (model/tb_model.sv), compiled
here with Icarus from the sources: known answers on the ideal parameter file, a non-ideal one against the
model's equations written out again below, the noise, and parameter files that must stop the run.
Without iverilog or vvp these tests fail; they never skip."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

IDEAL = os.path.join(ROOT, "model", "ideal.params")
GP_THR = os.path.join(ROOT, "model", "tests", "gp098_thr8m.params")
T_NS, T_FIRST_NS = 4000.0, 30500.0
LSB = 1.0 / 64


@pytest.fixture(scope="module")
def vvp_file(tmp_path_factory):
    out = str(tmp_path_factory.mktemp("model") / "tb_model.vvp")
    src = [os.path.join(ROOT, p) for p in ("rtl/laufold_seq.sv", "model/laufold_model.sv", "model/tb_model.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", out] + src, check=True)
    return out


def run(vvp_file, params, mode, out, *args):
    proc = subprocess.run(["vvp", "-n", vvp_file, "+params=" + str(params), "+mode=" + mode, "+out=" + str(out)]
                          + list(args), capture_output=True, text=True, timeout=120)
    return proc


def ok(proc):
    assert proc.returncode == 0 and "FATAL" not in proc.stdout, proc.stdout + proc.stderr


def params_with(tmp_path, name, changes, base=IDEAL):
    """A copy of a parameter file with some values changed."""
    lines = []
    with open(base) as f:
        for ln in f:
            words = ln.split("#", 1)[0].split()
            if len(words) == 2 and words[0] in changes:
                ln = "%s %r\n" % (words[0], changes[words[0]])
            lines.append(ln)
    path = tmp_path / name
    path.write_text("".join(lines))
    return path


def read_params(path):
    vals = {}
    with open(path) as f:
        for ln in f:
            words = ln.split("#", 1)[0].split()
            if len(words) == 2:
                vals[words[0]] = float(words[1])
    return vals


def table(path):
    rows = [ln.split() for ln in open(path).read().splitlines() if not ln.startswith("#")]
    assert open(path).read().splitlines()[-1] == "# end %d" % len(rows)
    return [[float(w) for w in r] for r in rows]


def ideal_code(x):
    return min(63, max(0, int(math.floor((x + 0.5) / LSB))))


def convert(p, x_s, x_c):
    """The model's equations, written out again: stage 1 samples x_s, its comparator sees x_c; no noise."""
    s, x, xc = [], x_s, x_c
    for k in range(1, 6):
        sk = xc > p["thr_%d" % k]
        g = 1.0 - p["eps_%d" % k]
        if sk:
            y = g * p["gp_%d" % k] * (2.0 * x - p["vp_%d" % k])
        else:
            y = g * p["gn_%d" % k] * (-2.0 * x - p["vn_%d" % k])
        s.append(sk)
        x = xc = y
    s.append(x > p["thr_6"])
    gray = [s[0]] + [not b for b in s[1:]]
    b, code = False, 0
    for g in gray:
        b = b != g
        code = 2 * code + int(b)
    return code


def sine_samples(n, cycles, amp, lag_ns):
    """The harness's sine at its sampling instants, and the comparator's view lag_ns earlier along the
    tangent, as the harness drives it and the model reads it."""
    w = 2.0 * math.pi * cycles / (n * T_NS * 1e-9)
    out = []
    for j in range(n):
        t = T_FIRST_NS + j * T_NS
        u = w * (t - T_FIRST_NS) * 1e-9 + 0.3 * 2.0 * math.pi / n
        x, slope = amp * math.sin(u), amp * w * math.cos(u)
        out.append((x, x + slope * (-lag_ns) * 1e-9))
    return out


def test_ideal_ramp(vvp_file, tmp_path):
    ok(run(vvp_file, IDEAL, "ramp", tmp_path / "r.txt", "+n=4096"))
    codes = measure.ramp_codes(measure.read_model_record(tmp_path / "r.txt"),
                               measure.MODEL_T_FIRST - measure.EDGE_GUARD)
    assert len(codes) == 4096
    assert measure.missing_codes(codes) == 0 and measure.nonmonotonic(codes) == 0
    assert codes == [ideal_code(-0.52 + 1.04 * (j + 0.5) / 4096) for j in range(4096)]
    dnl, _ = measure.dnl_inl(codes)
    assert max(abs(d) for d in dnl) < 0.02        # 61 or 62 hits a code


def test_ideal_record_is_the_cases_record(vvp_file, tmp_path):
    """The measurement tests' ideal model record is what the harness writes on the ideal parameter file."""
    ok(run(vvp_file, IDEAL, "ramp", tmp_path / "r.txt", "+n=1024"))
    assert (tmp_path / "r.txt").read_text() == open(os.path.join(ROOT, "tests/cases/model_ramp_ideal.txt")).read()


def test_ideal_sine_is_an_ideal_quantiser(vvp_file, tmp_path):
    ok(run(vvp_file, IDEAL, "sine", tmp_path / "s.txt", "+n=1024", "+cycles=511", "+amp=0.472"))
    codes = measure.sine_codes(measure.read_model_record(tmp_path / "s.txt"), measure.MODEL_T_FIRST, 1024)
    assert codes == [ideal_code(x) for x, _ in sine_samples(1024, 511, 0.472, 0.0)]
    # an ideal 6-bit quantiser at 0.472 V peak: 37.18 dB (6.02 x 6 + 1.76 - 0.5 = 37.38 for a white error)
    assert measure.sndr_db(codes, 511) == pytest.approx(37.18, abs=0.01)


@pytest.mark.parametrize("params", [IDEAL, GP_THR])
def test_thresholds_found_from_the_outputs(vvp_file, tmp_path, params):
    ok(run(vvp_file, params, "threshold", tmp_path / "t.txt"))
    rows = table(tmp_path / "t.txt")
    p = read_params(params)
    assert [int(r[0]) for r in rows] == [1, 2, 3, 4, 5, 6]
    for k, thr in rows:
        assert abs(thr - p["thr_%d" % int(k)]) <= 1e-6


def test_ideal_residue(vvp_file, tmp_path):
    ok(run(vvp_file, IDEAL, "residue", tmp_path / "r.txt", "+in=" + os.path.join(ROOT, "model/tests/residue_x.txt")))
    for row in table(tmp_path / "r.txt"):
        x, res, s = row[0], row[1:6], row[6:]
        assert res[0] == pytest.approx(2 * abs(x) - 0.5, abs=1e-12)
        xk = x
        for k in range(5):
            assert s[k] == (xk > 0)
            assert res[k] == pytest.approx(2 * abs(xk) - 0.5, abs=1e-12)
            xk = res[k]
        assert s[5] == (xk > 0)


def test_stage1_gain_and_threshold(vvp_file, tmp_path):
    """gp_1 = 0.98, thr_1 = 8 mV: code 31 runs from -1 LSB to 8 mV; code 32 from 8 mV to where stage 1's
    residue 0.98 (2x - 0.5) reaches -0.5 + 2 LSB; the ramp's DNL there within its quantisation."""
    ok(run(vvp_file, GP_THR, "ramp", tmp_path / "r.txt", "+n=8192"))
    codes = measure.ramp_codes(measure.read_model_record(tmp_path / "r.txt"),
                               measure.MODEL_T_FIRST - measure.EDGE_GUARD)
    dnl, _ = measure.dnl_inl(codes)
    # transitions (V): code c starts at edge[c]; positive side scaled by the gain about x = 0.25
    edge = [None] + [-0.5 + c * LSB for c in range(1, 32)] + [0.008]
    edge += [0.25 + (-0.5 + 2 * j * LSB) / (2 * 0.98) for j in range(1, 32)]
    widths = [edge[c + 1] - edge[c] for c in range(1, 63)]
    avg = sum(widths) / len(widths)
    expect_31, expect_32 = widths[30] / avg - 1, widths[31] / avg - 1
    assert expect_31 == pytest.approx(0.505, abs=0.002) and expect_32 == pytest.approx(-0.819, abs=0.002)
    assert dnl[30] == pytest.approx(expect_31, abs=0.02)
    assert dnl[31] == pytest.approx(expect_32, abs=0.02)
    ok(run(vvp_file, GP_THR, "residue", tmp_path / "y.txt", "+in=" + os.path.join(ROOT, "model/tests/residue_x.txt")))
    for row in table(tmp_path / "y.txt"):
        x, y1 = row[0], row[1]
        assert y1 == pytest.approx(0.98 * (2 * x - 0.5) if x > 0.008 else -2 * x - 0.5, abs=1e-12)


def test_every_static_term_and_the_lag_against_the_equations(vvp_file, tmp_path):
    changes = {"gp_1": 0.99, "gn_1": 1.005, "vp_1": 0.502, "vn_1": 0.497, "eps_1": 1e-3, "thr_1": 0.003,
               "gp_2": 1.01, "vn_2": 0.495, "thr_2": -0.004, "eps_3": 2e-3, "gn_4": 0.99, "vp_5": 0.51,
               "thr_6": 0.002, "lag1_ns": 20.0}
    params = params_with(tmp_path, "static.params", changes)
    p = read_params(params)
    ok(run(vvp_file, params, "sine", tmp_path / "s.txt", "+n=1024", "+cycles=511", "+amp=0.472"))
    codes = measure.sine_codes(measure.read_model_record(tmp_path / "s.txt"), measure.MODEL_T_FIRST, 1024)
    expect = [convert(p, x, xc) for x, xc in sine_samples(1024, 511, 0.472, 20.0)]
    assert codes == expect
    # the lag matters: without it the same sine gives other codes near stage 1's threshold
    assert expect != [convert(p, x, x) for x, _ in sine_samples(1024, 511, 0.472, 20.0)]


def test_noise_is_seeded_and_scaled(vvp_file, tmp_path):
    xs = tmp_path / "x.txt"
    xs.write_text("0.2\n" * 200)
    stds, outs = [], []
    for name, seed in (("a", 1), ("b", 1), ("c", 2)):
        params = params_with(tmp_path, name + ".params", {"sig_1": 1e-3, "seed": seed})
        ok(run(vvp_file, params, "residue", tmp_path / (name + ".txt"), "+in=" + str(xs)))
        y = [r[1] for r in table(tmp_path / (name + ".txt"))]
        mean = sum(y) / len(y)
        stds.append(math.sqrt(sum((v - mean) ** 2 for v in y) / (len(y) - 1)))
        outs.append(y)
        assert mean == pytest.approx(2 * 0.2 - 0.5, abs=0.6e-3)
    assert outs[0] == outs[1] and outs[0] != outs[2]       # the seed repeats a run, another seed does not
    for s in stds:                                         # residue noise = 2 sig_1; 200 draws: +-5 % (1 sigma)
        assert s == pytest.approx(2e-3, rel=0.2)


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("thr_6     0\n", ""), "parameter thr_6 missing"),
    (lambda t: t + "thr_6 0\n", "thr_6 given twice"),
    (lambda t: t + "gain_7 1\n", "unknown parameter gain_7"),
    (lambda t: t.replace("gp_2      1.0", "gp_2      1.0x"), "not `name value`"),
    (lambda t: t.replace("gp_2      1.0", "gp_2 = 1.0"), "not `name value`"),
    (lambda t: t.replace("gp_2      1.0", "gp_2"), "not `name value`"),
    (lambda t: t.replace("seed      1 ", "seed      1.5 "), "seed must be a whole number"),
    (lambda t: t.replace("tdec_ns   100 ", "tdec_ns   1500 "), "tdec_ns must be in"),
])
def test_bad_parameter_files_stop_the_run(vvp_file, tmp_path, edit, words):
    text = open(IDEAL).read()
    bad = edit(text)
    assert bad != text
    (tmp_path / "bad.params").write_text(bad)
    proc = run(vvp_file, tmp_path / "bad.params", "threshold", tmp_path / "t.txt")
    assert proc.returncode != 0 and "FATAL" in proc.stdout and words in proc.stdout


def test_bench_tells_a_refused_fit_from_a_failed_run(vvp_file, tmp_path, monkeypatch):
    """model_bench.vvp raises ModelRefused only for the model's own parameter check (a fit that the model
    cannot represent, as a stage with a negative residue gain); any other failure stays a BenchError."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import model_bench
    from pathlib import Path
    monkeypatch.setattr(model_bench, "VVP", Path(vvp_file))
    bad = params_with(tmp_path, "neg.params", {"gp_2": -5245897.36})
    with pytest.raises(model_bench.ModelRefused, match="gp_2, gn_2 must be > 0"):
        model_bench.vvp(str(bad), "threshold", str(tmp_path / "t.txt"))
    with pytest.raises(model_bench.BenchError) as e:
        model_bench.vvp(str(IDEAL), "nomode", str(tmp_path / "t.txt"))
    assert not isinstance(e.value, model_bench.ModelRefused)
    model_bench.vvp(str(IDEAL), "threshold", str(tmp_path / "t.txt"))
