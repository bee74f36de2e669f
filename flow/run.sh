#!/bin/sh
# Sequencer place and route

set -e
if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)

# Run the stock flow, then the kit's layout rules, all in the work folder
# The flow's make lvs fails as installed, so it is not run.
echo "stock flow in $work"
make -C "$FLOW_HOME" NUM_CORES=1 DESIGN_CONFIG="$root/flow/config.mk" ALPMIX_ROOT="$root" WORK_HOME="$work" finish
echo "layout rules"
make -C "$FLOW_HOME" NUM_CORES=1 DESIGN_CONFIG="$root/flow/config.mk" ALPMIX_ROOT="$root" WORK_HOME="$work" drc
