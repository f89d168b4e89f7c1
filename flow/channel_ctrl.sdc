# Channel controller constraints

set period 25.0
set port_delay [expr {0.2 * $period}]

# Clock the controller at 40 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Clock the edge counter from the comparator. The period is the closest
# spacing of edges that the count is held to, seven within one clock period.
set comp_period 3.5
create_clock -name comp -period $comp_period [get_ports comp]
set_clock_uncertainty 0.1 [get_clocks comp]

# Derate every cell and net by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the serial port and the configuration outputs against clk
set_input_delay -clock clk -max $port_delay [get_ports {sen sdi}]
set_input_delay -clock clk -min 1.0 [get_ports {sen sdi}]
set_output_delay -clock clk -max $port_delay [get_ports {sdo thr[*] enable}]
set_output_delay -clock clk -min 0.0 [get_ports {sdo thr[*] enable}]

# Bound the asynchronous reset; its release is synchronised inside, so it
# keeps no hold check
set_max_delay 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Bound the Gray-coded edge count into the synchroniser to one comparator
# period, so that its bits stay in order; the crossing keeps no hold check
set_max_delay $comp_period -ignore_clock_latency -from [get_clocks comp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks comp] -to [get_clocks clk]

# Bound the synchronised reset into the edge counter in the same way
set_max_delay $comp_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks comp]
set_false_path -hold -from [get_clocks clk] -to [get_clocks comp]

# Bound the hit output from the configuration registers; comp reaches it
# through its own clock network, which is not timed as data
set_max_delay 3.0 -to [get_ports hit]
