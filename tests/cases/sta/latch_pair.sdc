# An ideal 0.8 ns clock; din comes late enough that the low latch borrows.
create_clock -name clk -period 0.8 [get_ports clk]
set_input_delay 0.45 -clock clk [get_ports din]
set_input_transition 0.05 [get_ports din]
set_output_delay 0.1 -clock clk [get_ports dout]
set_load 0.005 [get_ports dout]
