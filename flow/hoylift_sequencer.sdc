current_design hoylift_sequencer

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# every input is asynchronous to clk and passes two flip-flops
set inputs [list [get_ports rst_n] [get_ports en] [get_ports prog] [get_ports vhv_ok]]
set_input_delay -clock clk -max 10 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
