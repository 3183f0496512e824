###############################################################################
# Created by write_sdc
###############################################################################
current_design daecol_cal
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_false_path -hold -from [get_ports {rst_n}]
set_max_delay -ignore_clock_latency -from [get_ports {rst_n}] 4.0000
set_load -pin_load 0.0100 [get_ports {trim[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
