"""scripts/bench_times.py: wall and CPU time by run and by bench, on run folders made here."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "bench_times.py"


def make_run(folder, start, end, t0=1000.0, wall=30.0):
    folder.mkdir(parents=True)
    (folder / start).write_text("x\n")
    (folder / end).write_text("x\n")
    os.utime(folder / start, (t0, t0))
    os.utime(folder / end, (t0 + wall, t0 + wall))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_cpu_summed_by_run_and_bench(tmp_path):
    a = tmp_path / "so" / "spec" / "ramp" / "tt"
    b = tmp_path / "so" / "spec" / "ramp" / "ss_cold"
    m = tmp_path / "so" / "spec" / "model" / "tt"
    make_run(a, "run.sp", "run.log", wall=100.0)
    make_run(b, "run.sp", "run.log", wall=120.0)
    make_run(m, "command.log.cmd", "command.log", wall=50.0)
    (m / "fit").mkdir()
    mon = tmp_path / "mon.tsv"
    mon.write_text("90.00\t%s\tngspice\n110.00\t%s\tngspice\n20.00\t%s\tpython3\n25.50\t%s\tngspice\n"
                   "7.00\t%s\tmake\n" % (a, b, m, m / "fit", tmp_path))
    r = run("--cpu", mon, tmp_path / "so")
    assert r.returncode == 0, r.stderr
    out = r.stdout
    assert "bench ramp                 wall    220.0 s  cpu    200.0 s" in out
    assert "bench model                wall     50.0 s  cpu     45.5 s" in out
    assert "in no run folder: 7.0 s" in out
    assert "summed: 252.5 s" in out


def test_garbled_monitor_line_fails(tmp_path):
    a = tmp_path / "so" / "spec" / "ramp" / "tt"
    make_run(a, "run.sp", "run.log")
    mon = tmp_path / "mon.tsv"
    mon.write_text("90.00 %s ngspice\n" % a)
    r = run("--cpu", mon, tmp_path / "so")
    assert r.returncode == 2
    assert "not 'cpu_s<TAB>folder<TAB>command'" in r.stderr


def test_missing_monitor_and_empty_folder_fail(tmp_path):
    a = tmp_path / "so" / "spec" / "ramp" / "tt"
    make_run(a, "run.sp", "run.log")
    assert run("--cpu", tmp_path / "none.tsv", tmp_path / "so").returncode == 2
    (tmp_path / "empty").mkdir()
    assert run(tmp_path / "so", tmp_path / "empty").returncode == 2
