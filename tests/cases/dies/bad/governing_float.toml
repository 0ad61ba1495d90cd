# bad die: governing is a float, not an integer
v_ro = 0.45
[ring]
cell = "sg13g2_inv_1"
stages = 19
f_mhz = 11.7789
[retention]
latch = "dfrbp2"
vdr_mv = 135.474
governing = 1.0
