#!/bin/bash
# Controller through the stock OpenROAD flow, with its slack and routing figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# output folder: the argument, else $SIGNOFF_DIR, never among the sources (build/ is fine)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "flow: give an output folder or set SIGNOFF_DIR" >&2
  exit 2
fi
mkdir -p "$out"
out=$(cd "$out" && pwd)
case "$out/" in
  "$root"/build/*) ;;
  "$root"/*) echo "flow: $out is among the sources; use a folder under build/ or outside" >&2; exit 2 ;;
esac

work="$out/orfs"
results="$work/results/ihp-sg13g2/sar_ctrl/base"
reports="$work/reports/ihp-sg13g2/sar_ctrl/base"
logs="$work/logs/ihp-sg13g2/sar_ctrl/base"
rm -rf "$work"
mkdir -p "$work"

# stock flow
export PROJECT_ROOT="$root"
start=$(date +%s.%N)
status=0
( cd "$work" && /usr/bin/time -f "%U %S" -o "$out/flow_time.txt" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish ) \
  > "$out/flow.log" 2>&1 || status=$?
wall=$(echo "$(date +%s.%N) - $start" | bc)
if [ "$status" -ne 0 ]; then
  tail -40 "$out/flow.log" >&2
  echo "flow: make exited with $status, see $out/flow.log" >&2
  exit 1
fi

# timing of the routed database
export RESULTS_DIR="$results" REPORT_DIR="$out" REPORT_FILE="$out/timing.txt"
rm -f "$REPORT_FILE"
( cd "$work" && openroad -no_init -no_splash -exit "$root/flow/report.tcl" ) > "$out/report.log" 2>&1 || {
  tail -20 "$out/report.log" >&2
  echo "flow: the timing report failed, see $out/report.log" >&2
  exit 1
}

number='^-?[0-9]+(\.[0-9]+)?$'
worst() {
  local value
  value=$(awk -v figure="$1" '($1 == "slow" || $1 == "fast") && $2 == figure { print $3 }' "$REPORT_FILE" |
    sort -g | head -1)
  local count
  count=$(awk -v figure="$1" '($1 == "slow" || $1 == "fast") && $2 == figure' "$REPORT_FILE" | wc -l)
  if [ "$count" -ne 2 ] || ! [[ "$value" =~ $number ]]; then
    echo "flow: $1 not read at both corners from $REPORT_FILE" >&2
    exit 1
  fi
  echo "$value"
}
setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)

# Detailed-route violations: the router's report lists one "violation type" a violation,
# and its metrics must agree.
drc="$reports/5_route_drc.rpt"
metrics="$logs/5_2_route.json"
if [ ! -f "$drc" ] || [ ! -f "$metrics" ]; then
  echo "flow: missing $drc or $metrics" >&2
  exit 1
fi
violations=$(grep -c "violation type" "$drc" || true)
counted=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics") || {
  echo "flow: no detailed-route error count in $metrics" >&2
  exit 1
}
if [ "$violations" -ne "$counted" ]; then
  echo "flow: $drc lists $violations violations, the router counted $counted" >&2
  exit 1
fi

read -r user system < "$out/flow_time.txt"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "flow_cpu_s = $(echo "$user + $system" | bc)"
echo "flow_wall_s = $(printf %.1f "$wall")"
