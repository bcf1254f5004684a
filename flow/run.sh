#!/usr/bin/env bash
set -euo pipefail
project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
stage=sky130hd/hestoa_logic/base

# every run starts clean, so no figure comes from an older layout
rm -rf "$work"
mkdir -p "$work"

# The stock flow up to its final report. Its lvs target fails as installed,
# so the script stops before it.
export WORK_HOME=$work
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$project/flow/config.mk" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# figures
export PROJECT_DIR=$project
export RESULTS_DIR=$work/results/$stage
export REPORTS_DIR=$work/reports/$stage
export LOG_DIR=$work/logs/$stage
if ! openroad -no_init -no_splash -exit "$project/flow/report.tcl" > "$work/report.log" 2>&1; then
  tail -n 40 "$work/report.log" >&2
  echo "report failed, see $work/report.log" >&2
  exit 1
fi
grep -E '^[a-z0-9_]+ = ' "$work/report.log"
