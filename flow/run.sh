#!/usr/bin/env bash
# Encoder place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$(realpath -m "${1:-$root/build/flow}")
cd "$root"

say() { echo "flow: $*" >&2; }
fail() { echo "flow: error: $*" >&2; exit 1; }

# Check the kit and the tools
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
[[ -f $FLOW_HOME/Makefile ]] || fail "no Makefile in $FLOW_HOME"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[[ -d $platform ]] || fail "no ihp-sg13g2 platform in $FLOW_HOME"

find_tool() {
  local name=$1 bundled=$FLOW_HOME/../tools/install/$2/bin/$1
  if [[ -x $bundled ]]; then
    realpath "$bundled"
  else
    command -v "$name" || fail "$name not found"
  fi
}
openroad=$(find_tool openroad OpenROAD)
yosys=$(find_tool yosys yosys)
klayout=$(command -v klayout) || fail "klayout not found"
for tool in make python3; do
  command -v $tool > /dev/null || fail "$tool not found"
done

# Stage the design outside the source tree
case $build in
  "$root" | "$root/flow" | "$root/flow/"* | "$FLOW_HOME"*) fail "refusing to build in $build" ;;
esac
design=$build/design
work=$build/work
rm -rf "$design" "$work"
mkdir -p "$design" "$work"
cp rtl/encoder.sv flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl "$design/"

# Run the stock flow
flow=(make -C "$FLOW_HOME" --no-print-directory
  DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" FLOW_VARIANT=base
  NUM_CORES=2 OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" KLAYOUT_CMD="$klayout")
log=$build/flow.log
: > "$log"
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  say "$stage"
  if ! "${flow[@]}" "$stage" >> "$log" 2>&1; then
    tail -n 30 "$log" >&2
    fail "stage $stage failed, see $log"
  fi
done
say "flow done in $((SECONDS - start)) s"

results=$work/results/ihp-sg13g2/encoder/base
logs=$work/logs/ihp-sg13g2/encoder/base
reports=$work/reports/ihp-sg13g2/encoder/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.json"; do
  [[ -s $file ]] || fail "missing $file"
done
[[ -f $reports/5_route_drc.rpt ]] || fail "missing $reports/5_route_drc.rpt"

# Count the routing violations
# The metric and the router's own report must agree.
violations=$(python3 - "$logs/5_2_route.json" "$reports/5_route_drc.rpt" <<'P'
import json, sys
metrics = json.load(open(sys.argv[1]))
value = metrics["detailedroute__route__drc_errors"]
if not isinstance(value, int) or value < 0:
    sys.exit("bad drc_errors %r" % value)
listed = sum(line.startswith("violation type") for line in open(sys.argv[2]))
if listed != value:
    sys.exit("metric %d against %d in the report" % (value, listed))
print(value)
P
) || fail "no detailed-route violation count"
say "$violations routing violations"

# Time each corner in its own session
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  say "timing at the $corner corner"
  report=$build/timing_$corner.log
  if ! LIBERTY="$liberty" ODB="$results/6_final.odb" SDC="$design/constraint.sdc" SPEF="$results/6_final.spef" \
      "$openroad" -no_init -no_splash -threads 2 -exit flow/slack.tcl > "$report" 2>&1; then
    tail -n 20 "$report" >&2
    fail "timing at the $corner corner failed, see $report"
  fi
  slacks=$(python3 - "$report" <<'P'
import re, sys
text = open(sys.argv[1]).read()
found = {}
for kind in ("max", "min"):
    match = re.findall(r"^worst slack %s (-?\d+(?:\.\d+)?)\s*$" % kind, text, re.M)
    if len(match) != 1:
        sys.exit("no single worst %s slack" % kind)
    found[kind] = match[0]
print(found["max"], found["min"])
P
) || fail "no slack in $report"
  read -r corner_setup corner_hold <<< "$slacks"
  say "$corner: setup $corner_setup ns, hold $corner_hold ns"
  setup+="$corner_setup "
  hold+="$corner_hold "
done

own=$(python3 -c 'import json, sys; m = json.load(open(sys.argv[1])); print(m["finish__timing__setup__ws"], m["finish__timing__hold__ws"])' \
  "$logs/6_report.json" 2> /dev/null) || own="unread"
say "the flow's own final report: setup and hold $own"

worst() { python3 -c 'import sys; print("%.3f" % min(float(x) for x in sys.argv[1:]))' "$@"; }
setup=$(worst $setup) || fail "cannot combine setup slacks"
hold=$(worst $hold) || fail "cannot combine hold slacks"

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
