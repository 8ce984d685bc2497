#!/usr/bin/env bash
# Logic flow bench
# Usage: flow/run.sh [WORK_DIR]    (default $SIGNOFF_DIR, else build/flow)
# The stock ASAP7 platform has no LVS deck and no CDL netlist of its cells, so `make lvs` is not called.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
mkdir -p "$out"
out="$(cd "$out" && pwd)"

# Check the tools
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH"; exit 2; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow"; exit 2; }

# Keep TMPDIR short, because Yosys's abc can hang where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp

# Empty the flow's folders so that no earlier result is reused
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# Run the stock flow, one thread
t0=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=1 finish \
     > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log"; echo "flow: the OpenROAD flow failed (log $out/flow.log)"; exit 1
fi
echo "# the stock flow ran in $(( $(date +%s) - t0 )) s (one thread); log $out/flow.log"

# Read the figures
d="asap7/jarlo_ctrl/base"
python3 "$root/flow/flow_report.py" "$out/reports/$d" "$out/logs/$d"
