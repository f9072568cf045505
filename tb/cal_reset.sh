#!/usr/bin/env bash
# cal_reset: reset test of kunslicer_cal in Icarus
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic_work}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/cal_reset.vvp" rtl/kunslicer_cal.sv tb/kunslicer_cal_reset_tb.sv

log=$work/cal_reset.log
if ! vvp -n "$work/cal_reset.vvp" > "$log" 2>&1; then
    cat "$log"
    echo "cal_reset.sh: the simulation failed" >&2
    exit 1
fi
grep -v '\$finish called' "$log" || true
if ! grep -q '^unknown_outputs = [0-9][0-9]*$' "$log"; then
    echo "cal_reset.sh: no unknown_outputs line" >&2
    exit 1
fi
