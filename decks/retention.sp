* {{title}}
* zerooffset-arcdelay deck template retention.sp (architecture §4.2): one latch as xdut.
* Writing: the supply is 1.20 V; the data and clock inputs are written through the pins.
* Then the supply ramps down to vret over trd, holds for th, and ramps back over tru.
* Every input that is high follows the supply (B sources v(VDD) * enable); every input that
* is low stays at 0 V. dcm = 1 puts the inputs in the hold state at t = 0 for the DC fold;
* .nodeset on the two storage nodes chooses the stored value there.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 method=gear
.param tw=10n trd={{t_ramp}} tru={{t_ramp}} th={{t_hold}} vret=0.1 dcm=0 dv=0 ns_d=0 ns_c=1.2
Vdd VDD 0 pwl(0 1.2 {3*tw} 1.2 {3*tw+trd} {vret} {3*tw+trd+th} {vret} {3*tw+trd+th+tru} 1.2)
Vss VSS 0 0
* den: the data while writing, low from 2 tw on (0 in the DC hold state).
Vden den 0 pwl(0 {dv*(1-dcm)} {2*tw} {dv*(1-dcm)} {2*tw+50p} 0)
Bd D 0 V=v(VDD)*v(den)
{{clock}}
xdut {{pins}} {{cell}}
.nodeset v(xdut.{{node_d}})={ns_d} v(xdut.{{node_c}})={ns_c}
.control
set num_threads=1
{{points}}
.endc
.end
