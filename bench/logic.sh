#!/usr/bin/env bash
# Controller testbench in Icarus: prints failures and unknown_outputs.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -I "$root/rtl" -I "$root/bench/logic" -o "$work/tb.vvp" \
  "$root/bench/logic/tb_thermo_ctrl.sv" "$root/rtl/thermo_ctrl.sv"
vvp -n "$work/tb.vvp" +decisions="$root/tests/cases/controller/decisions.txt" > "$work/tb.log"
cat "$work/tb.log"

# a bench that stopped early printed no summary
grep -q '^failures = [0-9]*$' "$work/tb.log"
grep -q '^unknown_outputs = [0-9]*$' "$work/tb.log"
