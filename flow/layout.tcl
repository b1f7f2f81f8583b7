# ============================================================================
# layout.tcl        antenna check and size of the routed logic
# ============================================================================

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)

read_db $results/6_final.odb
set block [ord::get_db_block]

# ---------------------------------------------------------------- antennas
set antenna_nets [check_antennas -report_file $reports/6_final_antennas.rpt]
if {![string is integer -strict $antenna_nets]} {
    error "check_antennas returned '$antenna_nets'"
}
puts "antenna_nets = $antenna_nets"

# ---------------------------------------------------------------- size
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts "cell_count = $cells"
puts [format "core_area_um2 = %.1f" $core_area]
