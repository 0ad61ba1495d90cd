# refused die (read, then refused by the checks against the grid): die_a with f_mhz = 30.0: F lies above the grid's range
v_ro = 0.45

[ring]
cell = "sg13g2_inv_1"
stages = 19
f_mhz = 30.0

[retention]
latch = "dfrbp2"
vdr_mv = 121.5810
governing = 1
