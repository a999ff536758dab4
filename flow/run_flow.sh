#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh   tdc_control through the stock flow, then its checks
# ----------------------------------------------------------------------------
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
checks=$work/checks
results=$work/results/ihp-sg13g2/tdc_control/base
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Two cores while developing; CI may pass NUM_CORES=$(nproc).
cores=${NUM_CORES:-2}

# ---- Flow ------------------------------------------------------------------
# Every run starts from an empty folder, so that no stale result is judged.
rm -rf "$work"
mkdir -p "$checks"

# Yosys's abc hangs under a long TMPDIR.
if ! TMPDIR=/tmp make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ---- Checks on the final database ------------------------------------------
export FLOW_RESULTS=$results TDC_SDC=$root/flow/tdc_control.sdc

for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! CORNER_LIB=$lib FLOW_REPORT=$checks/timing_$corner.rpt \
            openroad -no_init -no_splash -exit -threads 1 "$root/flow/timing.tcl" \
            > "$checks/timing_$corner.log" 2>&1; then
        echo "run_flow: the $corner timing session failed, see $checks/timing_$corner.log" >&2
        exit 1
    fi
done

if ! FLOW_REPORT=$checks/routing.rpt \
        openroad -no_init -no_splash -exit -threads 1 "$root/flow/routing.tcl" \
        > "$checks/routing.log" 2>&1; then
    echo "run_flow: the routing session failed, see $checks/routing.log" >&2
    exit 1
fi
