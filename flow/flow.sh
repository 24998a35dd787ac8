#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh    decoder through ORFS and its line delays
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}
work=$root/build/flow
base=$work/results/ihp-sg13g2/decoder/base
reports=$work/reports/ihp-sg13g2/decoder/base
lib=$flow_home/platforms/ihp-sg13g2/lib

declare -A liberty=(
    [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [typ]=$lib/sg13g2_stdcell_typ_1p20V_25C.lib
    [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)

# Clean work folder
# The flow starts from scratch every time, because ORFS does not track its
# configuration as a dependency. Tools run from inside the work folder with
# it as HOME, so their stray files (KLayout's settings) stay there too.
rm -rf "$work"
mkdir -p "$work/home" "$work/timing"

# Stock flow
echo "flow: ORFS log in $work/flow.log" >&2
if ! (cd "$work" && HOME=$work/home make -f "$flow_home/Makefile" \
        FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$(nproc)" \
        finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed" >&2
    exit 1
fi

for file in "$base/6_final.odb" "$base/6_final.spef" "$base/6_final.v" \
            "$base/6_final.gds" "$reports/5_route_drc.rpt"; do
    if [[ ! -f $file ]]; then
        echo "flow: missing $file" >&2
        exit 1
    fi
done

# Line delays, one library at a time
for corner in slow typ fast; do
    TIMING_STEP=corner \
    TIMING_CORNER=$corner \
    TIMING_LIBERTY=${liberty[$corner]} \
    TIMING_RESULTS=$base \
    TIMING_REPORTS=$reports \
    TIMING_SDC=$root/flow/decoder.sdc \
    TIMING_REPORT=$work/timing/$corner.rpt \
        openroad -no_init -no_splash -exit "$root/flow/flow_timing.tcl" \
        > "$work/timing/$corner.log" 2>&1 \
        || { cat "$work/timing/$corner.log" >&2; exit 1; }
done

TIMING_STEP=include \
TIMING_DIR=$work/timing \
TIMING_INCLUDE=$work/decoder_delays.inc \
    openroad -no_init -no_splash -exit "$root/flow/flow_timing.tcl"

echo "flow: $work/decoder_delays.inc" >&2
