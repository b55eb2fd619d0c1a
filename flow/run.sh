#!/usr/bin/env bash
# SAR logic through the OpenROAD flow
set -euo pipefail

root=$(pwd)
if [[ ! -f "$root/rtl/burdenlog_sar.sv" || ! -f "$root/flow/config.mk" ]]; then
    echo "run.sh must start in the project's root" >&2
    exit 1
fi
work=${SIGNOFF_DIR:-$root/build/flow}
orfs=$work/orfs
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"

# Start from an empty flow folder
rm -rf "$orfs"
mkdir -p "$orfs"
flow=(make --no-print-directory -C "$orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$orfs" NUM_CORES="$cores")

# Run each stage, keeping its log
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${flow[@]}" "$stage" > "$orfs/make_$stage.log" 2>&1; then
        tail -40 "$orfs/make_$stage.log" >&2
        echo "flow: $stage failed, log in $orfs/make_$stage.log" >&2
        exit 1
    fi
done

# Ask the flow for its folders and corner libraries
setting() {
    "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
test -n "$results" && test -n "$logs"

# Time each corner alone on the final layout
corners=()
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    liberty=$(setting "$name")
    test -n "$liberty"
    echo "timing: $corner corner, $(basename "$liberty")"
    TIMING_LIBERTY=$liberty TIMING_RESULTS=$results TIMING_SDC=$root/flow/burdenlog_sar.sdc \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -20 "$work/timing_$corner.log" >&2
        echo "timing: $corner corner failed, log in $work/timing_$corner.log" >&2
        exit 1
    }
    corners+=(--corner "$corner=$work/timing_$corner.log")
done

# Read the figures
echo "figures: route from $logs/5_2_route.json"
python3 -m tools.flow_figures --route "$logs/5_2_route.json" "${corners[@]}"
