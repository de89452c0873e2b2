#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ctrl_flow.sh   stock ORFS flow of ctrl with routed timing
# ----------------------------------------------------------------------------

set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build}/flow
CORES=2                     # the machine is shared

fail() {
    echo "ctrl_flow: error: $*" >&2
    exit 1
}

need() {
    [ -s "$1" ] || fail "missing or empty $1"
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v openroad > /dev/null || fail "openroad is not on PATH"
command -v yosys > /dev/null || fail "yosys is not on PATH"

RESULTS=$WORK/results/sky130hd/ctrl/base
REPORTS=$WORK/reports/sky130hd/ctrl/base
LOGS=$WORK/logs/sky130hd/ctrl/base

export CTRL_ROOT=$ROOT TMPDIR=/tmp

orfs() {
    make -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="$CORES" "$@"
}

# ---- flow to the final layout ------------------------------------------------
rm -rf "$WORK"
mkdir -p "$WORK"
if ! orfs > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    fail "the flow failed, see $WORK/flow.log"
fi
for file in 6_final.odb 6_final.gds 6_final.spef 1_2_yosys.v; do
    need "$RESULTS/$file"
done

# ---- routing DRC and antennas -------------------------------------------------
# Both checkers leave an empty report when the layout is clean. The router opens
# each marker with its rule name, and the antenna checker a block for each net.
DRC=$REPORTS/5_route_drc.rpt
[ -f "$DRC" ] || fail "missing $DRC"
drc=$(grep -c '^[[:space:]]*violation type' "$DRC" || true)
if [ "$drc" -eq 0 ] && [ -s "$DRC" ]; then
    fail "no violation markers read from the non-empty $DRC"
fi

ANTENNA=$REPORTS/drt_antennas.log
[ -f "$ANTENNA" ] || fail "missing $ANTENNA"
antenna=$(awk '/^Number of nets violated:/ { total = $NF; found = 1 }
               /^Net - / { nets++ }
               END { print found ? total : nets + 0 }' "$ANTENNA")
if [ "$antenna" -eq 0 ] && grep -q '[^[:space:]]' "$ANTENNA"; then
    fail "no net violations read from the non-empty $ANTENNA"
fi

echo "routing DRC violations $drc from $DRC"
echo "antenna net violations $antenna from $ANTENNA"
echo "violations = $((drc + antenna))"

# ---- routed timing, one corner at a time ----------------------------------------
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    lib=$(orfs -s "print-$name" | sed -n "s/^$name: //p")
    [ -n "$lib" ] || fail "the flow configuration gives no $name"
    for file in $lib; do
        need "$file"
    done
    report=$REPORTS/timing_$corner.rpt
    rm -f "$report"
    CTRL_ODB=$RESULTS/6_final.odb CTRL_SPEF=$RESULTS/6_final.spef \
    CTRL_SDC=$ROOT/flow/constraint.sdc CTRL_LIB=$lib CTRL_REPORT=$report \
        openroad -no_init -no_splash -exit -threads 1 "$ROOT/flow/timing.tcl" \
        > "$LOGS/timing_$corner.log" 2>&1 || fail "timing at $corner failed, see $LOGS/timing_$corner.log"
    need "$report"

    # Slack counts only when every driver has its extracted parasitics
    for kind in unannotated "partially unannotated"; do
        grep -q "^Found 0 $kind drivers" "$report" || fail "drivers without parasitics in $report"
    done

    setup=$(awk '/^worst slack max/ { print $4 }' "$report")
    hold=$(awk '/^worst slack min/ { print $4 }' "$report")
    [[ $setup =~ ^-?[0-9.]+$ ]] || fail "no setup slack in $report"
    [[ $hold =~ ^-?[0-9.]+$ ]] || fail "no hold slack in $report"
    worst=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')

    echo "$corner setup slack $setup ns and hold slack $hold ns from $report"
    echo "slack_${corner}_ns = $worst"
done
