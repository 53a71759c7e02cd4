current_design osc_track

# clk_ref 32 MHz
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: a fifth of the period outside
set inputs [delete_from_list [all_inputs] [get_ports clk_ref]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
set_input_delay -clock clk_ref -max 6.25 $inputs
set_input_delay -clock clk_ref -min 0 $inputs
set_output_delay -clock clk_ref -max 6.25 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]
