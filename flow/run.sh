#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not name the flow scripts"
for tool in make openroad yosys; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

export NUM_CORES=${NUM_CORES:-2}
work=$root/build/flow
config=$root/flow/config.mk
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# FLOW
# Every run starts from an empty work folder, because the flow's make rules do not follow
# changes to the constraints or to this configuration.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    fail "the stock flow stopped, see build/flow/flow.log"
fi
for product in 6_final.odb 6_final.spef; do
    [[ -s "$results/$product" ]] || fail "the flow left no $product"
done

# TIMING
export TIMING_ODB=$results/6_final.odb
export TIMING_SPEF=$results/6_final.spef
export TIMING_SDC=$root/flow/constraint.sdc
export TIMING_SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export TIMING_FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
if ! openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing.log" 2>&1; then
    fail "timing stopped, see build/flow/timing.log"
fi
setup=$(sed -n 's/^setup_slack_ns = \(-\?[0-9][0-9.]*\)$/\1/p' "$work/timing.log")
hold=$(sed -n 's/^hold_slack_ns = \(-\?[0-9][0-9.]*\)$/\1/p' "$work/timing.log")
[[ $(wc -w <<< "$setup") -eq 1 && $(wc -w <<< "$hold") -eq 1 ]] || fail "no single slack figure in build/flow/timing.log"

# ROUTING VIOLATIONS
# The detailed router writes one record a violation, headed by its type. An empty report
# means none; a missing one means the router did not finish.
drc=$reports/5_route_drc.rpt
[[ -f "$drc" ]] || fail "the detailed router wrote no DRC report"
violations=$(grep -c '^ *violation type:' "$drc" || true)
unread=$(grep -v -c -E '^ *(violation type:|srcs:|congestion information:|bbox = |comment:|$)' "$drc" || true)
(( unread == 0 )) || fail "$unread lines of the DRC report were not understood"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
