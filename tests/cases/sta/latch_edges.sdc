# One ideal 2 ns clock; dl is launched on its fall.
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.3 -clock clk [get_ports din]
set_input_delay 0.35 -clock clk -clock_fall [get_ports dl]
set_input_transition 0.04 [get_ports {din dl}]
set_output_delay 0.2 -clock clk [all_outputs]
set_load 0.005 [all_outputs]
