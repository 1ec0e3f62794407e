#!/usr/bin/env python3
"""Wall time of each bench run of a sign-off, for the CI log (design review DR8).

Usage: bench_times.py FOLDER. Every run folder under FOLDER holds the deck the tool wrote (run.sp) and the
simulator's log (run.log), or for a command bench (model, logic, flow) the command line the tool wrote
(command.log.cmd) and the command's log (command.log); the time between their last changes is that run's
wall time. Prints one line a run (bench, corner or sample, seconds) and the total a bench; exit 2 when no run
is found.
"""
import os
import sys
from collections import defaultdict


def main(folder):
    per_bench = defaultdict(float)
    rows = []
    for dirpath, _, files in os.walk(folder):
        for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
            if start in files and end in files:
                t = os.path.getmtime(os.path.join(dirpath, end)) - os.path.getmtime(os.path.join(dirpath, start))
                rows.append((os.path.relpath(dirpath, folder), t))
                break
    if not rows:
        print("bench_times.py: no run folder under %s" % folder, file=sys.stderr)
        return 2
    for rel, t in sorted(rows):
        parts = rel.split(os.sep)
        bench = parts[-2] if len(parts) >= 2 else parts[0]
        per_bench[bench] += t
        print("wall time %-50s %8.1f s" % (rel, t))
    for bench, t in sorted(per_bench.items()):
        print("wall time of bench %-20s %8.1f s (sum of its runs)" % (bench, t))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
