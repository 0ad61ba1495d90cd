* {{title}}
* zerooffset-arcdelay deck template ff_constraint.sp (architecture §6.4): one kit
* flip-flop as xdut, every input driven by an ideal straight-ramp PWL source, an ideal capacitor
* on each output. A write phase first sets Q to its old value: a fast clock edge pair with the
* constrained pin at its old level (setup, hold, recovery, removal), a clock edge (pair) and a
* data move (clock pulses), or the release of the other asynchronous pin (clear and preset
* pulses). The separation under search is sep = s0 + k*ds: the clock's active edge has its 50 %
* at tc, the constrained edge at tc - sep (setup, recovery) or tc + sep (hold, removal); a pulse
* leads at tc and trails at tc + sep, its trailing ramp a second source in series. ttc and ttr
* are the constrained and related ramps, 0-100 % (slew / 0.6). Q is judged only after the write
* phase. The .control loop proves each point's bracket (k at its clean end, then k = 0) and
* bisects on k, each trial being alterparam k, reset, DELVTO alters, tran, meas and
* echo "@ point name value". In place of the kit's netlist a deck can hold a subcircuit of the
* same name and ports (a series-gate twin); it then has no DELVTO alter.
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
