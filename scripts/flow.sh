#!/bin/bash
# Sequencer through the stock OpenROAD flow on sky130hd, with its slack at slow and fast
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results=$work/results/sky130hd/rawtick_sequencer/base
logs=$work/logs/sky130hd/rawtick_sequencer/base

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Fresh run
# The flow's lvs target fails as installed, so the run stops at finish and has no LVS.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
cd "$work"
if ! flow finish > flow.log 2>&1; then
    tail -30 flow.log >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# Violations after detailed routing
violations=$(sed -n 's/^\s*"detailedroute__route__drc_errors": \([0-9]*\),\?$/\1/p' "$logs/5_2_route.json")
if [[ -z $violations ]]; then
    echo "no violation count in $logs/5_2_route.json" >&2
    exit 1
fi
echo "route_violations = $violations"

# Slack at each corner loaded on its own
corners=$(flow -s print-CORNERS | sed -n 's/^CORNERS: //p')
if [[ -z $corners ]]; then
    echo "no CORNERS in flow/config.mk" >&2
    exit 1
fi
declare -A worst
for corner in $corners; do
    library=$(flow -s "print-${corner^^}_LIB_FILES" | sed -n 's/^[A-Z_]*: //p')
    CORNER_LIB=$library RESULTS=$results \
        openroad -no_init -no_splash -exit "$root/scripts/flow_timing.tcl" > "timing_$corner.log" 2>&1 || {
        tail -20 "timing_$corner.log" >&2
        exit 1
    }
    for check in setup hold; do
        slack=$(sed -n "s/^$check = \([-0-9.]*\)$/\1/p" "timing_$corner.log")
        if [[ -z $slack ]]; then
            echo "no $check slack in $work/timing_$corner.log" >&2
            exit 1
        fi
        echo "${check}_slack_${corner}_ns = $slack"
        if [[ -z ${worst[$check]:-} ]] || awk -v a="$slack" -v b="${worst[$check]}" 'BEGIN { exit !(a < b) }'; then
            worst[$check]=$slack
        fi
    done
done
echo "setup_slack_ns = ${worst[setup]}"
echo "hold_slack_ns = ${worst[hold]}"
