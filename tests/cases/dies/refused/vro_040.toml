# refused die (read, then refused by the checks against the grid): die_a with v_ro = 0.40: the supply differs from the grid's V_RO
v_ro = 0.40

[ring]
cell = "sg13g2_inv_1"
stages = 19
f_mhz = 12.78723

[retention]
latch = "dfrbp2"
vdr_mv = 121.5810
governing = 1
