#!/bin/bash
# Channel controller logic bench

set -euo pipefail

run_dir=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$run_dir"

# Compile both benches, with a bench file ahead of the RTL to give it a timescale
echo "logic: compiling the self-checking bench and the reset test"
iverilog -g2012 -o "$run_dir/channel_ctrl_tb.vvp" \
  benches/logic/channel_model.sv benches/logic/channel_ctrl_tb.sv rtl/channel_ctrl.sv
iverilog -g2012 -o "$run_dir/channel_ctrl_reset_tb.vvp" \
  benches/logic/channel_ctrl_reset_tb.sv rtl/channel_ctrl.sv

# Run both, and fail if either stops without its figure
echo "logic: running the self-checking bench"
vvp -n "$run_dir/channel_ctrl_tb.vvp" > "$run_dir/channel_ctrl_tb.log"
cat "$run_dir/channel_ctrl_tb.log"
grep -Eq '^failures = [0-9]+$' "$run_dir/channel_ctrl_tb.log" \
  || { echo "logic: the self-checking bench printed no failures figure" >&2; exit 1; }

echo "logic: running the reset test"
vvp -n "$run_dir/channel_ctrl_reset_tb.vvp" > "$run_dir/channel_ctrl_reset_tb.log"
cat "$run_dir/channel_ctrl_reset_tb.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$run_dir/channel_ctrl_reset_tb.log" \
  || { echo "logic: the reset test printed no unknown_outputs figure" >&2; exit 1; }
