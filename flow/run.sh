#!/usr/bin/env bash
# ============================================================================
# run.sh            self-test logic through the OpenROAD flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
liberty=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$pdk_root/sky130A/libs.tech/openlane/rules.openrcx.sky130A
jobs=${FLOW_JOBS:-4}

export FLOW_RESULTS=$work/results/sky130hd/selftest/base
export FLOW_REPORTS=$work/reports/sky130hd/selftest/base
export FLOW_SDC=$root/flow/constraint.sdc

fail() {
    echo "flow: $*" >&2
    exit 1
}

# One "name = number" line of a log, or the run fails.
figure() {
    local log=$1 name=$2 lines value
    lines=$(grep -E "^$name = " "$log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "no single $name in $log"
    value=${lines#* = }
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$name in $log is '$value'"
    echo "$value"
}

lesser() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'
}

# ---------------------------------------------------------------- flow
# Every run starts from an empty folder, so the figures below always come
# from this run.
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES="$jobs" finish > "$work/flow.log" 2>&1 \
    || { tail -40 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }
elapsed=$((SECONDS - start))
[ -s "$FLOW_RESULTS/6_final.odb" ] || fail "no final database"

# ---------------------------------------------------------------- routed timing
# One session for each corner, with its own Liberty and extraction rules.
cd "$work"
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_100C_1v60.lib rules=max ;;
        fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib rules=min ;;
    esac
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty/$lib FLOW_RCX=$rcx.$rules.calibre \
        openroad -no_init -exit "$root/flow/timing.tcl" > "timing_$corner.log" 2>&1 \
        || { tail -20 "timing_$corner.log" >&2; fail "timing at $corner failed"; }
done

setup_slow=$(figure timing_slow.log setup_slack_slow_ns)
setup_fast=$(figure timing_fast.log setup_slack_fast_ns)
hold_slow=$(figure timing_slow.log hold_slack_slow_ns)
hold_fast=$(figure timing_fast.log hold_slack_fast_ns)

# ---------------------------------------------------------------- violations
openroad -no_init -exit "$root/flow/layout.tcl" > layout.log 2>&1 \
    || { tail -20 layout.log >&2; fail "layout check failed"; }
antenna_nets=$(figure layout.log antenna_nets)
cell_count=$(figure layout.log cell_count)
core_area=$(figure layout.log core_area_um2)

# The detailed router's last report lists each violation, and its metric
# must agree with it.
drc_report=$FLOW_REPORTS/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed-routing report"
drc_listed=$(grep -c "violation type:" "$drc_report" || true)
drc_metric=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$work/logs/sky130hd/selftest/base/5_2_route.json") || fail "no routing metric"
[ "$drc_listed" -eq "$drc_metric" ] || fail "router lists $drc_listed violations and counts $drc_metric"

# ---------------------------------------------------------------- figures
cat <<REPORT
setup_slack_slow_ns = $setup_slow
setup_slack_fast_ns = $setup_fast
hold_slack_slow_ns = $hold_slow
hold_slack_fast_ns = $hold_fast
setup_slack_ns = $(lesser "$setup_slow" "$setup_fast")
hold_slack_ns = $(lesser "$hold_slow" "$hold_fast")
drc_violations = $drc_listed
antenna_nets = $antenna_nets
route_violations = $((drc_listed + antenna_nets))
cell_count = $cell_count
core_area_um2 = $core_area
flow_s = $elapsed
REPORT
