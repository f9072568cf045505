#!/bin/bash
# the cascode preamplifier against two plain pairs, schematic, typ and slow_cold
set -euo pipefail
cd "$(dirname "$0")/../.."
top=$PWD

runs=build/cascode_run
config=build/cascode/compare.toml
summary=build/cascode/summary.txt
corners=typ,slow_cold
benches=(cin kickback delay bandwidth pair)
variants=(cascode plain plain_equal)

rm -rf build/cascode/plain build/cascode/plain_equal "$runs" "$config" "$summary"
mkdir -p "$runs"

# project benches plus the input pair probe
printf '%s\n' 'include = "signoff/kunslicer.toml"' 'name = "kunslicer"' '' '[[bench]]' \
    'name = "pair"' 'deck = "bench/cascode/pair.sp"' > "$config"
signoff validate "$config" >&2

# plain pair copies
for variant in plain plain_equal; do
    copy=build/cascode/$variant
    mkdir -p "$copy/$(dirname "$config")"
    cp -r netlist bench signoff "$copy"/
    cp "$config" "$copy/$config"
    cp bench/cascode/kunslicer_preamp_plain.spice "$copy"/netlist/kunslicer_preamp.spice
    sed -i 's/xpreamp\.drain_n/outn/' "$copy"/bench/cascode/pair.sp
done

# The cascode gate chain draws its current from the tail node, so the same tail gives the
# plain pair about 20% more current. plain_equal keeps 55 of the 66 tail fingers, which
# brings the pair back to the current it has with the cascodes.
equal=build/cascode/plain_equal/netlist/kunslicer_preamp.spice
sed -i 's/^\(xmtail .*\) w=165u \(.*\) ng=66 *$/\1 w=137.5u \2 ng=55/' "$equal"
grep -q '^xmtail .* w=137.5u .* ng=55$' "$equal"

# signoff exits non-zero when a row is missed, which a plain pair may do. That is a result
# here, so the exit status is only logged, and a missing figure fails below.
for variant in "${variants[@]}"; do
    root=$top
    [ "$variant" = cascode ] || root=$top/build/cascode/$variant
    status=0
    (cd "$root" && signoff sim "$config" "${benches[@]}" --schematic --corner "$corners" -j 2 \
        --out "$top/$runs/$variant") > "$runs/$variant.log" 2>&1 || status=$?
    echo "$variant: signoff sim exit status $status" >> "$runs/$variant.log"
done

# one table from the printed figures
result=0
python3 - "$runs" "${variants[@]}" > "$summary" <<'EOF' || result=$?
import re
import sys

wanted = [("cin", "cin_ff", "fF"), ("kickback", "kickback_mv", "mV"), ("delay", "delay_ps", "ps"),
          ("delay", "power_mw", "mW"), ("bandwidth", "gain", ""), ("bandwidth", "bandwidth_ghz", "GHz"),
          ("pair", "current_ua", "uA"), ("pair", "gm_ms", "mS"), ("pair", "cgs_ff", "fF"), ("pair", "cgd_ff", "fF"),
          ("pair", "miller_factor", ""), ("pair", "miller_ff", "fF")]
corners = ["typ", "slow_cold"]

def figures(path):
    found = {}
    for line in open(path):
        match = re.match(r"(\w+) (\w+): (.*)$", line.strip())
        if not match:
            continue
        bench, corner, rest = match.groups()
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            try:
                found[bench, corner, name] = float(value)
            except ValueError:
                pass
    return found

runs, variants = sys.argv[1], sys.argv[2:]
found = {variant: figures(f"{runs}/{variant}.log") for variant in variants}
missing = []
print(f"{'figure':<20} {'corner':<10}" + "".join(f" {variant:>12}" for variant in variants))
for bench, name, unit in wanted:
    for corner in corners:
        cells = []
        for variant in variants:
            value = found[variant].get((bench, corner, name))
            if value is None:
                missing.append(f"{variant} {bench}.{name} at {corner}")
                cells.append("missing")
            else:
                cells.append(f"{value:.4g}")
        label = f"{name} ({unit})" if unit else name
        print(f"{label:<20} {corner:<10}" + "".join(f" {cell:>12}" for cell in cells))
for item in missing:
    print(f"missing: {item}", file=sys.stderr)
sys.exit(1 if missing else 0)
EOF
cat "$summary"
exit $result
