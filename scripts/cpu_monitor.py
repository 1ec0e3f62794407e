#!/usr/bin/env python3
"""CPU time of each simulation a sign-off runs, for the CI log (design review RV9).

Usage: cpu_monitor.py ROOT OUT. Every 0.5 s it reads /proc for the processes whose working folder lies under
ROOT (a sign-off's run folders: signoff starts each ngspice run, and each command bench, in its own folder)
and keeps, for each process, its working folder and the largest user + system CPU time seen. On SIGTERM or
SIGINT, and every 30 s, it writes OUT: one line a process, `cpu_s<TAB>folder<TAB>command`. A process that
ends between two readings loses at most the last 0.5 s of its time, so each run's figure is a lower bound
short by at most 0.5 s a process; scripts/bench_times.py sums them by run and by bench.
"""
import os
import signal
import sys
import time

TICK = os.sysconf("SC_CLK_TCK")


def read(pid):
    """(start ticks, cpu seconds, cwd, command) of a process, or None where it has gone or is not ours."""
    try:
        with open("/proc/%s/stat" % pid) as f:
            stat = f.read()
        cwd = os.readlink("/proc/%s/cwd" % pid)
    except OSError:
        return None
    # the command name is in parentheses and may hold spaces: split after its closing one
    rest = stat[stat.rindex(")") + 2:].split()
    utime, stime, start = int(rest[11]), int(rest[12]), int(rest[19])
    comm = stat[stat.index("(") + 1:stat.rindex(")")]
    return start, (utime + stime) / TICK, cwd, comm


def main(root, out):
    root = os.path.realpath(root)
    seen = {}
    last_write = [time.time()]

    def write(*_):
        tmp = out + ".tmp"
        with open(tmp, "w") as f:
            for (_, _), (cpu, cwd, comm) in sorted(seen.items(), key=lambda kv: kv[1][1]):
                f.write("%.2f\t%s\t%s\n" % (cpu, cwd, comm))
        os.replace(tmp, out)
        last_write[0] = time.time()

    def stop(*_):
        write()
        sys.exit(0)

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    me = str(os.getpid())
    while True:
        for pid in os.listdir("/proc"):
            if not pid.isdigit() or pid == me:
                continue
            r = read(pid)
            if r is None:
                continue
            start, cpu, cwd, comm = r
            if cwd != root and not cwd.startswith(root + os.sep):
                continue
            key = (pid, start)
            if key not in seen or cpu > seen[key][0]:
                seen[key] = (cpu, cwd, comm)
        if time.time() - last_write[0] > 30:
            write()
        time.sleep(0.5)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
