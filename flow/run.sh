#!/bin/bash
# Stock flow of gc_ctrl
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_DIR" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Start afresh, since the stock flow skips any stage whose results exist
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run from synthesis to the routed, extracted design on one thread
echo "flow: gc_ctrl into $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
  NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
}

# Link the routed results at the top of the work folder
results=$work/results/sky130hd/gc_ctrl/base
for suffix in v spef odb sdc; do
  test -s "$results/6_final.$suffix" || { echo "flow: no 6_final.$suffix" >&2; exit 1; }
  ln -sf "$results/6_final.$suffix" "$work/gc_ctrl.$suffix"
done
echo "flow: routed gc_ctrl in $work"
