#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build_cosim.sh    Verilator library of the decoder for d_cosim
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/cosim
library=$out/decoder_cosim.so
sources=("$root/rtl/decoder_cosim.sv" "$root/rtl/decoder.sv")
stock_shim=/usr/local/share/ngspice/scripts/src

# Up to date
if [[ -f $library ]]; then
    stale=0
    for source in "${sources[@]}" "${BASH_SOURCE[0]}"; do
        if [[ $source -nt $library ]]; then
            stale=1
        fi
    done
    if (( ! stale )); then
        echo "$library"
        exit 0
    fi
fi

rm -rf "$out"
mkdir -p "$out"

# Shim copy
# The stock shim moves port bits with (1 << i) on an int, which fails above
# bit 31 and folds out_bits[37:32] onto bits [5:0]. The copy shifts 64 bits.
cp -r "$stock_shim" "$out/shim"
sed -i 's/(1 << /(1ULL << /g' "$out/shim/verilator_shim.cpp"
if grep -q '(1 << ' "$out/shim/verilator_shim.cpp"; then
    echo "build_cosim: shim still holds a 32-bit shift" >&2
    exit 1
fi

# vlnggen takes the shim from the first sourcepath entry that holds one.
printf 'set sourcepath = ( %s %s )\n' "$out/shim" "$(dirname "$stock_shim")" > "$out/.spiceinit"

# Verilate and link
# vlnggen names its output after a .v argument, and with only .sv files it
# writes a file called ".so", which is renamed here. Its inner make must echo
# the compile lines that the check below reads, so a caller's make -s is not
# passed on.
(
    cd "$out"
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL ngspice vlnggen -- --build-jobs 2 --top-module decoder_cosim "${sources[@]}"
) > "$out/build.log" 2>&1 || true
if [[ ! -f $out/.so ]] || ! grep -q -- "-I$out/shim " "$out/build.log"; then
    echo "build_cosim: vlnggen failed, see $out/build.log" >&2
    exit 1
fi
mv "$out/.so" "$library"

echo "$library"
