"""Runner of benches/stage1_loop.sp, the loop-gain bench of the drawn stage 1 (a signoff command bench).

The extracted fold_stage1 is one flat subcircuit, where ngspice cannot put a probe between two devices. This
script copies it as fold_stage1_probe and breaks it at the OTA's input gates: every MOS gate on the top-plate
nets tp and tn (the input pair's, and nothing else) moves to a new net, tpg or tng, and the
two sides of each break, the OTA outputs and the CMFB node become ports. Then it runs the deck at the corner
that signoff gives ($SIGNOFF_HEADER) in $SIGNOFF_DIR and passes on what ngspice prints. Exit 1 when the break
is not where it should be or ngspice fails.

With `signoff sim ... --schematic` the netlist is the schematic's hierarchy; then the same break is made at
the OTA instance of fold_residue (its inputs TN TP become TNG TPG), and the nodes reach fold_stage1_probe's
ports through new ports of ota_fc (VCMC), fold_residue (TPG TNG VCMC; TP TN OUTAP OUTAN are its ports already)
and fold_stage1: the same bench on the schematic, for comparison.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BREAKS = {"tp": "tpg", "tn": "tng"}
EXPOSED = ["tp", "tn", "tpg", "tng", "outap", "outan", "xres_xota_vcmc"]


def probed(netlist):
    text = netlist.replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+fold_stage1\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        sys.exit("stage1_loop: no .subckt fold_stage1 in $SIGNOFF_NETLIST")
    ports, lines = body[1].split(), body[2].strip("\n").split("\n")
    moved = {net: 0 for net in BREAKS}
    out = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and re.search(r"__[np]fet_", line) and len(words) > 2 and words[2] in BREAKS:
            moved[words[2]] += 1
            words[2] = BREAKS[words[2]]
            line = " ".join(words)
        out.append(line)
    # the input pair's units (two 5 um units a side as drawn now): as many on each side, and some
    if len(set(moved.values())) != 1 or not moved["tp"]:
        sys.exit(f"stage1_loop: the top plates drive unequal or no gates: {moved}")
    nets = set(re.findall(r"\S+", "\n".join(out)))
    if missing := [net for net in EXPOSED if net not in nets]:
        sys.exit(f"stage1_loop: nets not in the extracted netlist: {missing}")
    head = f".subckt fold_stage1_probe {' '.join(ports + EXPOSED)}"
    return "* fold_stage1 broken at its OTA's input gates by benches/stage1_loop.py\n" + "\n".join([head, *out, ".ends"]) + "\n"


def probed_schematic(netlist):
    """The schematic's hierarchy with the break at XOTA of fold_residue."""
    text = netlist.replace("\n+", " ")
    extra = "TP TN TPG TNG OUTAP OUTAN VCMC"
    extra_res = "TPG TNG VCMC"
    steps = [
        (r"(?im)^(\.subckt\s+ota_fc\s.*)$", r"\1 VCMC"),
        (r"(?im)^(\.subckt\s+fold_residue\s.*)$", rf"\1 {extra_res}"),
        (r"(?im)^(XOTA\s+)TN\s+TP(\s.*\s)(ota_fc\s*)$", r"\1TNG TPG\2VCMC \3"),
        (r"(?im)^\.subckt\s+fold_stage1(\s.*)$", rf".subckt fold_stage1_probe\1 {extra}"),
        (r"(?im)^(XRES\s.*\s)(fold_residue\s*)$", rf"\1{extra_res} \2"),
    ]
    for pattern, replacement in steps:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            sys.exit(f"stage1_loop: the schematic has not one match of {pattern}")
    return "* fold_stage1's schematic broken at its OTA's inputs by benches/stage1_loop.py\n" + text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    probe = folder / "fold_stage1_probe.spice"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    hierarchical = re.search(r"(?im)^\.subckt\s+fold_residue\s", netlist)
    probe.write_text(probed_schematic(netlist) if hierarchical else probed(netlist))
    deck = (ROOT / "benches/stage1_loop.sp").read_text().split("\n", 1)[1]
    run = folder / "stage1_loop_run.sp"
    run.write_text("* stage1_loop at " + os.environ.get("SIGNOFF_CORNER", "?") + "\n"
                   + Path(os.environ["SIGNOFF_HEADER"]).read_text()
                   + f'.include "{probe}"\n.include "{ROOT / "build/netlist/tgate_s.spice"}"\n'
                   + deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True)
    (folder / "stage1_loop.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    figures = dict(re.findall(r"(?m)^(pm_deg|ugf_mhz|t0_db)\s*=\s*(\S+)", done.stdout))
    if done.returncode != 0 or len(figures) != 3 or re.search(r"(?mi)^(error|.*failed)", done.stdout):
        sys.exit(f"stage1_loop: ngspice failed or printed no figures (see {folder}/stage1_loop.log)")


if __name__ == "__main__":
    main()
