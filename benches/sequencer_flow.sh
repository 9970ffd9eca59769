#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
log=$run/flow.log
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/sequencer/config.mk" WORK_HOME="$run/flow")
results=$run/flow/results/ihp-sg13g2/sequencer/base
logs=$run/flow/logs/ihp-sg13g2/sequencer/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
: > "$log"

fail() {
  echo "sequencer_flow: $1" >&2
  exit 1
}

# route the block
TIMEFORMAT="%U %S"
echo "running the flow from synthesis to the final report (log: $log)"
cpu=$( { time "${flow[@]}" finish >> "$log" 2>&1; } 2>&1 ) || fail "the flow failed, see $log"
read -r user system <<< "$cpu"
echo "the flow took $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.0f", u + s }') s of processor time"

# check the layout with the platform's minimal KLayout deck
# The deck's global density and fill rules are switched off, because they hold for a whole chip after fill.
echo "checking the layout with the KLayout DRC deck"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$run/drc.lyrdb" -rd densityRules=false \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$run/drc.log" 2>&1 || fail "DRC failed, see $run/drc.log"
grep -q "^Number of DRC errors: " "$run/drc.log" || fail "DRC did not finish, see $run/drc.log"

# time the routed block at each corner, one Liberty loaded at a time
slack() {
  local liberty=$1 delay=$2 report=$3 value
  SLACK_LIBERTY=$lib/$liberty SLACK_DELAY=$delay SLACK_ODB=$results/6_final.odb SLACK_SPEF=$results/6_final.spef \
    SLACK_SDC=$root/flow/sequencer/sequencer.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/sequencer/slack.tcl" > "$report" 2>&1 || fail "timing failed, see $report"
  grep -q "^Warning: There " "$report" && fail "constraints incomplete, see $report"
  value=$(awk '$1 == "worst_slack_ns" { printf "%.3f", $2 * 1e9 }' "$report")
  [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no worst slack in $report"
  echo "$value"
}
echo "timing the routed block, slow corner for setup and fast corner for hold"
setup=$(slack sg13g2_stdcell_slow_1p08V_125C.lib max "$run/setup_slow.log")
hold=$(slack sg13g2_stdcell_fast_1p32V_m40C.lib min "$run/hold_fast.log")

# count the detailed router's violations and the deck's
route_drc=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json")
antenna=$(sed -n 's/.*"detailedroute__antenna__violating__nets": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json" | tail -1)
[[ $route_drc =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || fail "no routing violation count in $logs/5_2_route.json"
[[ -s $run/drc.lyrdb ]] || fail "no DRC report"
deck_drc=$(grep -c "<value>" "$run/drc.lyrdb" || true)
echo "router DRC $route_drc, antenna nets $antenna, KLayout DRC $deck_drc"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((route_drc + antenna + deck_drc))"
