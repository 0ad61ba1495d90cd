# Die die_a: sensor values simulated by `arcdelay sense die` (src/cli/main.cpp)
# at an offset kept in the truth file; do not edit. Commit 1e8d751455a9-dirty.
v_ro = 0.45

[ring]
cell = "sg13g2_inv_1"
stages = 19
f_mhz = 12.78723

[retention]
latch = "dlhq1"
vdr_mv = 82.8915
governing = 1
