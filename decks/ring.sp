* {{title}}
* zerooffset-arcdelay deck template ring.sp: the ring oscillator of architecture 4.1.
* Nineteen sg13g2_inv_1, x<k> drives n<k+1> and x18 drives n0, each loaded only by the
* next stage, supply VDD = vro. The .ic on n0 moves the operating point off the symmetric one
* (every node at the switching point), so the ring starts without uic. The .control loop sets
* a point's supply (alterparam), re-reads the circuit (reset), sets DELVTO on every MOS
* (reset drops instance alters), runs the transient with the step bound of the expected
* period and prints the times of two rising crossings of v(n0) through vro/2: "@ point ta"
* and "@ point tb".
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 method=gear
.param vro={{vro}}
Vdd VDD 0 {vro}
Vss VSS 0 0
x0 n1 n0 VDD VSS sg13g2_inv_1
x1 n2 n1 VDD VSS sg13g2_inv_1
x2 n3 n2 VDD VSS sg13g2_inv_1
x3 n4 n3 VDD VSS sg13g2_inv_1
x4 n5 n4 VDD VSS sg13g2_inv_1
x5 n6 n5 VDD VSS sg13g2_inv_1
x6 n7 n6 VDD VSS sg13g2_inv_1
x7 n8 n7 VDD VSS sg13g2_inv_1
x8 n9 n8 VDD VSS sg13g2_inv_1
x9 n10 n9 VDD VSS sg13g2_inv_1
x10 n11 n10 VDD VSS sg13g2_inv_1
x11 n12 n11 VDD VSS sg13g2_inv_1
x12 n13 n12 VDD VSS sg13g2_inv_1
x13 n14 n13 VDD VSS sg13g2_inv_1
x14 n15 n14 VDD VSS sg13g2_inv_1
x15 n16 n15 VDD VSS sg13g2_inv_1
x16 n17 n16 VDD VSS sg13g2_inv_1
x17 n18 n17 VDD VSS sg13g2_inv_1
x18 n0 n18 VDD VSS sg13g2_inv_1
.ic v(n0)=0
.control
set num_threads=1
{{points}}
.endc
.end
