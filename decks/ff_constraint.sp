* {{title}}
* zerooffset-arcdelay deck template ff_constraint.sp (architecture §6.4): one kit
* flip-flop as xdut, every input driven by an ideal straight-ramp PWL source, an ideal capacitor
* on each output. A write phase first sets Q to its old value: a fast clock edge pair with the
* constrained pin at its old level (setup, hold, recovery, removal), a clock edge (pair) and a
* data move (clock pulses), or the release of the other asynchronous pin (clear and preset
* pulses). A recovery or removal is also searched, in a job of its own, from the operating point
* with its pin asserted and no clock pair. The clock's active edge has its 50 % at tc, the
* constrained edge at tc - sep (setup, recovery) or tc + sep (hold, removal); a pulse leads at tc
* and trails at tc + sep, its trailing ramp a second source in series. ttc and ttr are the
* constrained and related ramps, 0-100 % (slew / 0.6). Q is judged only after the write phase.
* The .control loop searches each point on the grid sep = k x 0.25 ps: it seeds the bracket from
* the job's previous point, proves its clean end and then its disturbed end (a failed proof
* widens it), and narrows it by regula falsi on the criterion's measure or by halving. Each trial
* sets tc so that its first edge starts just after the write phase, then alterparam k, reset,
* DELVTO alters, tran, meas and echo "@ point name value". In place of the kit's netlist a deck
* can hold a subcircuit of the same name and ports (a series-gate twin); it then has no DELVTO
* alter.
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
