# The latches open at clk's fall, 1 ns after the rise that launches every input.
create_clock -name clk -period 2 [get_ports clk]
set_input_delay 1.01 -clock clk [get_ports {da dc}]
set_input_delay 0.99 -clock clk [get_ports {db dd}]
set_output_delay 0.3 -clock clk [all_outputs]
