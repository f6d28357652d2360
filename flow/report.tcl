# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(FLOW_RESULTS)/5_route.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# ROUTING AND ANTENNAS
# Checked before extraction, which reorders the wires and leaves check_drc reading false shorts
drt::check_drc -output_file $::env(FLOW_REPORTS)/check_drc.rpt
puts "flow drc_report $::env(FLOW_REPORTS)/check_drc.rpt"
puts "flow antenna [check_antennas]"

# PARASITICS
# One set of extraction rules serves both corners, as in the flow's own final report
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $::env(FLOW_RESULTS)/5_route.spef
read_spef $::env(FLOW_RESULTS)/5_route.spef

# SLACK
foreach corner {slow fast} {
  puts "flow setup $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "flow hold $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}
puts "flow period [format %.4f [get_property [lindex [all_clocks] 0] period]]"
puts "flow electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"

# CELLS
set logic 0
set physical 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] in {CORE CORE_TIEHIGH CORE_TIELOW BLOCK}} {
    incr logic
  } else {
    incr physical
  }
}
puts "flow cells $logic $physical"
puts "flow done"
