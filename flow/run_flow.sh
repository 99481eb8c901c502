#!/bin/bash
# ctrl flow and timing read-back
set -u -o pipefail
root=$(pwd)
work=$root/build/flow
out=$work/results/sky130hd/ctrl/base
rm -rf "$work"
mkdir -p "$work" || exit 1

# run the stock flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        > "$work/flow.log" 2>&1; then
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    tail -n 20 "$work/flow.log" >&2
    exit 1
fi

for file in 6_final.odb 6_final.spef; do
    [ -s "$out/$file" ] || { echo "run_flow: no $out/$file" >&2; exit 1; }
done

# read back the corners' Liberty from flow/config.mk
lib_files() {
    make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "print-$1_LIB_FILES" | sed -n "s/^$1_LIB_FILES: //p"
}
for side in SLOW FAST; do
    [ -n "$(lib_files $side)" ] || { echo "run_flow: no $side Liberty from flow/config.mk" >&2; exit 1; }
done

# time the routed database with its extracted parasitics
SAR_ODB=$out/6_final.odb SAR_SPEF=$out/6_final.spef SAR_SDC=$root/flow/constraint.sdc \
SLOW_LIB_FILES=$(lib_files SLOW) FAST_LIB_FILES=$(lib_files FAST) \
    openroad -exit -no_init "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 || {
    echo "run_flow: timing read-back failed, see $work/slack.log" >&2; exit 1; }

# print the figures
python3 "$root/flow/flow_figures.py" "$work/slack.log" \
    "$work/logs/sky130hd/ctrl/base/5_2_route.json" || exit 1
