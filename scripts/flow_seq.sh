#!/usr/bin/env bash
# ==============================================================================
# flow_seq.sh  rt_seq through the stock OpenROAD flow
# ==============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

die() {
    echo "flow_seq: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || die "no flow in $FLOW_HOME"
for tool in make openroad python3; do
    command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done

work=$root/build/flow
results=$work/results/ihp-sg13g2/rt_seq/base
logs=$work/logs/ihp-sg13g2/rt_seq/base
reports=$work/reports/ihp-sg13g2/rt_seq/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

[ -f build/seq/rt_seq.v ] || die "no build/seq/rt_seq.v: run make synth first"

# yosys-abc hangs without a terminal type or with a long temporary path
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# The target finish runs synth, floorplan, place, cts and route before it and
# leaves 6_final.odb, its SPEF and the GDS. The flow's own drc and lvs targets
# are not run, and its lvs fails as installed. KLayout keeps settings in HOME,
# so it gets a HOME of its own under build/flow.
rm -rf "$work"
mkdir -p "$work/home"
started=$(date +%s)
(
    cd "$work"
    export HOME=$work/home
    timeout 1800 make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
) >"$work/flow.log" 2>&1 || die "flow failed, see $work/flow.log"
echo "flow took $(( $(date +%s) - started )) s" >>"$work/flow.log"

# ------------------------------------------------------------------------------
# Slack at each corner
# ------------------------------------------------------------------------------

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" \
            "$reports/5_route_drc.rpt"; do
    [ -f "$file" ] || die "missing $file"
done

RESULTS_DIR=$results SDC=$root/flow/constraint.sdc \
SLOW_LIB=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIB=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib \
    timeout 600 openroad -no_init -threads 2 -exit "$root/flow/slack.tcl" >"$work/slack.log" 2>&1 \
    || die "timing failed, see $work/slack.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 - "$work/slack.log" "$logs/5_2_route.json" <<'EOF' || die "figures not read"
import json
import math
import re
import sys

slack_log, route_json = sys.argv[1:]

worst = {}
for line in open(slack_log):
    match = re.fullmatch(r"(slow|fast) (setup|hold) (\S+)\n?", line)
    if match:
        corner, check, value = match.groups()
        worst[(corner, check)] = float(value)

figures = {}
for check in ("setup", "hold"):
    values = [worst.get((corner, check)) for corner in ("slow", "fast")]
    if None in values or not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
        sys.exit(f"no {check} slack at both corners in {slack_log}")
    figures[f"{check}_slack_ns"] = min(values)

violations = json.load(open(route_json)).get("detailedroute__route__drc_errors")
if not isinstance(violations, int) or isinstance(violations, bool):
    sys.exit(f"no violation count in {route_json}")
figures["route_violations"] = violations

print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
print(f"route_violations = {figures['route_violations']}")
EOF
