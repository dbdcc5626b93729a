#!/usr/bin/env bash
# lomrail_seq benches in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# Stop unless the log holds its figure exactly once
require_figure() {
  local name="$1" log="$2" count
  count=$(grep -cE "^$name = [0-9]+$" "$log" || true)
  if [[ "$count" != 1 ]]; then
    echo "logic: $log has $count '$name = N' lines, one expected"
    exit 1
  fi
}

# Compile the sequencer bench with the model, and the reset test alone
echo "logic: compiling the sequencer bench and the reset test"
iverilog -g2012 -o "$out/lomrail_seq_tb.vvp" rtl/lomrail_seq.sv model/lomrail_model.sv tb/lomrail_seq_tb.sv
iverilog -g2012 -o "$out/lomrail_seq_reset_tb.vvp" rtl/lomrail_seq.sv tb/lomrail_seq_reset_tb.sv

# Run the sequencer bench from the project root, where the model finds its parameters
echo "logic: running the sequencer bench"
vvp -n "$out/lomrail_seq_tb.vvp" "$@" | tee "$out/lomrail_seq_tb.log"
require_figure failures "$out/lomrail_seq_tb.log"

echo "logic: running the reset test"
vvp -n "$out/lomrail_seq_reset_tb.vvp" | tee "$out/lomrail_seq_reset_tb.log"
require_figure reset_unknown_outputs "$out/lomrail_seq_reset_tb.log"
