# ============================================================================
# timing.tcl        routed timing of the self-test logic at one corner
# ============================================================================

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set spef    $reports/6_final_$corner.spef

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb

# ---------------------------------------------------------------- parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $spef

# The SDC is read before the SPEF, because a load set after the SPEF is
# timed wrongly until the SPEF is read again.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

# ---------------------------------------------------------------- checks
report_parasitic_annotation -report_unannotated > $reports/annotation_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 3 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 3 > $reports/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $reports/electrical_$corner.rpt

# ---------------------------------------------------------------- figures
# An unconstrained design reports an infinite slack, which is no pass.
foreach {name side} {setup -max hold -min} {
    set slack [worst_slack $side]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        error "no constrained $name path at $corner (worst slack $slack)"
    }
    puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}
