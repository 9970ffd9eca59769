#!/usr/bin/env bash
# Sequencer testbench in Icarus
set -euo pipefail

run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
log=$run/sequencer_tb.log

# compile and run the bench, with the tools' lines in the log
echo "compiling benches/sequencer_tb.sv and rtl/sequencer.sv (log: $log)"
iverilog -g2012 -Wall -o "$run/sequencer_tb.vvp" benches/sequencer_tb.sv rtl/sequencer.sv > "$log" 2>&1 \
  || { echo "sequencer_bench: compilation failed, see $log" >&2; exit 1; }
echo "running the bench"
vvp -n "$run/sequencer_tb.vvp" >> "$log" 2>&1 || { echo "sequencer_bench: simulation failed, see $log" >&2; exit 1; }

# take the figures from the bench's last line
read -r failures earliest latest < <(awk '$1 == "result" { print $3, $5, $7 }' "$log")
[[ ${failures:-} =~ ^[0-9]+$ ]] || { echo "sequencer_bench: the bench printed no result, see $log" >&2; exit 1; }
grep "FAIL" "$log" | head -20 || true
echo "valid_earliest_ns = $earliest"
echo "valid_latest_ns = $latest"
echo "failures = $failures"
