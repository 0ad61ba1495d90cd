# A 0.8 ns clock propagated through the scan clock gate and the inverter after it, so that each
# latch opens at its own gated edge.
create_clock -name clk -period 0.8 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_delay 0.2 -clock clk [get_ports {se ge}]
set_input_delay 0.6 -clock clk [get_ports din]
set_input_transition 0.04 [get_ports {clk se ge din}]
set_output_delay 0.1 -clock clk [get_ports dout]
set_load 0.005 [get_ports dout]
