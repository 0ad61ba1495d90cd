# Scan enable arrives late and slowly; data inputs have their own early and late delays.
set period 1.5
set data_inputs [list a b scan_in]
create_clock -name clk -period $period [get_ports clk]
set_input_delay -max [expr {$period * 0.3}] -clock clk [get_ports $data_inputs]
set_input_delay -min 0.05 -clock clk [get_ports $data_inputs]
set_input_delay 0.4 -clock clk [get_ports scan_enable]
set_input_transition 0.12 [get_ports scan_enable]
set_input_transition 0.03 [get_ports {a b scan_in}]
foreach port [all_outputs] {
  set_output_delay 0.1 -clock clk $port
}
set_load 0.006 [all_outputs]
