#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"

export TMPDIR=/tmp
export NUM_CORES=2

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s, results in $work/results/sky130hd/oveq_ctrl/base"

# figures from the flow's own metrics
python3 - "$work/logs/sky130hd/oveq_ctrl/base" "$work/reports/sky130hd/oveq_ctrl/base" <<'PY'
import json
import math
import os
import sys

logs, reports = sys.argv[1], sys.argv[2]

def metric(name, key):
    path = os.path.join(logs, name)
    with open(path) as handle:
        value = json.load(handle).get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"{key} missing or not a number in {path}")
    return value

for report in ("5_route_drc.rpt", "6_finish.rpt"):
    if not os.path.isfile(os.path.join(reports, report)):
        sys.exit(f"{report} missing in {reports}")

# the finish metrics are the worst over every corner of CORNERS
violations = metric("5_2_route.json", "detailedroute__route__drc_errors")
setup = metric("6_report.json", "finish__timing__setup__ws")
hold = metric("6_report.json", "finish__timing__hold__ws")

print(f"route_violations = {int(violations)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PY
