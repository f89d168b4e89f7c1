#!/bin/bash
# Channel controller through the stock OpenROAD flow

set -euo pipefail

root=$(pwd)
run_dir=$(realpath -m "${SIGNOFF_DIR:-build/flow/work}")
python=${PYTHON:-/usr/bin/python3}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Run the flow to the final report in the run folder
mkdir -p "$run_dir"
echo "flow: ORFS, platform ihp-sg13g2, in $run_dir"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
     WORK_HOME="$run_dir" NUM_CORES="${FLOW_CORES:-2}" finish > "$run_dir/flow.log" 2>&1; then
  tail -n 40 "$run_dir/flow.log"
  echo "flow: ORFS stopped, log in $run_dir/flow.log" >&2
  exit 1
fi
echo "flow: done, reading its reports"

# Print the slacks and the routing violations from the flow's own reports
"$python" flow/reports.py "$run_dir"
