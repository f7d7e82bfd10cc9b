#!/usr/bin/env bash
# Stock OpenROAD flow for the CITRAL logic
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
threads=${FLOW_THREADS:-4}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

# Start from an empty run folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Drop the flags of any make that called this script
# Inherited -j and -k flags run the stock flow's stages side by side and out of order.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run every stage through to the final reports
echo "flow: citral_logic on sky130hd in $work with $threads threads"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base NUM_CORES="$threads" synth floorplan place cts route finish
echo "flow: finished"
