#!/usr/bin/env bash
set -euo pipefail

project="$(pwd)"
work="build/regs_flow"
stage="ihp-sg13g2/thrquad_regs/base"

for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || { echo "$0: $tool is not on PATH" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "$0: FLOW_HOME does not point at ORFS's flow folder" >&2
  exit 1
fi

# start clean, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"

TIMEFORMAT="regs_flow: cpu %U s user, %S s system, %R s elapsed"
time make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$project/$work" \
  PROJECT_DIR="$project" NUM_CORES=1 finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; echo "$0: the flow failed, see $work/flow.log" >&2; exit 1; }

python3 - "$work/logs/$stage" "$work/reports/$stage" "$work/results/$stage" <<'PYTHON'
import json
import pathlib
import sys

logs, reports, results = (pathlib.Path(p) for p in sys.argv[1:])


def fail(message):
    print(f"regs_flow: {message}", file=sys.stderr)
    sys.exit(1)


def metric(path, key):
    try:
        value = json.loads(path.read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no {key} in {path}: {error}")
    if not isinstance(value, (int, float)):
        fail(f"{key} in {path} is {value!r}")
    return value


# both corners loaded, and the derate kept in the final constraints
report_log = (logs / "6_report.log").read_text() if (logs / "6_report.log").exists() else ""
for corner in ("slow", "fast"):
    if f"read_liberty -corner {corner} " not in report_log:
        fail(f"the final report did not load the {corner} corner")
sdc = (results / "6_final.sdc").read_text() if (results / "6_final.sdc").exists() else ""
for derate in ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05"):
    if derate not in sdc:
        fail(f"6_final.sdc lacks '{derate}'")
if not (reports / "5_route_drc.rpt").exists():
    fail("the detailed router wrote no 5_route_drc.rpt")

# worst over every loaded corner
setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"drc_violations = {int(violations)}")
PYTHON
