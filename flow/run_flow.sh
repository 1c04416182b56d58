#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-2}
platform=$work/results/sky130hd/pll_control/base
reports=$work/reports/sky130hd/pll_control/base

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc hangs under a long TMPDIR
export TMPDIR=/tmp NUM_CORES=$cores

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish drc

# derated timing of the routed design, one corner at a time
for corner in slow fast; do
    FLOW_CORNER=$corner FLOW_RESULTS=$platform PLL_CONTROL_SDC="$root/flow/pll_control.sdc" \
        openroad -no_init -exit "$root/flow/derated_timing.tcl" > "$reports/derated_$corner.log" 2>&1 \
        || { tail -n 20 "$reports/derated_$corner.log"; exit 1; }
done
