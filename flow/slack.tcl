# Routed SAR logic timing

set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Load the routed block with its corners and its extraction
# The slow cells are timed cold and hot, since either can be the slower.
set corners {slow slow_hot fast}
read_db $results/6_final.odb
define_corners {*}$corners
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner slow_hot $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_spef $results/6_final.spef
read_sdc $::env(HOYSAR_ROOT)/flow/sar_logic.sdc
set_propagated_clock [all_clocks]

# Check that every path is constrained
# check_setup prints one line for each problem it finds.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops \
    -generated_clocks
set problems [string trim [sta::redirect_string_end]]
puts $problems
puts "constraint_problems = [expr {$problems eq "" ? 0 : [llength [split $problems "\n"]]}]"

# Report the worst paths and slacks of each corner
foreach corner $corners {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
      -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
      -fields {slew cap} -digits 3
  puts "setup_slack $corner = [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "hold_slack $corner = [format %.4f [sta::worst_slack -corner $corner -min]]"
}

# Report cells and area
report_design_area
puts "die_area_um = [ord::get_die_area]"
set logic_cells 0
foreach cell [get_cells *] {
  if {![string match {*tapvpwrvgnd*} [get_property $cell ref_name]] &&
      ![string match {*fill_*} [get_property $cell ref_name]] &&
      ![string match {*decap_*} [get_property $cell ref_name]]} {
    incr logic_cells
  }
}
puts "cell_count = [llength [get_cells *]]"
puts "logic_cell_count = $logic_cells"
