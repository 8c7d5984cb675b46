#!/bin/sh
# flow/run.sh: the logic (adc_ctrl with its selector, 12 bits) through the kit's stock
# OpenROAD flow ($FLOW_HOME/Makefile) on sky130hd, then its figures.
#   1. make finish: synthesis to the routed, extracted block (flow/config.mk,
#      flow/constraint.sdc), repaired at the slow and fast Liberty corners
#   2. make drc:    KLayout's DRC of the final GDS
#   3. make run:    flow/sta.tcl times the routed block at both corners with its parasitics
#   4. flow/figures.py reads the reports and prints `name = number` lines
# The flow works in build/flow (emptied first) and writes nothing else in the project.
# FLOW_CORES (default 2) sets the threads the flow's tools take. Exits non-zero when a
# step fails or a report can't be read.
set -u
cd "$(dirname "$0")/.." || exit 2
ROOT=$(pwd)
WORK=$ROOT/build/flow

fail() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS flow at FLOW_HOME='${FLOW_HOME:-}'"
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130A kit under PDK_ROOT='${PDK_ROOT:-}'"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is missing on this machine"
done

rm -rf "$WORK"
mkdir -p "$WORK" || fail "can't make $WORK"
cd "$WORK" || exit 2
set -- -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" ADC_ROOT="$ROOT" \
    WORK_HOME="$WORK" NUM_CORES="${FLOW_CORES:-2}"

start=$(date +%s)
step() {  # step LOG TARGET...: one make run, its output in build/flow/LOG
    log=$1; shift
    if ! make "$@" > "$WORK/$log" 2>&1; then
        tail -20 "$WORK/$log" >&2
        fail "make $* failed (build/flow/$log)"
    fi
}
step flow.log "$@" finish
step drc.log "$@" drc
step sta.log "$@" run RUN_SCRIPT="$ROOT/flow/sta.tcl" RUN_LOG_NAME_STEM=7_sta
grep -q '^sta.tcl: reports written' "$WORK/sta.log" || { tail -20 "$WORK/sta.log" >&2; fail "flow/sta.tcl did not finish (build/flow/sta.log)"; }
end=$(date +%s)
echo "flow_minutes = $(awk -v s="$((end - start))" 'BEGIN { printf "%.1f", s / 60 }')"

python3 "$ROOT/flow/figures.py" "$WORK"
