source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside 20 $inputs
set_output_delay {*}$outside 20 [all_outputs]
