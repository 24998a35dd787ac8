#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# decoder_bench.sh    decoder and reset benches in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Build and run one bench, keeping its log
run_bench() {
    local name=$1
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" \
        "$root/rtl/decoder.sv" "$root/tb/$name.sv"
    vvp -n "$work/$name.vvp" > "$work/$name.log"
}

# Print the figure line, failing if it is missing
figure() {
    local name=$1 log=$2 line
    line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1 || true)
    if [[ -z $line ]]; then
        echo "decoder_bench: no $name line in $(basename "$log")" >&2
        cat "$log" >&2
        exit 1
    fi
    echo "$line"
}

run_bench decoder_tb
run_bench decoder_reset_tb

# Mismatch reports go to stderr, away from the figure lines.
grep -E '^(MISMATCH|RESET|NOTE)' "$work"/*.log >&2 || true
grep -E '^checked ' "$work/decoder_tb.log" "$work/decoder_reset_tb.log" | sed 's|^.*/||; s|\.log:| |'

figure mismatches "$work/decoder_tb.log"
figure dwa_mismatches "$work/decoder_tb.log"
figure reset_unknowns "$work/decoder_reset_tb.log"
