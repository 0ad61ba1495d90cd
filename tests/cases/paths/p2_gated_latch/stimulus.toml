# p2_gated_latch in SPICE: en is high from the start, so that f1 turns the clock gate on in cycle
# 0 and l1 takes din's first level in cycle 1. din rises in cycle 2 and falls in cycle 4; en falls
# in cycle 5 (the gate turns off in cycle 6) and rises in cycle 7 (on again in cycle 8). l1's
# paths start at its gated opening in the cycle of din's edge, l2's and dout's at l1's opening
# in the same cycle, and GATE's at f1's clock a cycle after en's edge.
periods = 9

[[input]]
port = "en"
initial = 1
cycles = [5, 7]

[[input]]
port = "din"
initial = 0
cycles = [2, 4]

[[path]]
to = "l1/D"
edge = "rise"
cycle = 2

[[path]]
to = "l2/D"
edge = "fall"
cycle = 2

[[path]]
to = "dout"
edge = "fall"
cycle = 2

[[path]]
to = "l1/D"
edge = "fall"
cycle = 4

[[path]]
to = "l2/D"
edge = "rise"
cycle = 4

[[path]]
to = "dout"
edge = "rise"
cycle = 4

[[path]]
to = "g1/GATE"
edge = "fall"
cycle = 6

[[path]]
to = "g1/GATE"
edge = "rise"
cycle = 8
