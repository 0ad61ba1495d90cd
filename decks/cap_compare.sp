* {{title}}
* zerooffset-arcdelay deck template cap_compare.sp: an input pin's capacitance two ways in one
* circuit, set beside the characteriser's charge over swing, the other inputs held at one side
* state, each output loaded by cl.
* (d) A fixed current i0, switched on at t0, charges the pin of xd from 0 V (and discharges the
*     pin of xe from the supply); the time to cross the far rail is matched against the same
*     current into the swept ideal capacitors cd and ce.
* (a) One ideal ramp vin (0-100 % in ttd) drives, through the resistor r, the pin of xa and the
*     swept ideal capacitor cb; the delays from vin's 50 % to each node's 50 % are matched.
* The .control loop runs one transient a value of c (alterparam c) and prints
* "@ point name value". The 1e8 ohm resistors fix the DC level of the current-driven nodes; the
* same resistors on cd and ce take the same current from them. The gate leaks: with 1e12 ohm the
* pin of xd sat near 0.6 V before t0, with 1e9 ohm at 13 mV (runs of this deck).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 method=gear
.param vdd={{vdd}} r={{r}} c=1f ttd={{ttd}} t0={{t0}} t1={{t1}} cl={{cl}} i0={{i0}}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin vin 0 pwl(0 0 {t0} 0 {t0+ttd} {vdd} {t1} {vdd} {t1+ttd} 0)
Ra vin pin_a {r}
Rb vin cb {r}
Cb cb 0 {c}
Id 0 pin_d pwl(0 0 {t0} 0 {t0+1p} {i0})
Rd pin_d 0 1e8
Idc 0 cd pwl(0 0 {t0} 0 {t0+1p} {i0})
Rdc cd 0 1e8
Cd cd 0 {c}
Ie pin_e 0 pwl(0 0 {t0} 0 {t0+1p} {i0})
Re pin_e VDD 1e8
Iec ce 0 pwl(0 0 {t0} 0 {t0+1p} {i0})
Rec ce VDD 1e8
Ce ce 0 {c}
{{sides}}
xa {{pins_a}} {{cell}}
xd {{pins_d}} {{cell}}
xe {{pins_e}} {{cell}}
{{loads}}
.control
set num_threads=1
{{points}}
.endc
.end
