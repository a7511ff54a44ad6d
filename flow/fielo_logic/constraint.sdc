# fielo_logic: three unrelated clocks and the ports around them

# Clocks
create_clock -name cnt -period 10 [get_ports cnt]
create_clock -name clk_s -period 2000 -waveform {1000 2000} [get_ports clk_s]
create_clock -name sclk -period 1000 [get_ports sclk]

# The ILRO, the slicer's bit clock and the tester's readout clock share no source. clk_s
# and sclk stay in one group only so that the false-wake count's crossing below is timed:
# a clock group would cut it, and an SDC false path outranks any max delay.
set_clock_groups -asynchronous -group cnt -group {clk_s sclk}

set_clock_uncertainty 0.2 [all_clocks]

# Five percent on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The slicer decides on the rising edge of clk_s and the detector takes data on the falling
# one. The settings come from the SoC's register file and are static while it listens.
set_input_delay -clock clk_s -max 200 [get_ports {data word[*] length[*] errors[*] alternating[*] doubled}]
set_input_delay -clock clk_s -min 0 [get_ports {data word[*] length[*] errors[*] alternating[*] doubled}]

# carrier and clear are asynchronous levels, each sampled by one flop on the rising edge of
# clk_s and used half a bit later. We bound the port-to-flop delay and take no hold check.
set_max_delay 20 -from [get_ports {carrier clear}]
set_false_path -hold -from [get_ports {carrier clear}]

# settle, hold and wake are levels for the PLL, the average and the system, and nothing
# samples them on clk_s. A bound from the register, not an output delay, also leaves room
# for the reset's own path through settle.
set_max_delay 100 -to [get_ports {settle hold wake}]

# The false-wake count crosses from clk_s to sclk Gray-coded, so at most one bit moves at a
# time and two flops in the sclk domain give the old or the new value. Its only timing need
# is a skew well under the time between two counts, at least six bits (12 us): we bound each
# bit's path to 20 ns without the clocks' edges, and its hold against an unrelated clock
# means nothing.
set_max_delay 20 -ignore_clock_latency -from [get_clocks clk_s] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks clk_s] -to [get_clocks sclk]
set_false_path -from [get_clocks sclk] -to [get_clocks clk_s]

# The tester samples sdo on its next sclk edge
set_output_delay -clock sclk -max 200 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# gate and test_en reach only the first flops of the two gate synchronisers, so no edge of
# any clock can time them
set_false_path -from [get_ports {gate test_en}]

# rst_n is released at any time against every clock. Its release is safe because the first
# edge after it moves at most settle_count's lowest bit and the flops that sample an
# asynchronous input anyway (carrier, clear, the gate), so we bound the reset tree's delay
# and take no hold or removal check.
set_max_delay 20 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
