#!/usr/bin/env bash
# cal_bench: kunslicer_cal around the model, one run for each corner's committed parameter set
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic_work}
mkdir -p "$work"

corners=(typ slow_cold slow_hot fast_cold slow_hot_lowres)
for corner in "${corners[@]}"; do
    if [[ ! -f model/params/$corner.params ]]; then
        echo "cal_bench.sh: model/params/$corner.params is missing" >&2
        exit 1
    fi
done

iverilog -g2012 -Wall -Wno-timescale -o "$work/cal_bench.vvp" \
    model/kunslicer_model.sv rtl/kunslicer_cal.sv tb/kunslicer_cal_bench.sv

# Each run prints its cases and its own failures line; the sum is the figure.
total=0
misses=0
for corner in "${corners[@]}"; do
    log=$work/cal_bench_$corner.log
    if ! vvp -n "$work/cal_bench.vvp" "+kunslicer_params=model/params/$corner.params" > "$log" 2>&1; then
        cat "$log"
        echo "cal_bench.sh: the run at $corner failed" >&2
        exit 1
    fi
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    listed=$(sed -n 's/^listed_misses = \([0-9][0-9]*\)$/\1/p' "$log")
    if [[ -z $failures || -z $listed ]]; then
        cat "$log"
        echo "cal_bench.sh: the run at $corner printed no failures line" >&2
        exit 1
    fi
    if ! grep -q "^corner $corner: reach " "$log"; then
        cat "$log"
        echo "cal_bench.sh: model/params/$corner.params names another corner" >&2
        exit 1
    fi
    grep -v -e '^failures = ' -e '^listed_misses = ' -e '\$finish called' "$log"  || true
    echo "corner $corner: $failures failures, $listed listed misses"
    total=$((total + failures))
    misses=$((misses + listed))
done

echo "listed_misses = $misses"
echo "failures = $total"
