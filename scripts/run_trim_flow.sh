#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_trim_flow.sh : trim search from RTL to GDS, with its figures
# ------------------------------------------------------------------------------

set -euo pipefail

cd "$(dirname "$0")/.."

ROOT=$(pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON=${PYTHON:-python3}
OPENROAD=${OPENROAD:-openroad}

DESIGN=trim_search
VARIANT=base
FLOW_DIR=$ROOT/flow/$DESIGN
WORK=$ROOT/build/flow
RESULTS=$WORK/results/sky130hd/$DESIGN/$VARIANT
REPORTS=$WORK/reports/sky130hd/$DESIGN/$VARIANT
LOGS=$WORK/logs/sky130hd/$DESIGN/$VARIANT
TIMING=$WORK/timing
LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

declare -A CORNER_LIBERTY=(
    [slow]=$LIBERTY/sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=$LIBERTY/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

fail() {
    echo "error: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools and inputs
# ------------------------------------------------------------------------------

for tool in make "$OPENROAD" yosys klayout "$PYTHON"; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

for file in "$FLOW_HOME/Makefile" "$FLOW_DIR/config.mk" "$FLOW_DIR/$DESIGN.sdc" \
        "$FLOW_DIR/final_timing.tcl" "$ROOT/rtl/$DESIGN.sv" \
        "${CORNER_LIBERTY[slow]}" "${CORNER_LIBERTY[fast]}"; do
    [ -r "$file" ] || fail "cannot read $file"
done

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Every run starts from the RTL, so stale stages can't stand in for new ones.
rm -rf "$WORK"/{logs,objects,reports,results}/sky130hd/$DESIGN/$VARIANT "$TIMING"
mkdir -p "$WORK" "$TIMING"

echo "flow: synthesis to final report, log in build/flow/flow.log" >&2
start=$(date +%s)

# make runs from build/flow, so anything a tool drops in its folder lands there.
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$FLOW_DIR/config.mk" \
        WORK_HOME="$WORK" \
        FLOW_VARIANT=$VARIANT \
        TRIM_SLOW_LIB="${CORNER_LIBERTY[slow]}" \
        TRIM_FAST_LIB="${CORNER_LIBERTY[fast]}" \
        NUM_CORES=2 \
        finish) > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    fail "the flow stopped, see build/flow/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$RESULTS/$file" ] || fail "the flow left no $file"
done

echo "flow: done in $(( $(date +%s) - start )) s" >&2

# ------------------------------------------------------------------------------
# Sign-off timing, one corner at a time
# ------------------------------------------------------------------------------

for corner in slow fast; do
    if ! TRIM_RESULTS=$RESULTS \
            TRIM_SDC=$FLOW_DIR/$DESIGN.sdc \
            TRIM_CORNER=$corner \
            TRIM_LIBERTY=${CORNER_LIBERTY[$corner]} \
            TRIM_REPORT=$TIMING/$corner.rpt \
            "$OPENROAD" -no_init -threads 1 -exit "$FLOW_DIR/final_timing.tcl" \
            > "$TIMING/$corner.log" 2>&1; then
        tail -n 20 "$TIMING/$corner.log" >&2
        fail "timing at $corner failed, see build/flow/timing/$corner.log"
    fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

"$PYTHON" scripts/flow_figures.py \
    "$REPORTS/5_route_drc.rpt" \
    "$LOGS/5_2_route.json" \
    slow="$TIMING/slow.log" \
    fast="$TIMING/fast.log" \
    || fail "no figures from the flow's reports"
