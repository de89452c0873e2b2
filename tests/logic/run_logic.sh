#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_logic.sh   logic bench and reset test of ctrl
# ----------------------------------------------------------------------------

set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
CELLS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
NETLIST=build/ctrl/ctrl.json
OUT="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$OUT"
declare -A FIGURE

fail() {
    echo "run_logic: error: $*" >&2
    exit 1
}

for tool in iverilog vvp yosys; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
for file in rtl/ctrl.sv "$NETLIST" "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || fail "missing file $file"
done

# ---- gate-level view of the synthesised netlist ---------------------------------
# Taken from the same JSON that ctrl.spice is written from
yosys -q -p "read_json $NETLIST; write_verilog -noattr $OUT/ctrl_gates.v" \
    > "$OUT/yosys.log" 2>&1 || fail "yosys could not write the gate-level view, see $OUT/yosys.log"

RTL=(rtl/ctrl.sv)
GATES=(-DFUNCTIONAL "-DUNIT_DELAY=#1" "$OUT/ctrl_gates.v" "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v")

# ---- one simulation, its figure read from its log -----------------------------------
# simulate RUN BENCH FIGURE SOURCES...
simulate() {
    local run=$1 bench=$2 figure=$3
    shift 3
    local log="$OUT/$run.log"
    iverilog -g2012 -o "$OUT/$run.vvp" "tests/logic/$bench.sv" "$@" > "$log" 2>&1 \
        || fail "$run does not compile, see $log"

    # vvp exits non-zero on a failed check too, so its code is judged after the figures
    local status=0
    timeout 300 vvp -n "$OUT/$run.vvp" >> "$log" 2>&1 || status=$?

    local checks value
    checks=$(sed -n 's/^checks = \([0-9]\+\)$/\1/p' "$log")
    value=$(sed -n "s/^$figure = \([0-9]\+\)\$/\1/p" "$log")
    [ "$(wc -w <<< "$checks")" -eq 1 ] || fail "$run printed no single checks count, see $log"
    [ "$(wc -w <<< "$value")" -eq 1 ] || fail "$run printed no single $figure, see $log"
    [ "$checks" -gt 0 ] || fail "$run made no checks"
    if [ "$status" -ne 0 ] && [ "$value" -eq 0 ]; then
        fail "vvp exited with $status in $run, see $log"
    fi

    echo "${run}_checks = $checks"
    echo "${run}_$figure = $value"
    FIGURE[$run]=$value
}

simulate bench_rtl   ctrl_tb       failures "${RTL[@]}"
simulate bench_gates ctrl_tb       failures "${GATES[@]}"
simulate reset_rtl   ctrl_reset_tb unknowns "${RTL[@]}"
simulate reset_gates ctrl_reset_tb unknowns "${GATES[@]}"

# ---- figures of the rows ------------------------------------------------------------
echo "failures = $((FIGURE[bench_rtl] + FIGURE[bench_gates]))"
echo "unknowns = $((FIGURE[reset_rtl] + FIGURE[reset_gates]))"
