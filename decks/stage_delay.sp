* {{title}}
* zerooffset-arcdelay deck template stage_delay.sp: the hand check of architecture 8.3 for
* the ring, T = 2*19*t_pd. One sg13g2_inv_1 (xdut) as a ring stage sees it: driven by an
* sg13g2_inv_1 (xdrv, itself driven by an ideal 10 ps ramp) and loaded by one sg13g2_inv_1
* (xload), supply VDD = vro. The input rises at t1 and falls tgap later; tgap is long
* against any stage delay down to 0.3 V, so one deck serves every supply. Each point sets
* its supply (alterparam), re-reads the circuit (reset), sets DELVTO on every MOS of the
* three cells, runs the transient and prints "@ point tpd_rise", "tpd_fall" and their mean
* "tpd" (50 % of v(b) to 50 % of v(y), s).
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.option reltol=1e-4 method=gear
.param vro={{vro}}
.param tr={{tr}} t1={{t1}} tgap={{tgap}}
Vdd VDD 0 {vro}
Vss VSS 0 0
Vin a 0 pwl(0 0 {t1} 0 {t1+tr} {vro} {t1+tgap} {vro} {t1+tgap+tr} 0)
xdrv b a VDD VSS sg13g2_inv_1
xdut y b VDD VSS sg13g2_inv_1
xload z y VDD VSS sg13g2_inv_1
.control
set num_threads=1
{{points}}
.endc
.end
