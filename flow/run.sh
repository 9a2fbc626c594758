#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
libraries=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export RESULTS_DIR=$work/results/sky130hd/furca_logic/base
export REPORTS_DIR=$work/reports/sky130hd/furca_logic/base

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log" >&2
    exit 1
}

# The flow repairs all its corners in one session, while the slack is taken with one corner loaded at a time.
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    export CORNER=${corner%%:*}
    export CORNER_LIBERTY=$libraries/sky130_fd_sc_hd__${corner#*:}.lib
    openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "$work/timing_$CORNER.log" 2>&1 || {
        tail -30 "$work/timing_$CORNER.log" >&2
        exit 1
    }
done
