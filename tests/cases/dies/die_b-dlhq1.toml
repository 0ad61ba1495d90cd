# Die die_b: sensor values simulated by `arcdelay sense die` (src/cli/main.cpp)
# at an offset kept in the truth file; do not edit. Commit 1e8d751455a9-dirty.
v_ro = 0.45

[ring]
cell = "sg13g2_inv_1"
stages = 19
f_mhz = 12.5125

[retention]
latch = "dlhq1"
vdr_mv = 110.6320
governing = 0
