#!/usr/bin/env bash
# Trim search through the stock OpenROAD flow for sky130hd, then each corner's slack on its own
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/search_flow
rm -rf "$work"
mkdir -p "$work"

# place and route
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SEARCH_ROOT="$root" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "search_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi
results=$work/results/sky130hd/search/base

violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$work/logs/sky130hd/search/base/5_2_route.json")
echo "route_violations = $violations"

# one corner loaded at a time, with the libraries that the flow repaired against
for corner in slow fast; do
  name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(make -s --no-print-directory -f flow/config.mk --eval 'print-%: ; @echo $($*)' "print-$name")
  RESULTS=$results CORNER_LIB=$lib SEARCH_ROOT=$root openroad -no_init -exit flow/sta.tcl \
    > "$work/sta_$corner.log" 2>&1
  setup=$(sed -n 's/^setup_slack_ns = //p' "$work/sta_$corner.log")
  hold=$(sed -n 's/^hold_slack_ns = //p' "$work/sta_$corner.log")
  if [ -z "$setup" ] || [ -z "$hold" ]; then
    tail -20 "$work/sta_$corner.log" >&2
    echo "search_flow: no slack at the $corner corner" >&2
    exit 1
  fi
  echo "setup_slack_${corner}_ns = $setup"
  echo "hold_slack_${corner}_ns = $hold"
done
