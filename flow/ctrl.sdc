# Controller constraints

set period 16.0
set io_delay 4.0

# Clocks
create_clock -name clk -period $period [get_ports clk]
create_clock -name cnt_clk -period $period [get_ports cnt_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk -max $io_delay $register_inputs
set_input_delay -clock clk -min 0.0 $register_inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The Gray count crosses from cnt_clk to clk into a two-flop synchroniser. Its
# bits are bounded to one period so that at most one bit moves per sample, and
# the hold check between unrelated clocks is dropped.
set_max_delay $period -ignore_clock_latency -from [get_clocks cnt_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks cnt_clk] -to [get_clocks clk]

# The analog flags and the reset have no clock. They enter through two flops
# in each domain, so their paths keep a one-period bound and no hold check.
# The input delay on clk only makes them startpoints for that bound.
set async_inputs [get_ports {amp_hi pe rst_n}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay $period -from $async_inputs
set_false_path -hold -from $async_inputs
