# The latches open at clk's rise and close at its fall, 1 ns later.
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 0.949 -clock clk [get_ports dj]
set_input_delay 0.951 -clock clk [get_ports dk]
set_output_delay 0.3 -clock clk [all_outputs]
