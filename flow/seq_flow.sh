#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then its route violations and slack
set -euo pipefail

cd "$(dirname "$0")/.."
export PROJECT_ROOT=$PWD
work=${SIGNOFF_DIR:-build/seq_flow}/orfs

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

# flow from scratch, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" >flow.log 2>&1) \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
metrics=$work/logs/sky130hd/sequencer/base/5_2_route.json
for file in "$results/6_final.odb" "$results/6_final.spef" "$metrics" "$SLOW_LIB" "$FAST_LIB"; do
    [ -s "$file" ] || fail "missing $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# route violations
# The router leaves its report empty when it ends clean, so its count is
# checked against the metric of its last iteration.
reported=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
[ "$reported" -gt 0 ] || [ ! -s "$reports/5_route_drc.rpt" ] || fail "unread lines in $reports/5_route_drc.rpt"
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$metrics") \
    || fail "no violation count in $metrics"
[ "$violations" = "$reported" ] || fail "$metrics gives $violations violations and the report $reported"
echo "route_violations = $violations"

# slack, each corner in its own session
# Both corners read the one SPEF that the flow extracts, and the derate
# comes with the SDC.
setup=""
hold=""
for name in slow fast; do
    liberty=$SLOW_LIB
    [ "$name" = fast ] && liberty=$FAST_LIB
    log=$work/timing_$name.log
    LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=flow/sequencer.sdc \
        openroad -no_splash -no_init -exit flow/timing.tcl >"$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at the $name corner failed, see $log"; }

    corner_setup=$(sed -n 's/^worst_setup_ns = //p' "$log")
    corner_hold=$(sed -n 's/^worst_hold_ns = //p' "$log")
    [[ $corner_setup =~ ^-?[0-9]+\.[0-9]+$ && $corner_hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
        || fail "no slack read at the $name corner, see $log"
    echo "${name}_setup_slack_ns = $corner_setup"
    echo "${name}_hold_slack_ns = $corner_hold"
    setup=$(printf '%s\n' $setup "$corner_setup" | sort -g | head -n 1)
    hold=$(printf '%s\n' $hold "$corner_hold" | sort -g | head -n 1)
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
