# OpenSTA's reports of the timed paths (architecture §7.6), read back by src/paths/opensta.cpp.
# The design comes from the environment: ARCDELAY_LIB, ARCDELAY_VERILOG, ARCDELAY_TOP,
# ARCDELAY_SDC, and ARCDELAY_PATHS, a list of {to|through PIN rise|fall}. Each report follows a
# line naming its request. Run as `sta -no_init -no_splash -exit sta/timed_paths.tcl`.
read_liberty $env(ARCDELAY_LIB)
read_verilog $env(ARCDELAY_VERILOG)
link_design $env(ARCDELAY_TOP)
read_sdc $env(ARCDELAY_SDC)

foreach request $env(ARCDELAY_PATHS) {
  lassign $request how pin edge
  puts "path $how $pin $edge"
  report_checks -path_delay max -${edge}_${how} $pin -format full_clock_expanded -digits 4
}
