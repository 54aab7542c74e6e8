# mr_ctrl at 50 MHz

current_design mr_ctrl

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# surroundings inside the macro
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# Port budgets count from the mean clock arrival at the registers, so they
# stay right once the tree is built. The SDC is read again after the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n is released by the chip's own reset synchroniser on clk, so its
# release is timed like any other input (recovery and removal).
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 0.3 $inputs
set_output_delay {*}$outside -max 6.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
