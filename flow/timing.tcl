source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# slack at each corner
foreach corner $::env(CORNERS) {
    puts [format "flow_result %s setup_ns %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "flow_result %s hold_ns %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
    > $::env(REPORTS_DIR)/logic_paths.rpt

# antennas and area
puts [format "flow_result block antenna_nets %d" [check_antennas -report_file $::env(REPORTS_DIR)/logic_antennas.rpt]]
set block [ord::get_db_block]
set core [$block getCoreArea]
set um [expr {double([$block getDbUnitsPerMicron])}]
puts [format "flow_result block core_area_um2 %.1f" \
    [expr {[$core dx] / $um * [$core dy] / $um}]]
report_design_area
