#!/usr/bin/env bash
# Calibration logic through the stock OpenROAD flow, then timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at OpenROAD-flow-scripts"

stage=ihp-sg13g2/kunslicer_cal/base
logs=$work/logs/$stage
reports=$work/reports/$stage
results=$work/results/$stage
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Stock flow, from an empty work folder
rm -rf "$work"/{logs,objects,reports,results,sta}
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2) > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef"; do
    [[ -s $file ]] || fail "the flow left no $file"
done

# Detailed routing violations
# The report is empty when the router ends clean, so its count must match the router's last line.
drc=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[[ -f $drc && -r $drc ]] || fail "no detailed routing report $drc"
grep -q 'DRT-0198\] Complete detail routing' "$route_log" || fail "detailed routing did not finish, see $route_log"
last=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[[ -n $last ]] || fail "no violation count in $route_log"
status=0
violations=$(grep -c '^ *violation type:' "$drc") || status=$?
(( status <= 1 )) || fail "cannot read $drc"
[[ $violations == "$last" ]] || fail "$drc lists $violations violations, the router's log $last"

# Timing, one corner to a session
# The slow corner takes the kit's maximum extraction rules, which give about two and a half times
# the capacitance of the flow's own rules. The fast corner keeps the flow's extraction, which lies
# below the kit's minimum rules, so hold is judged on the lighter load.
mkdir -p "$work/sta"
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
max_rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules
[[ -f $max_rules ]] || fail "no extraction rules $max_rules"
declare -A setup hold
for corner in slow fast; do
    spef=$work/sta/$corner.spef
    rules=()
    if [[ $corner == slow ]]; then
        rules=(STA_RULES="$max_rules")
    else
        cp "$results/6_final.spef" "$spef"
    fi

    log=$work/sta/$corner.log
    env "${rules[@]}" STA_LIBERTY=$platform/lib/${liberty[$corner]} STA_ODB=$results/6_final.odb \
        STA_SDC=$root/flow/kunslicer_cal.sdc STA_SPEF=$spef \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner, see $log"
    ! grep -Eq '^(\[WARNING|\[ERROR|Warning|Error)' "$log" || fail "OpenSTA complained at the $corner corner, see $log"
    [[ -s $spef ]] || fail "no parasitics at the $corner corner"

    setup[$corner]=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    hold[$corner]=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    [[ -n ${setup[$corner]} && -n ${hold[$corner]} ]] || fail "no worst slack in $log"
done

# Figures
# Setup is judged at the slow corner and hold at the fast one, but each takes the worse of both.
worse() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b ? a : b) }'; }
echo "setup_slack_ns = $(worse "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worse "${hold[fast]}" "${hold[slow]}")"
echo "route_violations = $violations"
