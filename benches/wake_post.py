#!/usr/bin/env python3
"""Post of the wake bench: the wake-up time of each run (scripts/measure.py) and the largest of them.

Usage: wake_post.py RUN_FOLDER. Reads every wake_K.txt there (the deck writes six); a run that cannot be
measured, or a missing run, fails the post (exit 2) and no t_wake_us is printed.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

N_RUNS = 6


def main(folder):
    worst = None
    for k in range(N_RUNS):
        path = os.path.join(folder, "wake_%d.txt" % k)
        try:
            tw, settled = measure.wake_time(measure.read_table(path))
        except measure.MeasureError as e:
            print("wake_post.py: run %d: %s" % (k, e), file=sys.stderr)
            return 2
        print("t_wake_run%d_us = %.4f" % (k, tw * 1e6))
        print("settled_code_run%d = %d" % (k, settled))
        worst = tw if worst is None else max(worst, tw)
    print("t_wake_us = %.4f" % (worst * 1e6))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
