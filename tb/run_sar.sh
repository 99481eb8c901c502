#!/bin/bash
# ctrl bench in Icarus
set -u -o pipefail
out=build/logic/tb
mkdir -p "$out" || exit 1
rm -f "$out/sar_tb.vvp" "$out/sar_tb.log"
# build and run the bench
if ! iverilog -g2012 -Wall -o "$out/sar_tb.vvp" tb/sar_tb.sv rtl/ctrl.sv rtl/sar_trim.sv > "$out/build.log" 2>&1; then
    echo "run_sar: iverilog failed, see $out/build.log" >&2
    exit 1
fi
if ! vvp -n "$out/sar_tb.vvp" > "$out/sar_tb.log" 2>&1; then
    echo "run_sar: vvp failed, see $out/sar_tb.log" >&2
    exit 1
fi
# print the two counts, failing on a missing one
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
