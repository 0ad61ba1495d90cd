* Garbled: the second .subckt has no .ends.
.subckt good_inv y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=740.00n l=130.00n
XP0 y a vdd vdd sg13_lv_pmos w=1.12u l=130.00n
.ends good_inv

.subckt open_inv y a vdd vss
XN0 y a vss vss sg13_lv_nmos w=740.00n l=130.00n
XP0 y a vdd vdd sg13_lv_pmos w=1.12u l=130.00n
