#!/usr/bin/env bash
# Conversion control logic bench

set -euo pipefail

build_dir="${SIGNOFF_DIR:-build/logic}"
image="$build_dir/sar_ctrl_tb.vvp"
log="$build_dir/logic.log"
mkdir -p "$build_dir"

# Compile the control with its testbench
echo "logic: compiling rtl/sar_ctrl.sv and rtl/sar_ctrl_tb.sv"
rm -f "$image" "$log"
iverilog -g2012 -Wall -o "$image" rtl/sar_ctrl.sv rtl/sar_ctrl_tb.sv

# Run the testbench
echo "logic: running the testbench"
vvp -n "$image" | tee "$log"

# Require each figure exactly once
for figure in failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
    if [ "$count" != 1 ]; then
        echo "logic: the testbench printed $figure $count times instead of once" >&2
        exit 1
    fi
done
