#!/usr/bin/env bash
# Logic bench
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
out="${1:-${SIGNOFF_DIR:-$root/build/logic}}"
mkdir -p "$out"
src=("$root/rtl/jarlo_pkg.sv" "$root/rtl/jarlo_ctrl.sv")
for tool in verilator yosys iverilog vvp; do command -v "$tool" >/dev/null || { echo "logic: $tool is not on PATH"; exit 2; }; done
# Require Icarus 13 or newer, because the reset test was run with it and an older copy is installed too.
for tool in iverilog vvp; do
  major=$("$tool" -V 2>&1 | sed -n 's/^Icarus Verilog.* version \([0-9][0-9]*\)\..*/\1/p' | head -1) || true
  [ -n "$major" ] && [ "$major" -ge 13 ] \
    || { echo "logic: $tool on PATH ($(command -v "$tool")) is not Icarus Verilog 13 or newer"; exit 2; }
done
fail=0

# Lint
if verilator --lint-only -Wall --top-module jarlo_ctrl "${src[@]}" > "$out/lint.log" 2>&1; then
  echo "  pass lint: verilator --lint-only -Wall is clean"
else
  cat "$out/lint.log"; echo "  FAIL lint: verilator --lint-only -Wall"; fail=$((fail + 1))
fi

# Synthesize and look for latches
if yosys -q -l "$out/yosys.log" -p "read_slang ${src[*]} --top jarlo_ctrl; synth -top jarlo_ctrl; \
     select -assert-none t:\$dlatch t:\$adlatch t:\$_DLATCH_* t:\$_DLATCHSR_*; stat" > /dev/null 2>&1; then
  cells=$(awk '/cells$/ {n=$1} END {print n}' "$out/yosys.log")
  echo "  pass synth: yosys read_slang and synth, no latch ($cells cells)"
else
  tail -20 "$out/yosys.log" 2>/dev/null || true; echo "  FAIL synth: yosys read_slang, synth, no latch"; fail=$((fail + 1))
fi

# Read the filter values from the filter's own schematic
lpf_defs=()
for part in R2 C2 C1 R3 C3; do
  value=$(sed -n 's/.*{name='"$part"' value=\\{\([0-9.]*[a-zA-Z]*\)\*[rc]scale\\}.*/\1/p' "$root/xschem/jarlo_lpf.sch")
  number=$(awk -v v="$value" 'BEGIN { n = v + 0; s = substr(v, length(n "") + 1);
    m["k"] = 1e3; m["p"] = 1e-12; m["f"] = 1e-15; m["n"] = 1e-9; m["Meg"] = 1e6; m[""] = 1;
    if (v == "" || !(s in m)) exit 1; printf "%.6g", n * m[s] }') \
    || { echo "logic: no value of $part in xschem/jarlo_lpf.sch ('$value')"; exit 2; }
  lpf_defs+=("-DJARLO_LPF_$part=$number")
done

# Build and run the Verilator bench
obj="$out/obj_logic"
rm -rf "$obj"
# -O1 and no machine-specific flags. Flops start at random values from a fixed seed.
verilator --cc --exe --build -j 2 -Wall -Wno-fatal --Mdir "$obj" --top-module jarlo_ctrl \
  --x-assign unique --x-initial unique -CFLAGS "-O1 -std=c++17 ${lpf_defs[*]}" \
  "${src[@]}" "$root/tb/logic_tb.cpp" -o logic_tb > "$out/build.log" 2>&1 \
  || { tail -40 "$out/build.log"; echo "logic: the Verilator build failed"; exit 1; }
"$obj/logic_tb" +verilator+seed+1 | tee "$out/tb.log"
tbf=$(sed -n 's/^tb_failures = \([0-9][0-9]*\)$/\1/p' "$out/tb.log")
[ -n "$tbf" ] || { echo "logic: the bench ended without its tally"; exit 1; }

# Run the reset test in Icarus
# The RTL has no delays, so its missing timescale is harmless and its warning is turned off.
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_tb.vvp" "${src[@]}" "$root/tb/reset_tb.sv" \
  > "$out/reset_build.log" 2>&1 || { cat "$out/reset_build.log"; echo "logic: the Icarus build failed"; exit 1; }
[ ! -s "$out/reset_build.log" ] || { cat "$out/reset_build.log"; echo "  FAIL reset: iverilog warned"; fail=$((fail + 1)); }
vvp -n "$out/reset_tb.vvp" | tee "$out/reset.log"
rsf=$(sed -n 's/^reset_failures = \([0-9][0-9]*\)$/\1/p' "$out/reset.log")
[ -n "$rsf" ] || { echo "logic: the reset test ended without its tally"; exit 1; }

echo "failures = $((fail + tbf + rsf))"
