#!/usr/bin/env bash
# usage: flow/run.sh [WORK_HOME [targets]]
set -euo pipefail
flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:-$flow/../build/flow}")
shift $(( $# > 0 ? 1 : 0 ))
[ $# -gt 0 ] || set -- finish drc

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] || {
  echo "run.sh: no stock flow with the sky130hd platform at $FLOW_HOME" >&2
  exit 1
}

# make runs in the work folder because the final report writes into the current directory
mkdir -p "$work"
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
