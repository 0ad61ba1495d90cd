* Garbled: an element that is not an X instance inside a subcircuit (line 5).
.subckt rc_inv y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=740.00n l=130.00n
XP0 y a vdd vdd sg13_lv_pmos w=1.12u l=130.00n
R1 y vss 1k
.ends rc_inv
