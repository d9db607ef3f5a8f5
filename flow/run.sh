#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/march_bist/base
logs=$work/logs/ihp-sg13g2/march_bist/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# stock flow to detailed routing, from scratch every time
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
mkdir -p "$work/timing"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 route \
    > "$work/flow.log" 2>&1 || fail "ORFS failed, see $work/flow.log"
[ -f "$results/5_route.odb" ] || fail "no routed database in $results"

# router's violations and antenna nets after its last pass
metric() {
    value=$(sed -n "s/.*\"detailedroute__$1\": *\([0-9][0-9]*\).*/\1/p" "$logs/5_2_route.json" | tail -n 1)
    [ -n "$value" ] || fail "detailedroute__$1 missing from $logs/5_2_route.json"
    echo "$value"
}
[ -f "$logs/5_2_route.json" ] || fail "no metrics from detailed routing"
drc=$(metric route__drc_errors)
antenna=$(metric antenna__violating__nets)

cat > "$work/timing/sta.tcl" <<'EOF'
read_liberty $::env(LIBERTY)
read_db $::env(ODB)

# The kit's extraction rules are nominal only. Capacitance is taken 12% up at the slow corner and
# 12% down at the fast one, near the spread of the kit's max and min rule sets.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -cc_factor $::env(CAP_SCALE) -gndc_factor $::env(CAP_SCALE)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

set ::clock_tree_built 1
source $::env(SDC)
sta::set_recovery_removal_checks_enabled 1

if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
    error "constraints leave paths unchecked"
}
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
EOF

# each corner in a session of its own
slack() {
    awk -v name="$1" '$1 == name && NF == 2 && $2 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ && $2 > -1000 && $2 < 1000 {
        printf "%.4f\n", $2 }' "$work/timing/$2.log"
}
for corner in slow fast; do
    case $corner in
        slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.12 ;;
        fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.88 ;;
    esac
    LIBERTY=$platform/lib/$liberty ODB=$results/5_route.odb RCX_RULES=$platform/IHP_rcx_patterns.rules \
        CAP_SCALE=$scale SPEF=$work/timing/$corner.spef SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$work/timing/sta.tcl" > "$work/timing/$corner.log" 2>&1 \
        || fail "OpenSTA failed at $corner, see $work/timing/$corner.log"
    setup=$(slack setup_slack $corner)
    hold=$(slack hold_slack $corner)
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $work/timing/$corner.log"
    eval "setup_$corner=$setup hold_$corner=$hold"
done

echo "route_violations = $((drc + antenna))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
