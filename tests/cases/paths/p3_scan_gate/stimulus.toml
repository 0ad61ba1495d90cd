# p3_scan_gate in SPICE: se is high from the start, so that f1 turns the scan clock gate on in
# cycle 0 and both latches take din's first level by cycle 1. din rises in cycle 2 and falls in
# cycle 4; ge stays low; se falls in cycle 5 (the gate turns off in cycle 6) and rises in cycle 7 (on again in
# cycle 8). l1's and l2's paths start in the cycle of din's edge (l2's at l1's opening on the
# falling clock), dout's at l2's opening a cycle later, and SCE's at f1's clock a cycle after
# se's edge.
periods = 9

[[input]]
port = "se"
initial = 1
cycles = [5, 7]

[[input]]
port = "ge"
initial = 0
cycles = []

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
cycle = 3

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
cycle = 5

[[path]]
to = "g1/SCE"
edge = "fall"
cycle = 6

[[path]]
to = "g1/SCE"
edge = "rise"
cycle = 8
