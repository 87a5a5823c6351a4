#!/bin/sh
# flow/run.sh RUN_DIR -- pga_ctrl through the kit's stock OpenROAD flow, netlist to GDS.
#
# The flow routes build/logic/pga_ctrl_mapped.v, the netlist that the analog
# benches simulate (flow/config.mk); make brings it up to date first (mk/logic.mk).
# Every output of the flow (results, logs, reports, objects) goes under RUN_DIR,
# which must lie outside $FLOW_HOME. NUM_CORES defaults to 2.
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh RUN_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set (the stock flow's folder)}"

src=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$src")
mkdir -p "$1"
run=$(cd "$1" && pwd)
case "$run/" in
    "$FLOW_HOME"/*) echo "flow/run.sh: $run is under \$FLOW_HOME" >&2; exit 2 ;;
    "$root"/build/*) ;;
    "$root"/*) echo "flow/run.sh: $run is in the source tree" >&2; exit 2 ;;
esac

make -C "$root" --no-print-directory build/logic/pga_ctrl_mapped.v

cd "$run"
# TMPDIR short: Yosys's abc hangs under a long one (known traps, flow and logic tools).
exec env TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$src/config.mk" \
    WORK_HOME="$run" FLOW_VARIANT=base \
    NUM_CORES="${NUM_CORES:-2}" \
    finish
