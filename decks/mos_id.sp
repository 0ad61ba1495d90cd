* {{title}}
* zerooffset-arcdelay deck template mos_id.sp: one kit MOS inside a one-device subcircuit
* (tests/cases/spice/one_mos.spice, or its series-gate twin) as xdut, source and bulk at 0 V,
* drain at V_DS = {{vds}} V, gate source vg swept by each point's dc command. The .control loop
* follows the protocol of architecture §3: reset, then the point's DELVTO alters, then the sweep,
* then "@ point name value" a result.
.lib cornerMOSlv.lib mos_tt
{{netlist}}
.temp 25
Vd d 0 {{vds}}
Vg g 0 0
xdut d g 0 0 {{cell}}
.control
set num_threads=1
{{points}}
.endc
.end
