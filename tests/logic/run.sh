#!/bin/sh
# The logic's benches: the self-checking bench around the ideal stand-in (failures) and the
# reset test (x_outputs). The self-checking bench runs at the converter's 12 bits and once
# more at 10 bits with 300 conversions in its long runs (failures_10b), so the selector's
# cycles, widths and weights are seen to follow NBITS; `failures` is the sum of both.
# Builds all with Icarus into build/, runs them, prints their figures as `name = number`.
# Exits non-zero when a bench does not build, crashes or ends without its figure line: a
# check that can't run is no pass.
set -u
cd "$(dirname "$0")/../.." || exit 2
mkdir -p build
RTL="rtl/selector.sv rtl/adc_ctrl.sv"
status=0
build() {  # build OUT TB [iverilog options]
    out=$1; tb=$2; shift 2
    if ! iverilog -g2012 "$@" -o build/$out.vvp tests/logic/$tb.sv $RTL; then
        echo "$out: does not build" >&2
        exit 1
    fi
}
build logic_tb logic_tb
build logic_tb_10b logic_tb -Plogic_tb.NBITS=10 -Plogic_tb.NLONG=300
build reset_tb reset_tb

# run_tb OUT: runs build/OUT.vvp, shows its failures, sets $fails (empty if none printed)
run_tb() {
    fails=""
    out=$(vvp -n build/$1.vvp) || { echo "$1: vvp failed" >&2; status=1; }
    printf '%s\n' "$out" | grep -E '^(FAIL|loop states|selection)' | sed "s/^/$1: /" | head -40
    line=$(printf '%s\n' "$out" | grep -E '^failures = [0-9]+$' | tail -1)
    [ -n "$line" ] || { echo "$1: no failures line" >&2; status=1; return; }
    fails=${line#failures = }
}
run_tb logic_tb
f12=$fails
run_tb logic_tb_10b
f10=$fails
[ -n "$f10" ] && echo "failures_10b = $f10"
[ -n "$f12" ] && [ -n "$f10" ] && echo "failures = $((f12 + f10))"
out=$(vvp -n build/reset_tb.vvp) || { echo "reset_tb: vvp failed" >&2; status=1; }
printf '%s\n' "$out" | grep -E '^unknown output' | head -10
line=$(printf '%s\n' "$out" | grep -E '^x_outputs = [0-9]+$' | tail -1)
[ -n "$line" ] || { echo "reset_tb: no x_outputs line" >&2; status=1; }
echo "$line"
exit $status
