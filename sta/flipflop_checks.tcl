# OpenSTA's worst setup and hold check of every endpoint, for the calculator's comparison
# (architecture §7). The design comes from the environment: ARCDELAY_LIB, ARCDELAY_VERILOG,
# ARCDELAY_TOP and ARCDELAY_SDC. Run as `sta -no_init -no_splash -exit sta/flipflop_checks.tcl`.
read_liberty $env(ARCDELAY_LIB)
read_verilog $env(ARCDELAY_VERILOG)
link_design $env(ARCDELAY_TOP)
read_sdc $env(ARCDELAY_SDC)
report_checks -path_delay max -format end -digits 4 -group_path_count 100000
report_checks -path_delay min -format end -digits 4 -group_path_count 100000
