current_design trim_reg

# ORFS takes the abc target from the clk_period line
set clk_period 20.0
create_clock -name load -period $clk_period [get_ports load]
set_clock_uncertainty 0.1 [get_clocks load]

# tester pins change 1 to 5 ns after a load edge
set inputs [delete_from_list [all_inputs] [get_ports load]]
set_input_delay -clock load -max 5.0 $inputs
set_input_delay -clock load -min 1.0 $inputs

# codes into the bias cells, settled within half a period
set_output_delay -clock load -max 10.0 [all_outputs]
set_output_delay -clock load -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
