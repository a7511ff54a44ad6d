# Timing at the slow and fast corners and power at the typical one, on the routed layout

define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(RESULTS_DIR)/5_route.sdc
set_propagated_clock [all_clocks]

# Parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/fielo_report.spef
read_spef $::env(RESULTS_DIR)/fielo_report.spef

# Timing
foreach corner {slow fast} {
  puts "fielo setup_slack_ns $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "fielo hold_slack_ns $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}
report_check_types -max_slew -max_capacitance -violators

# Receive mode: test_en low, cnt and sclk still, the reset released, the code held.
# OpenSTA takes no activity on a clock's port, so the counter's clocks are removed first.
delete_clock [get_clocks {cnt sclk}]
set_power_activity -input_ports [get_ports {cnt sclk test_en gate rst_n wake_code*}] -density 0
set_power_activity -input_ports [get_ports data] -density 0.0005

# Power at 1.8 V and 25 C
report_power -corner typical
lassign [sta::design_power [sta::find_scene typical]] internal switching leakage total
puts "fielo power_w typical [format %.6e $total]"
