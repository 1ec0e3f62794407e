#!/usr/bin/env python3
"""Copies the fit of a nominal `model` bench run into model/fit/CORNER.json (committed, generated).

    save_fit.py RUN_DIR CORNER

RUN_DIR is the run's folder (build/runs/model_CORNER/spec/model/CORNER), whose fit.json model/model_bench.py
wrote. The file written says that `make model` generated it and from which run."""
import json
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def _rel(p):
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def main(run_dir, corner):
    src = Path(run_dir) / "fit.json"
    rec = json.loads(src.read_text())
    if "params" not in rec or "figures" not in rec:
        sys.exit("save_fit.py: %s has no params or figures" % src)
    out = {
        "_generated": "by model/save_fit.py (which `make model` calls) from the model bench's nominal run at "
                      "%s (model/model_bench.py under signoff sim, run folder %s, %s); do not edit: run "
                      "`make model` again" % (corner, _rel(Path(run_dir)), time.strftime("%Y-%m-%d")),
        "corner": corner,
        "params": rec["params"],
        "figures": rec["figures"],
    }
    dst = ROOT / "model" / "fit" / ("%s.json" % corner)
    dst.parent.mkdir(exist_ok=True)
    dst.write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    print("wrote %s" % dst.relative_to(ROOT))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
