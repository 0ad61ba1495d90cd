# A 0.8 ns clock propagated through the clock gate, so that l1 opens at the gated edge.
create_clock -name clk -period 0.8 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_delay 0.2 -clock clk [get_ports en]
set_input_delay 0.145 -clock clk [get_ports din]
set_input_transition 0.04 [get_ports {clk en din}]
set_output_delay 0.1 -clock clk [get_ports dout]
set_load 0.005 [get_ports dout]
