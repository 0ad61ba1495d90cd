# clk is propagated through the inverter tree, with its high phase shorter than its low one.
# The board's clock vclk (virtual) times the inputs and outputs; its period is 1.5 times clk's.
create_clock -name clk -period 1.6 -waveform {0 0.7} [get_ports clk]
create_clock -name vclk -period 2.4
set_propagated_clock [get_clocks clk]
set_input_delay -max 0.4 -clock vclk -clock_fall [get_ports a]
set_input_delay -min 0.1 -clock vclk -clock_fall [get_ports a]
set_input_transition 0.08 [get_ports {a clk}]
set_output_delay 0.3 -clock vclk [get_ports y]
set_output_delay -min -0.05 -clock clk -clock_fall [get_ports z]
set_output_delay -max 0.25 -clock clk -clock_fall [get_ports z]
set_load 0.02 [all_outputs]
