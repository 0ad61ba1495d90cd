# OpenSTA's latch and clock-gating checks, for the calculator's comparison (architecture §7.6,
# §8.3). The design comes from the environment: ARCDELAY_LIB, ARCDELAY_VERILOG, ARCDELAY_TOP,
# ARCDELAY_SDC, and ARCDELAY_GATE_PINS, the clock gates' enable and test pins (OpenSTA has no
# query for them). Each report follows a line naming what it checks. Run as
# `sta -no_init -no_splash -exit sta/latch_checks.tcl`.
read_liberty $env(ARCDELAY_LIB)
read_verilog $env(ARCDELAY_VERILOG)
link_design $env(ARCDELAY_TOP)
read_sdc $env(ARCDELAY_SDC)

# Each latch's D on each edge: setup with its borrow
foreach pin [all_registers -level_sensitive -data_pins] {
  set name [get_full_name $pin]
  puts "latch $name rise"
  report_checks -path_delay max -rise_to $pin -format full_clock_expanded -digits 4
  puts "latch $name fall"
  report_checks -path_delay max -fall_to $pin -format full_clock_expanded -digits 4
}

# Each clock gate's enable: a clock-gating endpoint of its own
foreach name $env(ARCDELAY_GATE_PINS) {
  puts "clock_gating $name setup"
  report_checks -path_delay max -to [get_pins $name] -format full_clock_expanded -digits 4
  puts "clock_gating $name hold"
  report_checks -path_delay min -to [get_pins $name] -format full_clock_expanded -digits 4
}
