* {{title}}
* zerooffset-arcdelay deck template path_tran.sp: a whole design of kit cells instanced from its
* netlist with no wires, the clock and every input driven by ideal straight-ramp PWL sources from
* the SDC and the stimulus file, set_load on the outputs. The .control loop re-reads the circuit
* (reset) at each point, sets DELVTO on every MOS (reset drops instance alters), runs the
* transient and prints the 50 % crossings as "@ point name value".
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 method=gear
.param vdd={{vdd}}
Vdd vdd 0 {vdd}
Vss vss 0 0
{{sources}}
{{loads}}
{{instances}}
.control
set num_threads=1
{{points}}
.endc
.end
