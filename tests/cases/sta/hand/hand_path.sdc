# The clock is propagated so that the clock pins see the port's 30 ps slew, inside the grid.
create_clock -name clk -period 0.5 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.03 [get_ports clk]
set_input_transition 0.04 [get_ports din]
set_input_delay 0.2 -clock clk [get_ports din]
set_output_delay 0.25 -clock clk [get_ports dout]
set_load 0.006 [get_ports dout]
