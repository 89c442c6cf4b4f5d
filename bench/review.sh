#!/usr/bin/env bash
# Nominal runs of the design review's findings at every corner: the integrator's charge per cycle
# (R1), the phase timing (R11), the comparator threshold that the model takes, its decision time and
# supply current, and the comparator kickback (R13). The integrator and comparator rows run mismatch
# samples, which are left out here.
set -uo pipefail
status=0
for bench in integrator phasegen comparator comparator_timing kickback; do
  for corner in tt ss_cold ff_hot; do
    output=$(signoff sim signoff/thermo.toml "$bench" --corner "$corner" --samples 0 2>&1)
    line=$(grep -E "^$bench $corner: [A-Za-z_0-9]+=" <<< "$output")
    if [ -z "$line" ]; then
      echo "$bench at $corner gave no figures:"
      echo "$output" | tail -5
      status=1
    else
      echo "$line"
    fi
  done
done
exit $status
