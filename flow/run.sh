#!/usr/bin/env bash
# FLOW_WORK (default build/flow) is emptied first; arguments are further make targets
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# yosys-abc hangs when TERM is unset and TMPDIR is a long path, so scratch files go to /tmp
export TMPDIR=/tmp
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow at $FLOW_HOME" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow writes scratch files into its working folder, so it runs from here. It ends after
# the analog benches in CI, so it takes three quarters of the cores.
# signoff sets OMP_NUM_THREADS=1 for its runs, which nproc would take as the core count
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
threads=${FLOW_CORES:-$(( cores * 3 / 4 > 0 ? cores * 3 / 4 : 1 ))}
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$threads" \
  finish drc "$@"
