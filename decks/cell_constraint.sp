* {{title}}
* zerooffset-arcdelay deck template cell_constraint.sp (architecture §6.4): one
* kit cell as xdut, every input driven by an ideal straight-ramp PWL source, an ideal capacitor on
* each output. The separation under search is the parameter sep = s0 + k*ds: the related edge
* (the closing edge of a latch, or of a clock gate's enable latch) has its 50 % at tc, the
* constrained edge at tc - sep (setup, recovery) or tc + sep (hold, removal); a pulse leads at tc
* and trails at tc + sep, its trailing ramp a second source in series (two ideal ramps
* superposed). ttc and ttr are the constrained and related ramps, 0-100 % (slew / 0.6). A
* recovery or removal is searched from the operating point with the clear asserted and, in a job
* of its own, after a write pulse (the enable closes and opens again with the clear asserted).
* The .control loop searches each point on the grid sep = k x 0.25 ps: it seeds the bracket from
* the job's previous point, proves its clean end and then its disturbed end (a failed proof
* widens it), and narrows it by regula falsi on the criterion's measure or by halving. Each trial
* sets tc so that its first edge starts at the same time, then alterparam k, reset (which drops
* instance alters), DELVTO alters, tran, meas and echo "@ point name value". In place of the kit's
* netlist a deck can hold a subcircuit of the same name and ports (a series-gate twin); it then
* has no DELVTO alter.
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
