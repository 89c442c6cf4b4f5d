#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the SKY130 PDK}"

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
cores=$(nproc)
export NUM_CORES=$(( cores < 2 ? cores : 2 ))

# FLOW
# Start from an empty folder every time because the flow's make rules do not
# track the RTL include, the SDC or the hooks.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
design=sky130hd/thermo_ctrl/base
python3 "$root/flow/figures.py" "$work/reports/$design" "$work/logs/$design"
