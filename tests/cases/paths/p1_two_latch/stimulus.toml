# p1_two_latch in SPICE: cycles 0 and 1 let both latches take din's first level, then din rises
# in cycle 2 and falls in cycle 4. Each [[path]] names the SPICE cycle that stands for the first
# period of OpenSTA's report of that path: l2's paths start at l1's opening in the same cycle,
# and dout's start at l2's opening a cycle later.
periods = 6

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
