#!/usr/bin/env bash
# The logic's flow (command bench `flow` of the sign-off tool; rows flow_setup, flow_hold, flow_drc).
# Usage (from the project's root): flow/run.sh [WORK_DIR]    (default $SIGNOFF_DIR, else build/flow)
# Runs the stock OpenROAD flow under $FLOW_HOME (`make finish`: synthesis, floorplan, placement, clock tree,
# routing, final report) on rtl/jarlo_ctrl.sv with flow/config.mk and flow/constraint.sdc, from an empty work
# folder, with one thread (NUM_CORES=1: it runs beside the transistor benches), then prints the figures that
# flow/flow_report.py reads from the flow's own reports: setup_slack_ns (slow corner), hold_slack_ns (fast
# corner), drc_violations (the detailed router's count).
# The stock flow's `make lvs` fails as installed on this machine, so it is not called: the layout has no
# LVS here. Exits non-zero when a tool is missing, a flow step fails, or a report is missing or unparsed.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH"; exit 2; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow"; exit 2; }
# Yosys's abc can hang where TERM is unset and TMPDIR is long (the machine's notes): a short TMPDIR.
export TMPDIR=/tmp
# No result of an earlier run is reused: the flow's four folders are emptied first.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
t0=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=1 finish \
     > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log"; echo "flow: the OpenROAD flow failed (log $out/flow.log)"; exit 1
fi
echo "# the stock flow ran in $(( $(date +%s) - t0 )) s (one thread); log $out/flow.log"
d="asap7/jarlo_ctrl/base"
python3 "$root/flow/flow_report.py" "$out/reports/$d" "$out/logs/$d"
