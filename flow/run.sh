#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# Yosys keeps a history and the image writer a runtime folder under HOME.
mkdir -p "$work/home"
export HOME="$work/home" XDG_RUNTIME_DIR="$work/home"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "${@:-finish}"
echo "flow_seconds = $(( $(date +%s) - start ))"
