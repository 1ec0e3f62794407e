#!/usr/bin/env python3
"""Wall and CPU time of each bench run of a sign-off, for the CI log (design reviews DR8, RV9).

Usage: bench_times.py [--cpu MONITOR] FOLDER [FOLDER ...]. Every run folder under each FOLDER holds the deck the tool wrote
(run.sp) and the simulator's log (run.log), or for a command bench (model, logic, flow) the command line the
tool wrote (command.log.cmd) and the command's log (command.log); the time between their last changes is that
run's wall time. MONITOR is the file of scripts/cpu_monitor.py (CPU seconds of each process by its working
folder): a process's time counts to the run folder that holds its working folder. Prints one line a run
(bench, corner or sample, wall seconds, CPU seconds), the totals a bench (benches of the same name in two
FOLDERs are summed together), the CPU of monitored processes in no run folder, and the sum of all; exit 2 when
a FOLDER holds no run, or when MONITOR is given and cannot be read.
"""
import os
import sys
from collections import defaultdict


def runs(folder):
    rows = []
    for dirpath, _, files in os.walk(folder):
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            if start in files and end in files:
                t = os.path.getmtime(os.path.join(dirpath, end)) - os.path.getmtime(os.path.join(dirpath, start))
                rows.append((os.path.realpath(dirpath), t))
                break
    return rows


def cpu_by_folder(monitor, folders):
    """CPU seconds summed into the run folder that holds each process's working folder; '' for none."""
    cpu = defaultdict(float)
    ordered = sorted(folders, key=len, reverse=True)
    with open(monitor) as f:
        for n, line in enumerate(f, 1):
            parts = line.rstrip("\n").split("\t")
            if len(parts) != 3:
                raise ValueError("%s:%d: not 'cpu_s<TAB>folder<TAB>command'" % (monitor, n))
            sec, cwd = float(parts[0]), parts[1]
            home = next((d for d in ordered if cwd == d or cwd.startswith(d + os.sep)), "")
            cpu[home] += sec
    return cpu


def main(argv):
    monitor = None
    if argv[:1] == ["--cpu"]:
        if len(argv) < 3:
            sys.exit(__doc__)
        monitor, argv = argv[1], argv[2:]
    if not argv:
        sys.exit(__doc__)
    rows = []
    for folder in argv:
        found = runs(folder)
        if not found:
            print("bench_times.py: no run folder under %s" % folder, file=sys.stderr)
            return 2
        rows += found
    cpu = None
    if monitor is not None:
        try:
            cpu = cpu_by_folder(monitor, [d for d, _ in rows])
        except (OSError, ValueError) as e:
            print("bench_times.py: %s" % e, file=sys.stderr)
            return 2
    wall_b, cpu_b = defaultdict(float), defaultdict(float)
    for d, t in sorted(rows):
        parts = d.split(os.sep)
        bench = parts[-2]
        name = os.sep.join(parts[-4:])
        wall_b[bench] += t
        if cpu is None:
            print("wall time %-50s %8.1f s" % (name, t))
        else:
            cpu_b[bench] += cpu.get(d, 0.0)
            print("run %-50s wall %8.1f s  cpu %8.1f s" % (name, t, cpu.get(d, 0.0)))
    for bench in sorted(wall_b):
        if cpu is None:
            print("wall time of bench %-20s %8.1f s (sum of its runs)" % (bench, wall_b[bench]))
        else:
            print("bench %-20s wall %8.1f s  cpu %8.1f s (%.1f min) (sums of its runs)"
                  % (bench, wall_b[bench], cpu_b[bench], cpu_b[bench] / 60))
    if cpu is not None:
        other = cpu.get("", 0.0)
        total = sum(cpu.values())
        print("cpu of monitored processes in no run folder: %.1f s" % other)
        print("cpu of all monitored processes, summed: %.1f s (%.1f min)" % (total, total / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
