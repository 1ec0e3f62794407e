#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow (ORFS at FLOW_HOME, platform sky130hd), then its checks:
# the platform's KLayout DRC deck on the final GDS, and timing after routing at the slow and fast corners
# with 5 % derates (flow/sta.tcl). Prints setup_slack_ns, hold_slack_ns and drc_violations
# (flow/flow_report.py), and fails where a step or a report is missing.
#
# Usage: flow/run.sh OUT_DIR      (from the project's root; the flow's whole work goes under OUT_DIR)
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: flow/run.sh OUT_DIR"; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=${PDK:-sky130A} TMPDIR=/tmp TERM=xterm
export NUM_CORES=${NUM_CORES:-1}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
export LAUFOLD_FLOW=$root/flow WORK_HOME=$out
res=$out/results/sky130hd/laufold_seq/base
rep=$out/reports/sky130hd/laufold_seq/base
logs=$out/logs/sky130hd/laufold_seq/base
# a clean run every time: ORFS would otherwise take up a run that stopped, whatever changed since
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"

# The platform's DRC deck asks for 4 threads; a run-time copy asks for 1 (the machine is shared).
deck=$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc
grep -q '^threads(4)$' "$deck" || { echo "run.sh: no 'threads(4)' line in $deck"; exit 1; }
sed 's/^threads(4)$/threads(1)/' "$deck" > "$out/sky130hd_1thread.lydrc"

orfs() { make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
           KLAYOUT_DRC_FILE="$out/sky130hd_1thread.lydrc" "$@"; }

start=$(date +%s)
orfs finish > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log"; echo "run.sh: the flow failed (see $out/flow.log)"; exit 1; }
orfs drc > "$out/drc.log" 2>&1 || { tail -n 40 "$out/drc.log"; echo "run.sh: KLayout DRC failed (see $out/drc.log)"; exit 1; }
echo "flow wall time (synthesis to GDS and DRC): $(( $(date +%s) - start )) s"

# Timing after routing: one openroad session a corner, parasitics extracted afresh.
for corner in slow fast; do
  CORNER=$corner LAUFOLD_ROOT=$root ODB=$res/6_final.odb SPEF=$out/6_final_$corner.spef \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$out/sta_$corner.log"; echo "run.sh: timing at $corner failed"; exit 1; }
done

# The final netlist as Verilog: without supply pins for the Icarus bench, with them for the SPICE netlist.
printf 'read_db %s\nwrite_verilog %s\nwrite_verilog -include_pwr_gnd %s\n' "$res/6_final.odb" \
  "$out/laufold_seq_final.v" "$out/laufold_seq_final_pg.v" > "$out/write_verilog.tcl"
openroad -no_init -no_splash -threads 1 -exit "$out/write_verilog.tcl" > "$out/write_verilog.log" 2>&1 \
  || { cat "$out/write_verilog.log"; echo "run.sh: write_verilog failed"; exit 1; }

echo "flow bench wall time (with timing and netlists): $(( $(date +%s) - start )) s"
python3 "$root/flow/flow_report.py" --sta "$out/sta_slow.log" "$out/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --route-rpt "$rep/5_route_drc.rpt" --klayout "$rep/6_drc.lyrdb"
