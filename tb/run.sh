#!/usr/bin/env bash
# The logic's bench: builds jarlo_ctrl with Verilator against the core model and runs every case.
# Usage (from the project's root): tb/run.sh [BUILD_DIR]
# Under the sign-off tool (bench `logic`) it builds in $SIGNOFF_DIR. Prints each check and `failures = N`;
# exits non-zero when the build or the run fails (a bench that cannot run is never a pass).
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/logic}}"
mkdir -p "$out"
obj="$out/obj_logic"
rm -rf "$obj"
# -O1 and no machine-specific flags: the same binary on any x86-64.
verilator --cc --exe --build -j 2 -Wall -Wno-fatal --Mdir "$obj" --top-module jarlo_ctrl \
  --x-assign unique --x-initial unique -CFLAGS "-O1 -std=c++17" \
  "$root/rtl/jarlo_pkg.sv" "$root/rtl/jarlo_ctrl.sv" "$root/tb/logic_tb.cpp" -o logic_tb > "$out/build.log" 2>&1 \
  || { tail -40 "$out/build.log"; echo "logic: the Verilator build failed"; exit 1; }
# a fixed seed for the flops' random start values
"$obj/logic_tb" +verilator+seed+1
