#!/usr/bin/env bash
# Sequencer through the OpenROAD flow
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
build=$root/build/sequencer
results=$build/flow/results/ihp-sg13g2/sequencer/base
logs=$build/flow/logs/ihp-sg13g2/sequencer/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "sequencer_flow: $1" >&2
  exit 1
}

# find the flow run of make sequencer, whole and newer than its sources
# The bench judges that run rather than routing the block again, because the converter benches simulate
# its netlist.
echo "judging the flow run in $build/flow"
[[ -d $build/flow ]] || fail "no flow run in $build/flow, run make sequencer"
outputs=("$results/6_final.gds" "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.v"
  "$logs/5_2_route.json" "$logs/6_report.log" "$build/sequencer.sp")
for output in "${outputs[@]}"; do
  [[ -s $output ]] || fail "the flow run is incomplete, $output is missing or empty, run make sequencer"
done
for source in "$root/rtl/sequencer.sv" "$root"/flow/sequencer/*; do
  for output in "${outputs[@]}"; do
    [[ $output -nt $source ]] || fail "$output is not newer than $source, run make sequencer"
  done
done
[[ $build/sequencer.sp -nt $results/6_final.v ]] || fail "$build/sequencer.sp is older than the routed netlist"

# check the layout with the platform's minimal KLayout deck
# The deck's global density and fill rules are switched off, because they hold for a whole chip after fill.
echo "checking $results/6_final.gds with the KLayout DRC deck"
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
