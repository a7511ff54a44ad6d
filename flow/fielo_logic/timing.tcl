# Setup and hold at the slow and fast corners
source [file join [file dirname [info script]] load.tcl]
load_routed {slow fast}

foreach corner {slow fast} {
  puts "fielo setup_slack_ns $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts "fielo hold_slack_ns $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
  report_checks -path_delay max -corner $corner -format full_clock_expanded
  report_checks -path_delay min -corner $corner -format full_clock_expanded
}

# the false-wake count's crossing and the asynchronous levels, each under its own bound
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -from [get_clocks clk_s] -to [get_clocks sclk]
  report_checks -path_delay max -corner $corner -from [get_ports {carrier clear}]
}

check_setup -verbose
report_check_types -max_slew -max_capacitance -violators
