#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"

# the SDC counts port budgets from the clock tree with signoff's own helper
signoff_home=$(dirname "$(dirname "$(readlink -f "$(command -v signoff)")")")
export CLOCK_ARRIVAL_TCL=$signoff_home/sdc.tcl
[ -f "$CLOCK_ARRIVAL_TCL" ] || { echo "missing $CLOCK_ARRIVAL_TCL" >&2; exit 1; }

# a fresh run each time, as the stock makefile doesn't see a changed setting
rm -rf "$work"/{logs,objects,reports,results}
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" finish
