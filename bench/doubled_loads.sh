#!/bin/bash
# delay at the slow corners with every wire load doubled
set -euo pipefail
cd "$(dirname "$0")/.."

copy=build/doubled
rm -rf "$copy" build/doubled_run
mkdir -p "$copy"
cp -r netlist bench signoff "$copy"/

# c=2f becomes c=4f on every cparasitic line
find "$copy" -name '*.spice' -o -name '*.sp' -o -name '*.inc' | while read -r file; do
    perl -i -pe 's/(cparasitic\b.*?\bc=)([0-9.]+)([a-z]*)/$1 . ($2 * 2) . $3/ie' "$file"
done
grep -rhi 'cparasitic.*c=' "$copy"/netlist | head -n 3

cd "$copy"
signoff sim signoff/kunslicer.toml delay --schematic --corner slow_hot,slow_hot_lowres -j 2 --out ../doubled_run
