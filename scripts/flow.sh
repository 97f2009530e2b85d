#!/bin/sh
# ---------------------------------------------------------------------------
# flow.sh  OpenROAD flow and routed timing of the correction logic
# ---------------------------------------------------------------------------
set -e

root=$(pwd -P)
design=$root/flow/lumpa_correct
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd -P)
threads=2

fail() {
    echo "flow: $1" >&2
    exit 1
}

orfs() {
    make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$design/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=$threads \
        "$@"
}

setting() {
    value=$(orfs "print-$1" 2>/dev/null | sed -n "s/^$1: *//p")
    [ -n "$value" ] || fail "the flow gives no $1"
    echo "$value"
}

[ -n "$FLOW_HOME" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no OpenROAD flow"
[ -n "$PDK_ROOT" ] || fail "PDK_ROOT is not set"

# Python started by the flow would otherwise leave its bytecode in FLOW_HOME.
export PYTHONDONTWRITEBYTECODE=1

# ---------------------------------------------------------------------------
# Synthesis to detailed routing
# ---------------------------------------------------------------------------
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
cd "$work"
orfs route > "$work/flow.log" 2>&1 || fail "the flow stopped, see $work/flow.log"

stage=sky130hd/lumpa_correct/base
odb=$work/results/$stage/5_route.odb
[ -s "$odb" ] || fail "the flow left no routed design ($odb)"

# ---------------------------------------------------------------------------
# Routed timing, one corner at a time
# ---------------------------------------------------------------------------
rules=$(setting RCX_RULES)
mkdir -p "$work/timing"
for corner in slow fast; do
    liberty=$(setting "$(echo $corner | tr a-z A-Z)_LIB_FILES")
    [ -f "$liberty" ] || fail "no Liberty for the $corner corner ($liberty)"
    LUMPA_CORNER=$corner \
    LUMPA_LIBERTY=$liberty \
    LUMPA_ODB=$odb \
    LUMPA_SDC=$design/constraint.sdc \
    LUMPA_RCX_RULES=$rules \
    LUMPA_TIMING_DIR=$work/timing \
        openroad -no_init -no_splash -threads $threads -exit "$design/timing.tcl" \
        > "$work/timing/$corner.log" 2>&1 || fail "timing at the $corner corner failed, see $work/timing/$corner.log"
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
number='-\{0,1\}[0-9][0-9]*\.\{0,1\}[0-9]*'

worst() {
    name=$1
    result=""
    for corner in slow fast; do
        figures=$work/timing/$corner.figures
        [ -f "$figures" ] || fail "no timing report at the $corner corner"
        value=$(sed -n "s/^$name = \($number\)\$/\1/p" "$figures")
        [ -n "$value" ] || fail "no $name in the $corner timing report"
        if [ -z "$result" ] || awk -v a="$value" -v b="$result" 'BEGIN { exit !(a < b) }'; then
            result=$value
        fi
    done
    echo "$result"
}

setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)

# The metric is written by the last detailed_route call, after any antenna
# repair, so it is the router's final count.
metrics=$work/logs/$stage/5_2_route.json
[ -f "$metrics" ] || fail "the detailed router left no metrics ($metrics)"
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$metrics" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $metrics"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
