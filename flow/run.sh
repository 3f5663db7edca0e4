#!/bin/sh
# Skip-control logic through the stock OpenROAD flow
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/skip_ctrl/base
cd "$root"
inputs="rtl/skip_ctrl.sv flow/config.mk flow/skip_ctrl.sdc flow/pdn.tcl flow/make_tracks.tcl flow/fastroute.tcl flow/cts_skip.tcl"

# Start from a clean work folder
rm -rf "$work"
mkdir -p "$work"

echo "flow: skip_ctrl on ihp-sg13g2, work folder build/flow"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: failed, see build/flow/flow.log"; exit 1; }
end=$(date +%s)

# Stable names for the benches and the circuit
cp "$results/6_final.v" "$work/skip_ctrl.v"
cp "$results/6_final.spef" "$work/skip_ctrl.spef"
cp "$work/reports/ihp-sg13g2/skip_ctrl/base/5_route_drc.rpt" "$work/route_drc.rpt"
cp "$work/logs/ihp-sg13g2/skip_ctrl/base/5_2_route.log" "$work/route.log"
sha256sum $inputs > "$work/inputs.sha256"
echo "flow: done in $((end - start)) s, netlist build/flow/skip_ctrl.v"
echo "$((end - start))" > "$work/flow_seconds"

# List the cells of the netlist and their transistors; fill is left out by the flow
echo "flow: cells of build/flow/skip_ctrl.v"
python3 flow/transistors.py "$work/skip_ctrl.v" | tee "$work/transistors.txt"
