#!/usr/bin/env bash
# The logic's bench (command bench `logic` of the sign-off tool, row logic_bench).
# Usage (from the project's root): tb/run.sh [BUILD_DIR]    (default $SIGNOFF_DIR, else build/logic)
#  1. Verilator lint of rtl/jarlo_ctrl.sv with -Wall: one check, clean or failed.
#  2. Yosys: read_slang, synth, and no latch in the netlist: one check.
#  3. The Verilator bench (tb/logic_tb.cpp against the core model tb/core_model.h): its checks.
# Prints `failures = N`, the failed checks of all three. Exits non-zero when a tool is missing, the bench does
# not build, or its run ends without its tally (a crash): a check that cannot run is never a pass.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/logic}}"
mkdir -p "$out"
src=("$root/rtl/jarlo_pkg.sv" "$root/rtl/jarlo_ctrl.sv")
for tool in verilator yosys; do command -v "$tool" >/dev/null || { echo "logic: $tool is not on PATH"; exit 2; }; done
fail=0

# 1. lint
if verilator --lint-only -Wall --top-module jarlo_ctrl "${src[@]}" > "$out/lint.log" 2>&1; then
  echo "  pass lint: verilator --lint-only -Wall is clean"
else
  cat "$out/lint.log"; echo "  FAIL lint: verilator --lint-only -Wall"; fail=$((fail + 1))
fi

# 2. synthesis, no latches
if yosys -q -l "$out/yosys.log" -p "read_slang ${src[*]} --top jarlo_ctrl; synth -top jarlo_ctrl; \
     select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_* t:\$_DLATCHSR_*; stat" > /dev/null 2>&1; then
  cells=$(awk '/cells$/ {n=$1} END {print n}' "$out/yosys.log")
  echo "  pass synth: yosys read_slang and synth, no latch ($cells cells)"
else
  tail -20 "$out/yosys.log" 2>/dev/null || true; echo "  FAIL synth: yosys read_slang, synth, no latch"; fail=$((fail + 1))
fi

# 3. the bench
obj="$out/obj_logic"
rm -rf "$obj"
# -O1 and no machine-specific flags. Flops start at random values from a fixed seed.
verilator --cc --exe --build -j 2 -Wall -Wno-fatal --Mdir "$obj" --top-module jarlo_ctrl \
  --x-assign unique --x-initial unique -CFLAGS "-O1 -std=c++17" \
  "${src[@]}" "$root/tb/logic_tb.cpp" -o logic_tb > "$out/build.log" 2>&1 \
  || { tail -40 "$out/build.log"; echo "logic: the Verilator build failed"; exit 1; }
"$obj/logic_tb" +verilator+seed+1 | tee "$out/tb.log"
tbf=$(sed -n 's/^tb_failures = \([0-9][0-9]*\)$/\1/p' "$out/tb.log")
[ -n "$tbf" ] || { echo "logic: the bench ended without its tally"; exit 1; }
echo "failures = $((fail + tbf))"
