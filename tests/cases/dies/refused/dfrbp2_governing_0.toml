# refused die (read, then refused by the checks against the grid): die_a with governing = 0: the dfrbp_2 master is governed by stored 1 at every grid point
v_ro = 0.45

[ring]
cell = "sg13g2_inv_1"
stages = 19
f_mhz = 12.78723

[retention]
latch = "dfrbp2"
vdr_mv = 121.5810
governing = 0
