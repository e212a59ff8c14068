#!/bin/bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/trim_search/base

rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  echo "error: the flow failed, see $work/flow.log" >&2
  exit 1
fi
if [ ! -f "$results/6_final.odb" ]; then
  echo "error: the flow wrote no 6_final.odb" >&2
  exit 1
fi

python3 -m measure.flow "$work"
