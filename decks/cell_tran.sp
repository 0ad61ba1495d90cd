* {{title}}
* zerooffset-arcdelay deck template cell_tran.sp: one kit cell as xdut, every input driven
* by an ideal straight-ramp PWL source whose edge times are named parameters, an ideal
* capacitor on each output. The .control loop sets a point's parameters (alterparam),
* re-reads the circuit (reset), then sets DELVTO on every MOS (reset drops instance alters),
* then runs the transient and prints "@ point name value". In place of the kit's netlist a deck
* can hold a subcircuit of the same name and ports (a series-gate twin), with no DELVTO alter.
.lib cornerMOSlv.lib mos_tt
{{netlist}}
.temp 25
.option reltol=1e-4 method=gear
.param vdd={{vdd}}
{{params}}
Vdd VDD 0 {vdd}
Vss VSS 0 0
{{sources}}
xdut {{pins}} {{cell}}
{{loads}}
.control
set num_threads=1
{{points}}
.endc
.end
