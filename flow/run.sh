#!/usr/bin/env bash
# Decimator through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sinc3_decimator/base
logs=$work/logs/ihp-sg13g2/sinc3_decimator/base

# Keep Yosys's abc away from a long TMPDIR, where it hangs
export TMPDIR=/tmp

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run each stage of the flow
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    start=$SECONDS
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
            WORK_HOME="$work" NUM_CORES=2 "$stage" > "$work/$stage.log" 2>&1; then
        tail -n 30 "$work/$stage.log"
        echo "flow: stage $stage failed, log in $work/$stage.log" >&2
        exit 1
    fi
    echo "flow: $stage took $((SECONDS - start)) s"
done

# Read the router's count of violations
route_violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "flow: no violation count in $logs/5_2_route.json" >&2; exit 1; }

# Time each corner alone on the extracted block
figure() {
    sed -n "s/^$1 = \(-\?[0-9][0-9.]*\)$/\1/p" "$2" | tail -n 1
}

declare -A timing
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at the $corner corner alone"
    log=$work/sta_$corner.log
    if ! STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SDC=$results/6_final.sdc \
            STA_SPEF=$results/6_final.spef \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta_corner.tcl" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "flow: timing at $corner failed, log in $log" >&2
        exit 1
    fi

    for name in setup_slack_ns hold_slack_ns late_derate_pct early_derate_pct; do
        value=$(figure "$name" "$log")
        if [ -z "$value" ]; then
            echo "flow: no $name in $log" >&2
            exit 1
        fi
        timing[$name.$corner]=$value
    done
done

# Take the smallest derate seen, late or early, at either corner
derate_pct=$(python3 -c 'import sys; print(f"{min(float(v) for v in sys.argv[1:]):.2f}")' \
    "${timing[late_derate_pct.slow]}" "${timing[early_derate_pct.slow]}" \
    "${timing[late_derate_pct.fast]}" "${timing[early_derate_pct.fast]}")

echo "route_violations = $route_violations"
echo "setup_slack_slow_ns = ${timing[setup_slack_ns.slow]}"
echo "hold_slack_slow_ns = ${timing[hold_slack_ns.slow]}"
echo "setup_slack_fast_ns = ${timing[setup_slack_ns.fast]}"
echo "hold_slack_fast_ns = ${timing[hold_slack_ns.fast]}"
echo "derate_pct = $derate_pct"
