#!/usr/bin/env bash
# SAR control through the stock OpenROAD flow

set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"

root=$(pwd)
work="$root/build/flow"
results="$work/results/ihp-sg13g2/sar_ctrl/base"
reports="$work/reports/ihp-sg13g2/sar_ctrl/base"
timing="$work/timing"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
rules="$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx"
cores=2

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -f "$root/flow/config.mk" ] || fail "run from the project root (flow/config.mk not found)"

# Start from an empty build folder
echo "flow: clearing build/flow"
rm -rf "$work"
mkdir -p "$work/platform" "$timing"

# Write the tracks and routing layers
# Metal1 to Metal5 get tracks on the cell pin grid, which the platform's own miss,
# and the top metals keep the platform's.
for layer in Metal1 Metal2 Metal3 Metal4 Metal5; do
    echo "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42"
done > "$work/platform/make_tracks.tcl"
grep -E '^make_tracks TopMetal[12] ' "$platform/make_tracks.tcl" >> "$work/platform/make_tracks.tcl" \
    || fail "no TopMetal tracks in $platform/make_tracks.tcl"
cat > "$work/platform/fastroute.tcl" <<'EOF'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
EOF

# Run the stock flow stage by stage
# Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
    echo "flow: make $stage"
    if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
            NUM_CORES=$cores "$stage" >> "$work/make.log" 2>&1; then
        tail -n 40 "$work/make.log" >&2
        fail "make $stage failed, see build/flow/make.log"
    fi
done
echo "flow: stock flow took $(( $(date +%s) - start )) s"

[ -s "$results/6_final.odb" ] || fail "the flow wrote no build/flow/results/.../6_final.odb"
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow wrote no build/flow/reports/.../5_route_drc.rpt"

# Write the corner timing script
cat > "$timing/corner.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(CORNER_ODB)

# Extract the final layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# Constrain and derate
# The derate is set again after the SDC, so the figures never depend on it being there.
read_sdc $::env(CORNER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
sta::set_recovery_removal_checks_enabled 1

# Report the checks and paths
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count antenna faults and unrouted nets
check_antennas -report_file $::env(CORNER_ANTENNA)
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"
EOF

# Time each corner in its own openroad run
# Slow pairs with the kit's maximum extraction rules and fast with its minimum.
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib; rc=max ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib; rc=min ;;
    esac
    echo "flow: timing the $corner corner with $rc extraction"
    if ! CORNER_LIB="$platform/lib/$lib" CORNER_ODB="$results/6_final.odb" \
            CORNER_RULES="$rules/ihp-sg13g2.$rc.magic.rules" CORNER_SPEF="$timing/$corner.spef" \
            CORNER_SDC="$root/flow/constraint.sdc" CORNER_ANTENNA="$timing/${corner}_antenna.rpt" \
            openroad -no_init -no_splash -exit -threads $cores "$timing/corner.tcl" \
            > "$timing/$corner.log" 2>&1; then
        tail -n 20 "$timing/$corner.log" >&2
        fail "timing the $corner corner failed, see build/flow/timing/$corner.log"
    fi
    if grep -qE '^\[ERROR|^Warning: There (is|are) ' "$timing/$corner.log"; then
        fail "errors or unconstrained ports in build/flow/timing/$corner.log"
    fi
done

# Read one number from a report
read_one() {
    local pattern=$1 file=$2 found
    found=$(sed -nE "s/$pattern/\1/p" "$file")
    [[ "$found" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no single value for '$pattern' in ${file#$root/}"
    echo "$found"
}

# Count the violations
# An empty DRC report is only trusted where the router's last count agrees with it.
drc=$(grep -cE '^\s*violation type:' "$reports/5_route_drc.rpt" || true)
routed=$(sed -nE 's/^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$/\1/p' \
    "$work/logs/ihp-sg13g2/sar_ctrl/base/5_2_route.log" | tail -n 1)
[ "$routed" = "$drc" ] || fail "the DRC report holds $drc violations and the router counted '${routed}'"
antenna=$(read_one '^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$' "$timing/slow.log")
unrouted=$(read_one '^unrouted nets ([0-9]+)$' "$timing/slow.log")
echo "flow: $drc routing DRC, $antenna antenna and $unrouted unrouted"

# Take the worst slack of both corners
setup=()
hold=()
for corner in slow fast; do
    worst_setup=$(read_one '^worst slack max (\S+)$' "$timing/$corner.log")
    worst_hold=$(read_one '^worst slack min (\S+)$' "$timing/$corner.log")
    setup+=("$worst_setup")
    hold+=("$worst_hold")
    echo "flow: $corner setup $worst_setup ns, hold $worst_hold ns"
done

echo "violations = $(( drc + antenna + unrouted ))"
echo "setup_slack_ns = $(printf '%s\n' "${setup[@]}" | sort -g | head -n 1)"
echo "hold_slack_ns = $(printf '%s\n' "${hold[@]}" | sort -g | head -n 1)"
