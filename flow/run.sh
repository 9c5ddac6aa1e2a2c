#!/bin/sh
# Runs ds_controller through the stock ORFS flow into the folder given (a run folder of its own)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh FOLDER" >&2
    exit 2
fi
work=$(realpath -m "$1")
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*) echo "flow/run.sh: $work is inside FLOW_HOME" >&2; exit 2 ;;
esac
mkdir -p "$work"

# A folder used before is cleared, so that make redoes every step.
cd "$work"
rm -rf logs objects reports results

# The flow's tools may write beside themselves, so they start in the run folder. CI has no HOME.
export HOME="${HOME:-$work}"

# The flow's KLayout DRC of the final GDS runs after it.
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=dryspan NUM_CORES="${FLOW_THREADS:-2}" finish drc
