# daecol_cal constraints, 200 MHz

create_clock -name clk -period 5.0 [get_ports clk]

# Environment
set user [get_ports {start cen we a[*] d[*]}]
set macro_side [get_ports {macro_cen macro_we macro_a[*] macro_d[*] trim[*]}]
set chip_side [get_ports {q[*] code_fail[*] busy done error}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets from the mean clock arrival at our registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# User side, from and to the chip's flops
set_input_delay {*}$outside -max 1.0 $user
set_input_delay {*}$outside -min 0.1 $user
set_output_delay {*}$outside -max 0.5 $chip_side
set_output_delay {*}$outside -min 0.0 $chip_side

# The macro latches its inputs at its own rising edge (setup 0.3 ns, hold 0.1 ns)
set_output_delay {*}$outside -max 0.3 $macro_side
set_output_delay {*}$outside -min -0.1 $macro_side

# Macro Q, at most 4.132 ns after the edge and held for 1.0 ns. The budget is the code-15 read at the slow corner,
# not the access limit at the calibrated code, because the search reads at code 15 first and TRIM is 15 after
# reset: the last Q bit to cross half the supply in the late bench's code-15 reads at ss, 85 C, the later of
# -20 C (4.092 ns) and 85 C, on commit 3520228
set_input_delay {*}$outside -max 4.132 [get_ports {macro_q[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {macro_q[*]}]

# rst_n is released by the chip's reset synchroniser about 1 ns after an edge, like the user inputs
set_input_delay {*}$outside -max 1.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# The reset is asynchronous here. In place of the clocked recovery check, its release must reach every flop
# within the cycle in which it starts.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]

# No hold or removal check on the asynchronous reset
set_false_path -hold -from [get_ports rst_n]
