# One ideal 500 MHz clock, inputs 0.3 ns after its rising edge.
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.3 -clock clk [get_ports din]
set_input_transition 0.05 [get_ports din]
set_output_delay 0.2 -clock clk [all_outputs]
set_load 0.01 [get_ports dout]
set_load 0.004 [get_ports tap]
