#!/usr/bin/env bash
# FLOW_WORK (default build/flow) is emptied first; arguments are further make targets
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the flow writes scratch files into its working folder, so it runs from here
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish drc "$@"
