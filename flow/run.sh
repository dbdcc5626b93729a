#!/usr/bin/env bash
# lomrail_seq through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
root="$PWD"
work="$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs"
log="$work/figures.log"

# Start from an empty run folder, so that no old report is read
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow=(make --no-print-directory -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Run synthesis to the final report, printing each step as it starts
echo "flow: stock flow for lomrail_seq in $work"
start=$SECONDS
if ! "${flow[@]}" finish 2>&1 | tee "$work/flow.log" | sed -un 's/^Running \(.*\)/flow: \1/p'; then
  tail -40 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log"
  exit 1
fi
echo "flow: stock flow done in $(( SECONDS - start )) s"

# Time the routed design at both corners and count the router's violations
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=figures \
  LOMRAIL_SDC="$root/flow/lomrail_seq.sdc" > "$log" 2>&1 || {
  tail -20 "$log"
  echo "flow: the figure script failed"
  exit 1
}
grep "^flow: " "$log"

# Print each figure, which must appear exactly once
for name in router_violations setup_slack_ns hold_slack_ns; do
  lines=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$log" || true)
  if [[ $(grep -c . <<< "$lines") != 1 ]]; then
    echo "flow: no single '$name' line in $log"
    exit 1
  fi
  echo "$lines"
done
