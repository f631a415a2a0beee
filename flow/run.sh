#!/usr/bin/env bash
# lna_trim through the stock flow, then its routing violations and slack
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME, the folder of the stock flow, is not set}"
work=${SIGNOFF_DIR:-$PWD/build}/flow
design=ihp-sg13g2/lna_trim/base

# Start from nothing, so that no figure can come from an earlier run.
rm -rf "$work"
mkdir -p "$work"

echo "stock flow in $work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log"
  echo "stock flow failed, log in $work/make.log" >&2
  exit 1
fi

results=$work/results/$design
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || { echo "missing $results/$file" >&2; exit 1; }
done

# routing violations
python3 - "$work/logs/$design/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["detailedroute__route__drc_errors"]
if not isinstance(count, int) or count < 0:
    sys.exit(f"drc_errors is not a count: {count!r}")
print(f"violations = {count}")
PY

# size, fill left out
python3 - "$work/logs/$design/6_report.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["finish__design__instance__count__stdcell"]
area = metrics["finish__design__instance__area__stdcell"]
if not isinstance(count, int) or count <= 0 or not area > 0:
    sys.exit(f"no cell count or area: {count!r}, {area!r}")
print(f"cells = {count}")
print(f"cell_area_um2 = {area:.1f}")
PY

# Slack in one session per corner, as sign-off reads it
clock_period=$(sed -nE 's/^set clk_period ([0-9.]+)$/\1/p' flow/constraint.sdc)
clock_high=$(sed -nE 's/^set clk_high ([0-9.]+)$/\1/p' flow/constraint.sdc)
test -n "$clock_period" -a -n "$clock_high" \
  || { echo "no clk_period or clk_high in flow/constraint.sdc" >&2; exit 1; }
for corner in slow fast; do
  FLOW_HOME=$FLOW_HOME RESULTS=$results CORNER=$corner \
    CLOCK_PERIOD_NS=$clock_period CLOCK_HIGH_NS=$clock_high \
    openroad -no_init -no_splash -exit flow/slack.tcl > "$work/slack_$corner.log" 2>&1 \
    || { cat "$work/slack_$corner.log"; echo "timing at $corner failed" >&2; exit 1; }
  grep -E '^(setup|hold)_slack_[a-z]+_ns = ' "$work/slack_$corner.log" > "$work/slack_$corner.txt" \
    || { cat "$work/slack_$corner.log"; echo "no slack at $corner" >&2; exit 1; }
  test "$(wc -l < "$work/slack_$corner.txt")" -eq 2 \
    || { cat "$work/slack_$corner.log"; echo "slack at $corner incomplete" >&2; exit 1; }
  cat "$work/slack_$corner.txt"
done
