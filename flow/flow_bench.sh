#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow_bench.sh    slack and routing figures of the routed decoder
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}
work=${SIGNOFF_DIR:-$root/build/flow_bench}
base=$root/build/flow/results/ihp-sg13g2/decoder/base
reports=$root/build/flow/reports/ihp-sg13g2/decoder/base
lib=$flow_home/platforms/ihp-sg13g2/lib

declare -A liberty=(
    [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)

mkdir -p "$work"
rm -f "$work/slow.rpt" "$work/fast.rpt"

# One corner per session
for corner in slow fast; do
    TIMING_STEP=corner \
    TIMING_CORNER=$corner \
    TIMING_LIBERTY=${liberty[$corner]} \
    TIMING_RESULTS=$base \
    TIMING_REPORTS=$reports \
    TIMING_SDC=$root/flow/decoder.sdc \
    TIMING_REPORT=$work/$corner.rpt \
        openroad -no_init -no_splash -exit "$root/flow/flow_timing.tcl" \
        > "$work/$corner.log" 2>&1 \
        || { cat "$work/$corner.log" >&2; echo "flow_bench: STA failed at $corner" >&2; exit 1; }
done

# Figures
TIMING_STEP=figures TIMING_DIR=$work \
    openroad -no_init -no_splash -exit "$root/flow/flow_timing.tcl" > "$work/figures.txt" \
    || { echo "flow_bench: no figures" >&2; exit 1; }
pattern='^((setup|hold)_slack_ns = -?[0-9]+\.[0-9]{3}|violations = [0-9]+)$'
if [[ $(grep -cE "$pattern" "$work/figures.txt") -ne 3 ]]; then
    cat "$work/figures.txt" >&2
    echo "flow_bench: figures garbled" >&2
    exit 1
fi
grep -E "$pattern" "$work/figures.txt"
