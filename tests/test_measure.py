"""Tests of scripts/measure.py on the cases in tests/cases/ (written by tests/cases/make_cases.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_ideal_ramp_has_every_code_and_is_monotonic():
    codes = measure.ramp_codes(measure.records(measure.read_table(case("ramp_ideal.txt"))))
    assert measure.missing_codes(codes) == 0
    assert measure.nonmonotonic(codes) == 0
    assert codes[0] == 0 and codes[-1] == 63
    dnl, inl = measure.dnl_inl(codes)
    # 256 samples over 64 codes: each inner code gets 4 or 5 hits, so |DNL| stays small
    assert max(abs(d) for d in dnl) < 0.3


def test_planted_missing_code_and_fall_are_counted():
    codes = measure.ramp_codes(measure.records(measure.read_table(case("ramp_faulty.txt"))))
    assert measure.missing_codes(codes) == 1          # code 40 never appears
    assert measure.nonmonotonic(codes) == 1           # one step from 22 back to 20
    dnl, _ = measure.dnl_inl(codes)
    assert min(dnl) == pytest.approx(-1.0)            # the missing code's DNL is -1 LSB


def test_ramp_window_selects_sampling_instants():
    recs = measure.records(measure.read_table(case("ramp_ideal.txt")))
    t0, n, t = 2 * 4e-6, 256, 4e-6
    codes = measure.ramp_codes(recs, t_first=t0, t_last=t0 + n * t)
    assert len(codes) == n


def test_wake_time_of_a_known_step():
    tw, settled = measure.wake_time(measure.read_table(case("wake_step.txt")))
    # PD falls at 1.0 us (rows every 0.5 us from 0.25 us: seen at 1.25 us); the first sample is taken at
    # the CLK falling edge at 2 us, its code comes out at 14 us and is read at the rising edge at 16 us,
    # seen on the row at 16.25 us.
    assert tw == pytest.approx(15.0e-6, abs=1e-9)
    assert settled == 44                              # floor((0.2 + 0.5) * 64)


@pytest.mark.parametrize("name, words", [
    ("swapped_edge.txt", "wrong clock edge"),
    ("truncated.txt", "truncated"),
    ("nonnumeric.txt", "non-numeric"),
    ("nan.txt", "nan"),
    ("time_back.txt", "time does not increase"),
    ("width5.txt", "code width"),
    ("width7.txt", "beyond the 6-bit width"),
])
def test_garbled_and_swapped_runs_fail(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.ramp_codes(measure.records(measure.read_table(case(name))))


def test_pd_edge_after_valid_fails():
    with pytest.raises(measure.MeasureError, match="PD edge after VALID"):
        measure.wake_time(measure.read_table(case("pd_after_valid.txt")))


def test_command_line_refuses_with_exit_2_and_no_figure(capsys):
    assert measure.main(["ramp", case("nan.txt")]) == 2
    out = capsys.readouterr()
    assert "missing_codes" not in out.out
    assert "nan" in out.err


def test_command_line_prints_figures(capsys):
    assert measure.main(["ramp", case("ramp_ideal.txt")]) == 0
    out = capsys.readouterr().out
    assert "missing_codes = 0" in out and "nonmonotonic = 0" in out


def test_cases_are_current(tmp_path):
    """The committed cases equal what their generator writes."""
    import subprocess
    import shutil
    gen = os.path.join(CASES, "make_cases.py")
    shutil.copy(gen, tmp_path / "make_cases.py")
    subprocess.run([sys.executable, str(tmp_path / "make_cases.py")], check=True)
    for name in os.listdir(CASES):
        if name.endswith(".txt"):
            with open(os.path.join(CASES, name)) as a, open(tmp_path / name) as b:
                assert a.read() == b.read(), name


def test_dnl_sees_a_code_twice_as_wide():
    """Design review RV8: a code of twice the average width reads DNL +1.0, and its two half-width
    neighbours -0.5; a factor of 2 anywhere in the scale would break these."""
    with open(case("ramp_wide_code.txt")) as f:
        codes = [int(w) for w in f.read().split()]
    dnl, inl = measure.dnl_inl(codes)
    # dnl[k] is code k + 1 (the end codes are left out)
    assert dnl[30 - 1] == pytest.approx(1.0, abs=0.02)
    assert dnl[31 - 1] == pytest.approx(-0.5, abs=0.02)
    assert dnl[32 - 1] == pytest.approx(-0.5, abs=0.02)
    others = [d for k, d in enumerate(dnl) if k + 1 not in (30, 31, 32)]
    assert max(abs(d) for d in others) < 0.02


def _sndr_by_fit(codes, cycles):
    """SNDR by a three-parameter least-squares sine fit at the known frequency (an independent way: for a
    coherent record the cosine, sine and constant are orthogonal, so the fit is three sums)."""
    import math
    n = len(codes)
    w = [2 * math.pi * cycles * j / n for j in range(n)]
    a0 = sum(codes) / n
    a = 2.0 / n * sum(c * math.cos(x) for c, x in zip(codes, w))
    b = 2.0 / n * sum(c * math.sin(x) for c, x in zip(codes, w))
    fit = [a0 + a * math.cos(x) + b * math.sin(x) for x in w]
    noise = sum((c - f) ** 2 for c, f in zip(codes, fit)) / n
    return 10 * math.log10((a * a + b * b) / 2 / noise)


def _sine_record(name):
    return measure.sine_codes(measure.records(measure.read_table(case(name))), 2e-6, 64)


def test_sndr_of_an_ideal_quantiser():
    codes = _sine_record("sine_ideal.txt")
    sndr = measure.sndr_db(codes, 31)
    # a 6-bit quantiser at -0.5 dBFS: 6.02 * 6 + 1.76 - 0.5 = 37.4 dB for white quantisation error
    assert 36.0 < sndr < 38.5
    assert sndr == pytest.approx(_sndr_by_fit(codes, 31), abs=1e-9)


def test_sndr_of_a_record_with_one_code_error_of_known_size():
    ideal = _sine_record("sine_ideal.txt")
    codes = _sine_record("sine_one_error.txt")
    diff = [b - a for a, b in zip(ideal, codes)]
    assert diff[20] == 8 and sum(abs(d) for d in diff) == 8     # the planted error, nothing else
    sndr = measure.sndr_db(codes, 31)
    assert sndr == pytest.approx(_sndr_by_fit(codes, 31), abs=1e-9)
    # one error of e = 8 LSB in n = 64 samples adds about e^2 (1 - 3/n) / n = 0.95 LSB^2 to the ideal
    # record's error power (0.09 LSB^2): SNDR falls by about 10.5 dB
    assert measure.sndr_db(ideal, 31) - sndr == pytest.approx(10.5, abs=1.0)


@pytest.mark.parametrize("n, cycles", [(64, 32), (64, 30), (64, 0), (4, 1)])
def test_sndr_refuses_an_incoherent_record(n, cycles):
    with pytest.raises(measure.MeasureError):
        measure.sndr_db([32] * n, cycles)


def test_sine_command_prints_sndr(capsys):
    args = ["sine", case("sine_ideal.txt"), "--t-first", "2e-6", "--n", "64", "--cycles", "31"]
    assert measure.main(args) == 0
    assert "sndr_db = " in capsys.readouterr().out
    # a record one sample short of what the bench asks for gives no figure
    args[-3] = "70"
    assert measure.main(args) == 2
    assert "sndr_db" not in capsys.readouterr().out


# ---- the core model's record (model/tb_model.sv): `t_s pd valid code` lines ----

def test_model_ramp_record_of_an_ideal_converter():
    recs = measure.read_model_record(case("model_ramp_ideal.txt"))
    codes = measure.ramp_codes(recs, measure.MODEL_T_FIRST - measure.EDGE_GUARD)
    assert len(codes) == 1024
    assert measure.missing_codes(codes) == 0
    assert measure.nonmonotonic(codes) == 0
    # 1024 samples 1.04/1024 V apart: each inner code (15.625 mV) gets 15 or 16 of them, 15.38 on average
    hist = [codes.count(c) for c in range(1, 63)]
    assert set(hist) <= {15, 16}
    dnl, inl = measure.dnl_inl(codes)
    avg = sum(hist) / 62.0
    assert max(abs(d) for d in dnl) == pytest.approx(max(abs(h / avg - 1) for h in hist), abs=1e-12)
    assert max(abs(d) for d in dnl) < 0.05


def test_model_sine_record_of_an_ideal_converter():
    codes = measure.sine_codes(measure.read_model_record(case("model_sine_ideal.txt")), measure.MODEL_T_FIRST, 64)
    assert codes == _sine_record("sine_ideal.txt")          # the same samples as the transistor bench's case
    assert measure.sndr_db(codes, 31) == pytest.approx(_sndr_by_fit(codes, 31), abs=1e-9)


@pytest.mark.parametrize("name, words", [
    ("model_truncated.txt", "truncated"),
    ("model_no_end.txt", "did not finish"),
    ("model_nonnumeric.txt", "non-numeric"),
    ("model_time_back.txt", "time does not increase"),
    ("model_code64.txt", "code 64 outside"),
    ("model_line_missing.txt", "not one clock period"),
    ("model_count.txt", "closing line counts"),
    ("ramp_ideal.txt", "not a model record"),
])
def test_garbled_model_records_fail(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_model_record(case(name))


def test_model_commands(capsys):
    assert measure.main(["model-ramp", case("model_ramp_ideal.txt"), "--expect", "1024"]) == 0
    out = capsys.readouterr().out
    assert "missing_codes = 0" in out and "nonmonotonic = 0" in out and "dnl_lsb = " in out
    assert measure.main(["model-sine", case("model_sine_ideal.txt"), "--n", "64", "--cycles", "31"]) == 0
    assert "sndr_db = " in capsys.readouterr().out
    assert measure.main(["model-ramp", case("model_truncated.txt")]) == 2
    out = capsys.readouterr()
    assert "missing_codes" not in out.out and "truncated" in out.err
    assert measure.main(["model-ramp", case("model_ramp_ideal.txt"), "--expect", "1000"]) == 2
