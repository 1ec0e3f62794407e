#!/usr/bin/env python3
"""Runs the sequencer's Icarus bench on each compiled model (the RTL, the Yosys gate netlist, the OpenROAD flow's
final netlist) and prints each run's failed checks, `failures_<name> = N` for each, and `failures = N`, their
sum.

A run that crashes, prints no `failures = N` line or prints it twice counts as a failure of its own, so a
bench that cannot run never reads as zero failures.

The bench drives the sequencer from the core's real-number model, which reads its parameter file at time 0.

Usage: logic_bench.py --params FILE RTL.vvp GATES.vvp FLOW.vvp
"""
import re
import subprocess
import sys

NAMES = ("rtl", "gates", "flow")


def run(vvp, params):
    proc = subprocess.run(["vvp", "-n", vvp, "+params=" + params], capture_output=True, text=True)
    lines = [ln for ln in proc.stdout.splitlines() if "$finish called" not in ln]
    counts = [int(m.group(1)) for ln in lines for m in [re.fullmatch(r"failures = (\d+)", ln.strip())] if m]
    for ln in lines:
        if not re.fullmatch(r"failures = \d+", ln.strip()):
            print(ln)
    if proc.returncode != 0 or len(counts) != 1:
        print("logic_bench.py: %s: exit %d, %d failure counts read" % (vvp, proc.returncode, len(counts)))
        return 1 + sum(counts)
    return counts[0]


def main(args):
    if len(args) != 2 + len(NAMES) or args[0] != "--params":
        sys.exit(__doc__)
    params, paths = args[1], args[2:]
    total = 0
    for name, vvp in zip(NAMES, paths):
        n = run(vvp, params)
        print("failures_%s = %d" % (name, n))
        total += n
    print("failures = %d" % total)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
