# regbus constraints

create_clock -name clk -period 2.0 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_delay 0.2 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0.2 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]
