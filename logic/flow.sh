#!/usr/bin/env bash
# ppm_logic through the stock flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# start clean, since make does not see a changed config.mk
echo "flow: clearing $work" >&2
rm -rf "$work"
mkdir -p "$work"

# run synthesis to the final report on two cores
echo "flow: running the stock flow, log in $work/flow.log" >&2
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/logic/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish >"$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed" >&2
    exit 1
  }
echo "flow: done" >&2
