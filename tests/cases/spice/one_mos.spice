* One kit MOS in a subcircuit, sized as in sg13g2_inv_1, so that read_subckts, flatten_cell,
* delvto_alters and twin_subckt apply to it as to a kit cell (DELVTO path xdut.xm1).
.subckt one_nmos d g s b
XM1 d g s b sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends one_nmos

.subckt one_pmos d g s b
XM1 d g s b sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends one_pmos
