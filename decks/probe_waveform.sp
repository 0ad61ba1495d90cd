* zerooffset-arcdelay probe deck probe_waveform.sp: why a chain of sg13g2_inv_1 driven by an
* ideal ramp is timed late by Liberty in its first stages and right in its deep ones ("Timed
* paths as built", section 6). No make target runs it; at typ, from a folder holding the kit's
* .spiceinit:
*   ngspice -b decks/probe_waveform.sp
* (a) a chain of seven inverters at fanout 1, driven by a straight ramp of 40 ps 20-80 % (the
*     timed paths' set_input_transition): stage delays and 20-80 % slews;
* (b) the first stage's twin driven by the same ramp into a swept ideal capacitor;
* (a') the shape of the second and third stages' edges;
* (c) a straight ramp of the deep stages' 20-80 % slew (20.81 ps rising, 17.89 ps falling) into
*     a swept capacitor and into a real sg13g2_inv_1.
* A delay matched between (a) and (b) or (c) gives the capacitance that a straight ramp needs to
* stand for a real load under that stage's input waveform.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 method=gear
.param vdd=1.2 tt={40p/0.6} tr={20.81p/0.6} tf={17.89p/0.6} cl=3.0f
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin a0 0 pwl(0 0 100p 0 {100p+tt} {vdd} 600p {vdd} {600p+tt} 0)
Vdp d0 0 pwl(0 0 100p 0 {100p+tr} {vdd} 600p {vdd} {600p+tf} 0)
* (a)
x1 a1 a0 VDD VSS sg13g2_inv_1
x2 a2 a1 VDD VSS sg13g2_inv_1
x3 a3 a2 VDD VSS sg13g2_inv_1
x4 a4 a3 VDD VSS sg13g2_inv_1
x5 a5 a4 VDD VSS sg13g2_inv_1
x6 a6 a5 VDD VSS sg13g2_inv_1
x7 a7 a6 VDD VSS sg13g2_inv_1
* (b)
xb b1 a0 VDD VSS sg13g2_inv_1
Cb b1 0 {cl}
* (c)
xc c1 d0 VDD VSS sg13g2_inv_1
Cc c1 0 {cl}
xr r1 d0 VDD VSS sg13g2_inv_1
xrl r2 r1 VDD VSS sg13g2_inv_1
.control
set num_threads=1
tran 0.25p 1.1n
meas tran d1 trig v(a0) val=0.6 rise=1 targ v(a1) val=0.6 fall=1
meas tran d2 trig v(a1) val=0.6 fall=1 targ v(a2) val=0.6 rise=1
meas tran d3 trig v(a2) val=0.6 rise=1 targ v(a3) val=0.6 fall=1
meas tran d4 trig v(a3) val=0.6 fall=1 targ v(a4) val=0.6 rise=1
meas tran d5 trig v(a4) val=0.6 rise=1 targ v(a5) val=0.6 fall=1
meas tran d6 trig v(a5) val=0.6 fall=1 targ v(a6) val=0.6 rise=1
meas tran s1 trig v(a1) val=0.96 fall=1 targ v(a1) val=0.24 fall=1
meas tran s2 trig v(a2) val=0.24 rise=1 targ v(a2) val=0.96 rise=1
meas tran s3 trig v(a3) val=0.96 fall=1 targ v(a3) val=0.24 fall=1
meas tran s4 trig v(a4) val=0.24 rise=1 targ v(a4) val=0.96 rise=1
meas tran s5 trig v(a5) val=0.96 fall=1 targ v(a5) val=0.24 fall=1
meas tran rr trig v(d0) val=0.6 rise=1 targ v(r1) val=0.6 fall=1
meas tran rf trig v(d0) val=0.6 fall=1 targ v(r1) val=0.6 rise=1
echo "@ chain d1 $&d1 d2 $&d2 d3 $&d3 d4 $&d4 d5 $&d5 d6 $&d6"
echo "@ chain s1 $&s1 s2 $&s2 s3 $&s3 s4 $&s4 s5 $&s5"
meas tran r20 when v(a2)=0.24 rise=1
meas tran r50 when v(a2)=0.6 rise=1
meas tran r80 when v(a2)=0.96 rise=1
meas tran r95 when v(a2)=1.14 rise=1
meas tran f20 when v(a3)=0.96 fall=1
meas tran f50 when v(a3)=0.6 fall=1
meas tran f80 when v(a3)=0.24 fall=1
meas tran f95 when v(a3)=0.06 fall=1
let rs=r80-r20
let fs=f80-f20
let r50s=(r50-r20)/rs
let r95s=(r95-r20)/rs
let f50s=(f50-f20)/fs
let f95s=(f95-f20)/fs
echo "@ edge a2 rising: 50 % at $&r50s, 95 % at $&r95s of its 20-80 % time after 20 %"
echo "@ edge a3 falling: 50 % at $&f50s, 95 % at $&f95s of its 20-80 % time after 20 %"
echo "@ ramp-into-inv rise-in $&rr fall-in $&rf"
foreach c 2.4f 2.6f 2.8f 3.0f 3.2f 3.4f 3.6f 3.75f 4.0f 4.2f
  alterparam cl=$c
  reset
  tran 0.25p 1.1n
  meas tran bd trig v(a0) val=0.6 rise=1 targ v(b1) val=0.6 fall=1
  meas tran cd trig v(d0) val=0.6 rise=1 targ v(c1) val=0.6 fall=1
  meas tran ce trig v(d0) val=0.6 fall=1 targ v(c1) val=0.6 rise=1
  echo "@ cap $c first-stage $&bd deep-rise-in $&cd deep-fall-in $&ce"
end
quit
.endc
.end
