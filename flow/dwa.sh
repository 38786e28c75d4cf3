#!/usr/bin/env bash
# DWA logic through the stock OpenROAD flow, with its figures read from the flow's reports
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
stage=sky130hd/dwa/base
reports=$work/reports/$stage
logs=$work/logs/$stage

fail() {
  echo "dwa.sh: $*" >&2
  exit 1
}

need() {
  [[ -s $1 ]] || fail "missing or empty $1"
}

# Fresh run
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/$stage"
done
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

# Worst slacks over both corners
need "$logs/6_report.json"
slacks=$(python3 - "$logs/6_report.json" <<'PY'
import json, math, sys
metrics = json.load(open(sys.argv[1]))
for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
    value = float(metrics[key])
    if not math.isfinite(value) or abs(value) > 1e3:
        sys.exit(f"{key} is {value}")
    print(value, end=" ")
PY
) || fail "unreadable slacks in $logs/6_report.json"
read -r setup hold <<< "$slacks"
[[ -n ${hold:-} ]] || fail "a slack is missing from $logs/6_report.json"

# Routing and antenna violations
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"
need "$logs/5_2_route.log"
grep -q 'DRT-0199\] *Number of violations' "$logs/5_2_route.log" ||
  fail "no detailed routing summary in $logs/5_2_route.log"
drc=$(grep -c '^ *violation type:' "$reports/5_route_drc.rpt" || true)
antenna=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $antenna ]] || fail "no antenna count in $logs/5_2_route.log"

# Select delay at the slow corner
path=$reports/6_select_delay.rpt
need "$path"
grep -q '^Corner: slow$' "$path" || fail "no slow-corner path in $path"
grep -q '^Startpoint: therm\[' "$path" || fail "no path from therm in $path"
grep -q '^Endpoint: sel\[' "$path" || fail "no path to sel in $path"
delay=$(awk '/data arrival time/ { print $1; exit }' "$path")
[[ $delay =~ ^[0-9]+\.[0-9]+$ ]] || fail "unparsed arrival '$delay' in $path"

printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "violations = $((drc + antenna))"
echo "select_delay_ns = $delay"
