#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh     stock OpenROAD flow and slack of gadvin_test
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
base=${SIGNOFF_DIR:-$root/build/flow}
work=$base/orfs

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# ==============================================================================
# Tools and kit
# ==============================================================================

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
    || fail "FLOW_HOME is unset or holds no ORFS Makefile"
[ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] \
    || fail "platform ihp-sg13g2 is missing under $FLOW_HOME/platforms"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is unset"
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

orfs=(make -s --no-print-directory -C "$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)")

setting() {
    "${orfs[@]}" "print-$1" 2> /dev/null | sed -n "s/^$1: //p"
}

slow_libs=$(setting SLOW_LIB_FILES)
fast_libs=$(setting FAST_LIB_FILES)
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || fail "config.mk gives no slow or fast Liberty"
for lib in $slow_libs $fast_libs $(setting LIB_FILES); do
    [ -f "$lib" ] || fail "kit Liberty $lib is missing"
done

# ==============================================================================
# Flow
# ==============================================================================

# Every run starts empty, because ORFS does not rerun a step when only
# config.mk has changed.
rm -rf "$work"
mkdir -p "$work"
touch "$work/start"

"${orfs[@]}" > "$base/flow.log" 2>&1 \
    || { tail -n 25 "$base/flow.log" >&2; fail "ORFS stopped, see $base/flow.log"; }

written=$(find "$FLOW_HOME" -newer "$work/start" -print -quit)
[ -z "$written" ] || fail "the flow wrote into FLOW_HOME ($written)"

results=$work/results/ihp-sg13g2/gadvin_test/base
logs=$work/logs/ihp-sg13g2/gadvin_test/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "$file is missing"
done

# ==============================================================================
# Figures
# ==============================================================================

route_violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' \
    "$logs/5_2_route.log" | tail -n 1)
[ -n "$route_violations" ] || fail "no violation count in $logs/5_2_route.log"

RESULTS_DIR=$results SDC_FILE=$root/flow/gadvin_test.sdc \
SLOW_LIB_FILES=$slow_libs FAST_LIB_FILES=$fast_libs \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" \
    > "$base/slack.log" 2>&1 \
    || { tail -n 25 "$base/slack.log" >&2; fail "slack run failed, see $base/slack.log"; }

number='-?[0-9]+(\.[0-9]+)?'
setup=$(sed -En "s/^figure setup_slack_ns = ($number)\$/\1/p" "$base/slack.log")
hold=$(sed -En "s/^figure hold_slack_ns = ($number)\$/\1/p" "$base/slack.log")
[ -n "$setup" ] && [ -n "$hold" ] || fail "no slack figures in $base/slack.log"

echo "route_violations = $route_violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
