#!/usr/bin/env bash
# Runs of the design review's findings that no specification row calls: the integrator's charge
# per cycle (R1), the phase timing (R11) and the comparator threshold that the model takes.
set -uo pipefail
status=0
for bench in integrator phasegen comparator; do
  for corner in tt ss_cold ff_hot; do
    output=$(signoff sim signoff/thermo.toml "$bench" --corner "$corner" 2>&1)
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
