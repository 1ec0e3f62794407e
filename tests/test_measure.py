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
