* Subcircuits nested 21 deep: lvl0 holds lvl1, ..., lvl20 holds lvl21, which holds one
* NMOS. From lvl1 the device is 20 levels down (flattens); from lvl0, 21 (fails).
* The flattener's limit is 20 (src/spice/kit.cpp).
.subckt lvl0 d g s b
X1 d g s b lvl1
.ends lvl0
.subckt lvl1 d g s b
X1 d g s b lvl2
.ends lvl1
.subckt lvl2 d g s b
X1 d g s b lvl3
.ends lvl2
.subckt lvl3 d g s b
X1 d g s b lvl4
.ends lvl3
.subckt lvl4 d g s b
X1 d g s b lvl5
.ends lvl4
.subckt lvl5 d g s b
X1 d g s b lvl6
.ends lvl5
.subckt lvl6 d g s b
X1 d g s b lvl7
.ends lvl6
.subckt lvl7 d g s b
X1 d g s b lvl8
.ends lvl7
.subckt lvl8 d g s b
X1 d g s b lvl9
.ends lvl8
.subckt lvl9 d g s b
X1 d g s b lvl10
.ends lvl9
.subckt lvl10 d g s b
X1 d g s b lvl11
.ends lvl10
.subckt lvl11 d g s b
X1 d g s b lvl12
.ends lvl11
.subckt lvl12 d g s b
X1 d g s b lvl13
.ends lvl12
.subckt lvl13 d g s b
X1 d g s b lvl14
.ends lvl13
.subckt lvl14 d g s b
X1 d g s b lvl15
.ends lvl14
.subckt lvl15 d g s b
X1 d g s b lvl16
.ends lvl15
.subckt lvl16 d g s b
X1 d g s b lvl17
.ends lvl16
.subckt lvl17 d g s b
X1 d g s b lvl18
.ends lvl17
.subckt lvl18 d g s b
X1 d g s b lvl19
.ends lvl18
.subckt lvl19 d g s b
X1 d g s b lvl20
.ends lvl19
.subckt lvl20 d g s b
X1 d g s b lvl21
.ends lvl20
.subckt lvl21 d g s b
XM1 d g s b sg13_lv_nmos w=740.00n l=130.00n
.ends lvl21
