* A SPICE file with a line that is only a ';' comment inside a subcircuit (zerooffset-arcdelay
* test case of the kit reader).
.subckt semi_inv Y A VDD VSS
; a comment line
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
