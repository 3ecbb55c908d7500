#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: OpenROAD-flow-scripts failed, log in build/flow/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $((SECONDS - start))"

# REPORTS
# One openroad session for each corner, so no corner's latency leaks into another's.
for corner in slow fast typical; do
  if ! (cd "$work" && FIGSLOPE_CORNER=$corner make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
        run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="figslope_$corner") > "$work/report_$corner.log" 2>&1; then
    tail -n 20 "$work/report_$corner.log" >&2
    echo "flow: the $corner report failed, log in build/flow/report_$corner.log" >&2
    exit 1
  fi
  grep -E '^[a-z0-9_]+ = ' "$work/report_$corner.log"
done > "$work/figures.txt"
cat "$work/figures.txt"

# WORST SLACK
awk '/^(setup|hold)_slack_(slow|fast)_ns = / { n++; if (n == 1 || $3 < worst) worst = $3 }
     END { if (n != 4) { print "flow: " n " of 4 slack figures read" > "/dev/stderr"; exit 1 }
           print "worst_slack_ns = " worst }' "$work/figures.txt"
