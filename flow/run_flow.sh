#!/usr/bin/env bash
# Sequencer through the stock flow

set -u -o pipefail

fail() {
    echo "logic_flow: FAILED: $*" >&2
    exit 1
}

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-}}
[ -n "$run" ] || fail "give a run folder, or run under the sign-off (SIGNOFF_DIR)"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"

mkdir -p "$run" || fail "cannot create $run"
run=$(cd "$run" && pwd)
cd "$run" || fail "cannot enter $run"

# Clear an earlier flow run
# make would otherwise keep stale results, because they do not depend on the flow files.
rm -rf logs objects reports results flow.log

orfs() {
    make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$run" NUM_CORES=1 "$@"
}

# Run the flow step by step
start=$SECONDS
for step in synth floorplan place cts route finish; do
    echo "logic_flow: $step"
    orfs "$step" >> flow.log 2>&1 || fail "step $step, see $run/flow.log"
done
echo "logic_flow: flow done in $((SECONDS - start)) s"

reports=$run/reports/ihp-sg13g2/sequencer/base
results=$run/results/ihp-sg13g2/sequencer/base
logs=$run/logs/ihp-sg13g2/sequencer/base

# Count the routing violations
# The detailed router's report and its metric must agree.
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing $drc_report"
reported=$(grep -c "violation type" "$drc_report")
metric=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no routing violation count in $logs/5_2_route.json"
[ "$reported" = "$metric" ] || fail "$drc_report lists $reported violations, the router counted $metric"
route_violations=$metric

# Time each corner alone
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done
openroad=$(orfs -s print-OPENROAD_EXE | sed -n 's/^OPENROAD_EXE: *//p')
[ -x "$openroad" ] || fail "no OpenROAD binary from the flow"
figures=""
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(orfs -s "print-$variable" | sed -n "s/^$variable: *//p")
    [ -n "$liberty" ] || fail "no $variable from the platform"
    echo "logic_flow: timing at the $corner corner"
    output=$(FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" FLOW_ODB="$results/6_final.odb" \
        FLOW_SPEF="$results/6_final.spef" FLOW_SDC="$project/flow/constraint.sdc" \
        FLOW_REPORT="$run/timing_$corner.rpt" \
        "$openroad" -exit -no_init -threads 1 "$project/flow/corner_slack.tcl" 2>&1) \
        || { echo "$output" > "$run/timing_$corner.log"; fail "timing at $corner, see $run/timing_$corner.log"; }
    echo "$output" > "$run/timing_$corner.log"
    figures+=$(grep -E "^(setup|hold)_slack_${corner}_ns = " <<< "$output")$'\n'
done

# Print the figures
echo "route_violations = $route_violations"
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns; do
    line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" <<< "$figures")
    [ -n "$line" ] || fail "$name was not read"
    echo "$line"
done
