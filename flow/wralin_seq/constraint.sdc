current_design wralin_seq

# CLOCK
set period 31.25
create_clock -name clk -period $period [get_ports clk]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n en lin_en}]
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {rst_n en lin_en}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
# The enables drive the gate switches and bias stages of the amplifier.
set_load 0.05 [all_outputs]

# ASYNCHRONOUS CLEAR
# EN and RST_N clear every register without the clock. Their paths are held to one period
# and have no removal check, because the release is taken by the two-flop synchroniser and
# the counter's clock stays gated until the synchronised EN rises.
set_max_delay -ignore_clock_latency $period -from [get_ports {rst_n en}]
set_false_path -hold -from [get_ports {rst_n en}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
