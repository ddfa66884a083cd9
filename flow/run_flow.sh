#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
config="$root/flow/config.mk"
out="${SIGNOFF_DIR:-$root/build/flow}"
cores=2

for file in "$config" "$root/flow/constraint.sdc" "$root/flow/final_timing.tcl" \
  "$root/rtl/sar_cal.sv" "${FLOW_HOME:?FLOW_HOME is not set}/Makefile"; do
  [[ -f $file ]] || { echo "missing $file" >&2; exit 1; }
done
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "missing $tool" >&2; exit 1; }
done

# Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

orfs() {
  make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
    WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

# FLOW
mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/orfs"
rm -rf "$work" "$out"/timing_*
mkdir -p "$work"
if ! orfs finish >"$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "the flow failed, see $out/flow.log" >&2
  exit 1
fi

results="$work/results/sky130hd/sar_cal/base"
logs="$work/logs/sky130hd/sar_cal/base"
reports="$work/reports/sky130hd/sar_cal/base"

# TIMING AT EACH CORNER
corners=$(orfs print-CORNERS | sed -n 's/^CORNERS: //p')
[[ $corners == "slow fast" ]] || { echo "unexpected corners: $corners" >&2; exit 1; }
for corner in $corners; do
  variable="${corner^^}_LIB_FILES"
  libs=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $libs ]] || { echo "$variable is empty" >&2; exit 1; }
  if ! TIMING_CORNER=$corner TIMING_RESULTS="$results" TIMING_LIBS="$libs" \
    TIMING_OUTPUT="$out/timing_$corner.txt" \
    openroad -no_init -threads "$cores" -exit "$root/flow/final_timing.tcl" \
    >"$out/timing_$corner.log" 2>&1; then
    tail -n 20 "$out/timing_$corner.log" >&2
    echo "timing failed at the $corner corner" >&2
    exit 1
  fi
done

# FIGURES
python3 - "$out" "$logs" "$reports" <<'EOF'
import json
import sys
from pathlib import Path

out, logs, reports = (Path(argument) for argument in sys.argv[1:])


def fail(message):
    sys.exit(f"flow: {message}")


def metric(stage, name):
    path = logs / f"{stage}.json"
    if not path.is_file():
        fail(f"{path} is missing")
    metrics = json.loads(path.read_text())
    if name not in metrics:
        fail(f"{name} is missing from {path}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{name} in {path} is not a number")
    return value


def timing(corner):
    path = out / f"timing_{corner}.txt"
    figures = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            fail(f"unparsed line in {path}: {line!r}")
        figures[fields[0]] = float(fields[1])
    expected = {"setup_slack_ns", "hold_slack_ns", "min_period_ns",
                "unrouted_nets", "derate_late", "derate_early"}
    if set(figures) != expected:
        fail(f"{path} holds {sorted(figures)}")
    return figures


# Routing violations: DRC after detailed routing, antenna violations,
# placement violations after fill and nets left without wires.
drc_errors = metric("5_2_route", "detailedroute__route__drc_errors")
drc_report = reports / "5_route_drc.rpt"
if not drc_report.is_file():
    fail(f"{drc_report} is missing")
reported = sum(line.startswith("violation type:")
               for line in drc_report.read_text().splitlines())
if reported != drc_errors:
    fail(f"{drc_report} lists {reported} violations, the metric {drc_errors}")
antenna_nets = metric("5_2_route", "detailedroute__antenna__violating__nets")
placement = metric("5_3_fillcell", "design__violations")

slow, fast = timing("slow"), timing("fast")
unrouted = max(slow["unrouted_nets"], fast["unrouted_nets"])
violations = drc_errors + antenna_nets + placement + unrouted

# The flow's own worst slacks, taken over both corners in one session, must agree.
for check in ("setup", "hold"):
    flow_slack = metric("6_report", f"finish__timing__{check}__ws")
    own_slack = min(slow[f"{check}_slack_ns"], fast[f"{check}_slack_ns"])
    if abs(flow_slack - own_slack) > 0.01:
        fail(f"{check} slack {own_slack:.4f} ns against the flow's {flow_slack:.4f} ns")

derate = 100 * min(min(corner["derate_late"] - 1, 1 - corner["derate_early"])
                   for corner in (slow, fast))

# fmax: the highest clock at which setup still holds at the slow corner,
# 1000 / (period - setup slack) over the fall-to-fall register paths, with
# the derate in the slack.
fmax = 1000 / slow["min_period_ns"]

print(f"violations = {violations:.0f}")
print(f"setup_slack_slow_ns = {slow['setup_slack_ns']:.3f}")
print(f"setup_slack_fast_ns = {fast['setup_slack_ns']:.3f}")
print(f"hold_slack_slow_ns = {slow['hold_slack_ns']:.3f}")
print(f"hold_slack_fast_ns = {fast['hold_slack_ns']:.3f}")
print(f"derate_pct = {derate:.2f}")
print(f"fmax_slow_mhz = {fmax:.1f}")
EOF
