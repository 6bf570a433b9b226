current_design sequencer

set period 500
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the 5% derate covers the gap between the Liberty corners and the macro's supply and temperature range
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN may be high only from 20 to 250 ns after a rising edge
set_input_delay -clock clk -min 20 [get_ports EN]
set_input_delay -clock clk -max 250 [get_ports EN]

# RST_N and TEST only clear the reset synchroniser, asynchronously
set_false_path -from [get_ports {RST_N TEST}]

set_output_delay -clock clk 0 [get_ports {EN_BIAS STR BUF_EN READY}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {CLK EN}]
