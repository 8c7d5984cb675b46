#!/bin/sh
# The logic's benches: the self-checking bench around the ideal stand-in (failures) and the
# reset test (x_outputs). Builds both with Icarus into build/, runs them, prints their
# figures as `name = number`. Exits non-zero when a bench does not build, crashes or ends
# without its figure line: a check that can't run is no pass.
set -u
cd "$(dirname "$0")/../.." || exit 2
mkdir -p build
RTL="rtl/selector.sv rtl/adc_ctrl.sv"
status=0
for tb in logic_tb reset_tb; do
    if ! iverilog -g2012 -o build/$tb.vvp tests/logic/$tb.sv $RTL; then
        echo "$tb: does not build" >&2
        exit 1
    fi
done
out=$(vvp -n build/logic_tb.vvp) || { echo "logic_tb: vvp failed" >&2; status=1; }
printf '%s\n' "$out" | grep -E '^(FAIL|loop states|selection)' | head -40
line=$(printf '%s\n' "$out" | grep -E '^failures = [0-9]+$' | tail -1)
[ -n "$line" ] || { echo "logic_tb: no failures line" >&2; status=1; }
echo "$line"
out=$(vvp -n build/reset_tb.vvp) || { echo "reset_tb: vvp failed" >&2; status=1; }
printf '%s\n' "$out" | grep -E '^unknown output' | head -10
line=$(printf '%s\n' "$out" | grep -E '^x_outputs = [0-9]+$' | tail -1)
[ -n "$line" ] || { echo "reset_tb: no x_outputs line" >&2; status=1; }
echo "$line"
exit $status
