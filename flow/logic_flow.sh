#!/bin/sh
# Leesteer logic through the stock OpenROAD flow

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)

# Take the design's config and work folder, both under the project root
config="$root/${1:-flow/config.mk}"
folder=${2:-build/flow}
work="$root/$folder"
design=$(sed -n 's/^export DESIGN_NICKNAME = *//p' "$config")
sdc=$(sed -n 's/^export SDC_FILE = *//p' "$config" | sed "s|\$(LEESTEER_ROOT)|$root|")
if [ -z "$design" ] || [ ! -f "$sdc" ]; then
  echo "logic-flow: $config names no DESIGN_NICKNAME or no readable SDC_FILE" >&2
  exit 1
fi
results="$work/results/ihp-sg13g2/$design/base"
reports="$work/reports/ihp-sg13g2/$design/base"
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

say() { echo "logic-flow: $*" >&2; }

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to detailed routing on one thread
say "synthesis to detailed routing, log in $folder/flow.log"
if ! /usr/bin/time -f "%U %S %e" -o "$work/flow.time" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" \
    LEESTEER_ROOT="$root" PDK_ROOT="$PDK_ROOT" NUM_CORES=1 route > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  say "the flow failed"
  exit 1
fi

# Count the violations left by the last routing iteration
# The router's report lists each one, and its log gives the count of every iteration.
drc="$reports/5_route_drc.rpt"
route_log="$work/logs/ihp-sg13g2/$design/base/5_2_route.log"
if [ ! -f "$results/5_route.odb" ] || [ ! -f "$drc" ] || [ ! -f "$route_log" ]; then
  say "no routed block or no routing report"
  exit 1
fi
violations=$(grep -c "violation type" "$drc" || true)
last=$(grep "Number of violations" "$route_log" | tail -n 1 | sed -n 's/.*= *\([0-9][0-9]*\)\.*$/\1/p')
if [ -z "$last" ] || [ "$last" != "$violations" ]; then
  say "the routing report ($violations) and log (${last:-none}) disagree"
  exit 1
fi

# Time both corners on the extracted wires
say "timing the routed block at the slow and fast corners, log in $folder/report.log"
if ! LEESTEER_ROOT="$root" LEESTEER_SDC="$sdc" LEESTEER_RESULTS="$results" PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    /usr/bin/time -f "%U %S %e" -o "$work/report.time" \
    openroad -threads 1 -no_splash -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
  tail -n 30 "$work/report.log" >&2
  say "the timing report failed"
  exit 1
fi
for corner in slow fast; do
  if ! grep -Eq "^slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$results/slack.txt"; then
    say "no $corner slack"
    exit 1
  fi
done

# Report the CPU and wall time
read flow_user flow_sys flow_wall < "$work/flow.time"
read report_user report_sys report_wall < "$work/report.time"
say "flow $flow_user s user, $flow_sys s system, $flow_wall s wall"
say "report $report_user s user, $report_sys s system, $report_wall s wall"

# Print the figures
echo "route_violations = $violations"
cat "$results/slack.txt"
