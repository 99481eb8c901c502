#!/bin/bash
# Builds and runs the sar_trim bench (tb/sar_tb.sv) in Icarus, from the project's root.
# Prints exactly two lines, "failures = N" and "unknowns = N", and exits non-zero if the build or
# the run fails or either line is missing; the bench's own log stays in build/logic/tb/.
set -u -o pipefail
out=build/logic/tb
mkdir -p "$out" || exit 1
rm -f "$out/sar_tb.vvp" "$out/sar_tb.log"
if ! iverilog -g2012 -Wall -o "$out/sar_tb.vvp" tb/sar_tb.sv rtl/sar_trim.sv > "$out/build.log" 2>&1; then
    echo "run_sar: iverilog failed, see $out/build.log" >&2
    exit 1
fi
if ! vvp -n "$out/sar_tb.vvp" > "$out/sar_tb.log" 2>&1; then
    echo "run_sar: vvp failed, see $out/sar_tb.log" >&2
    exit 1
fi
status=0
for name in failures unknowns; do
    line=$(grep -E "^$name = [0-9]+$" "$out/sar_tb.log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "run_sar: no '$name = N' line in $out/sar_tb.log" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
