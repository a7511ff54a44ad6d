# Power in receive mode at 1.8 V and 25 C. It has a session of its own because, with the
# slow and fast corners loaded beside it, OpenSTA gave a typical leakage 70 times higher.
source [file join [file dirname [info script]] load.tcl]
load_routed typical

# Receive mode: test_en low, cnt and sclk still, the reset released, the settings held,
# the carrier high and clear low. OpenSTA takes no activity on a clock's port, so the
# counter's clocks are removed first.
delete_clock [get_clocks {cnt sclk}]
set_power_activity -input_ports [get_ports {cnt sclk test_en gate rst_n carrier clear}] -density 0
set_power_activity -input_ports [get_ports {word* length* errors* alternating* doubled}] -density 0
set_power_activity -input_ports [get_ports data] -density 0.0005

report_power -corner typical
lassign [sta::design_power [sta::find_scene typical]] internal switching leakage total
puts "fielo power_w typical [format %.6e $total]"
