# The calculator as built

`arcdelay time` times a structural netlist of the characterised cells against an SDC, with the
project's Liberty, and follows OpenSTA wherever OpenSTA defines the answer (architecture §7).
We read the three files, build a graph with a node for every pin, compute loads, slews and arc
delays, propagate late and early arrivals under the clock edge that launched them, and check
each register and output against the capture edge that OpenSTA's relations give. It times
flip-flops, transparent latches with time borrowing, integrated clock gates and outputs.

    arcdelay time --lib liberty/typ/arcdelay_typ.lib --verilog tests/cases/sta/ff_chain.v \
      --top ff_chain --sdc tests/cases/sta/ff_chain.sdc --json build/ff_chain.json

## 1. Reading the design

The Liberty is read by src/liberty/library.cpp: pins with direction, capacitance, function, the
clock attribute and the clock-gate pin attributes, the ff and latch groups, and every timing
group with its timing_type,
timing_sense, `when` and tables. A related_pin that names several pins gives one group each. The
calculator works in the library's units and takes only libraries in 1ns and (1,pf), so SDC
values are read in ns and pF, as OpenSTA reads them.

The netlist goes through Yosys as a subprocess, in a temporary folder of its own:

    read_liberty -lib LIB; read_verilog FILE; hierarchy -check -top TOP; write_json OUT

A Yosys failure comes back with Yosys's ERROR lines and the Verilog file named first. In the
JSON, an instance of a Yosys primitive or of a module of the design (the calculator times flat
netlists), an inout port and a multi-bit instance pin are errors. Tie-offs (`1'b0`, `1'b1`) are
kept as constants. A cell that the library lacks or that has no timing groups is an error naming
the instance. So is a cell with more than one ff or latch group, a statetable cell that is not a
clock gate, and a latch whose enable is not one pin or its inverse, has no edge arc to Q on its
opening edge, or is held constant (OpenSTA would keep that latch open or closed).

The SDC is evaluated by a safe Tcl interpreter, so an SDC can use variables, lists, `expr`,
`foreach` and `proc`, but cannot reach files or processes. Exactly these commands are defined:

| command | options and arguments |
|---|---|
| create_clock | -name, -period (required), -waveform {rise fall}; source ports or pins, none for a virtual clock |
| set_input_delay, set_output_delay | -clock (required), -clock_fall, -max, -min; a delay and ports |
| set_input_transition | -rise, -fall, -max, -min; a transition and input ports |
| set_load | -max, -min, -pin_load; a capacitance and ports |
| set_propagated_clock | clocks, or the ports and pins that are their sources |
| get_ports, get_pins, get_clocks | glob patterns; an exact name is tried first, so `d[0]` needs no escaping |
| all_inputs, all_outputs, all_clocks | none |

Any other command, an option a command does not take, a pattern that matches nothing and any
Tcl error stop the run with FILE:LINE. For an error raised by one of our commands the line is
Tcl's own record of that command (`info frame`), so an unknown port inside a `foreach` body is
reported at its own line. For other Tcl errors it is the line of the outermost command plus the
offsets of the bodies in errorInfo. A bare name stands for a port, a pin where it holds a `/`,
and a clock after -clock or in set_propagated_clock.

An input delay on a clock's own source port (as `set_input_delay 0.3 -clock clk [all_inputs]`
gives) is left out with a warning, as OpenSTA does with its warning 441. Without -max or -min a
delay, transition or load holds for both analyses. A port with only -max has no early arrival,
so it takes part in no hold check, as in OpenSTA.

## 2. Graph, constants and delays

Nodes are the ports and every input and output pin of every instance. Arcs are the wires (a
net's driver to each load, no delay, the slew passed on), the combinational groups with their
timing_sense, and the rising_edge and falling_edge groups from a register's clock pin to its
outputs. In a latch the combinational group from its data_in pin is the latch's D to Q arc, a
kind of its own (section 4). The tables present decide which output edges an arc carries.
Clear and preset groups are kept but off, as in OpenSTA by default
(`sta_preset_clear_arcs_enabled`); their pins are checked by recovery and removal. Setup, hold,
recovery and removal groups become checks of their pin against the related pin's edge. A
latch's setup and hold must be on its closing edge. A loop of arcs is an error naming its pins,
unless latch D to Q arcs close it (section 4.3).

Constants start at the tie-offs and pass through wires and through each output's function in
three values. An arc or check is switched off where one of its two pins is constant, or where
its `when` evaluates to 0 with the instance's constants (0 & X is 0). The report lists what was
switched off and why.

The load of a driving pin is the sum of the capacitances of the pins on its net plus set_load
of the ports on it. There are no wires. Slews of input ports come from set_input_transition, 0
where none is given. Every other pin keeps one slew an edge, the largest that any of its arcs
gives for late analysis and the least for early analysis, whichever arc carries the worst
arrival (design review C5). Delays of late and early analysis each use their own slews. A
register clock pin reached by an ideal clock is seen by its launch arcs and its checks with the
ideal clock's slew, which is 0 because set_clock_transition is not taken. The clock network's
own pins keep their computed slews, as in OpenSTA.

NLDM tables are looked up with src/liberty/lookup.cpp (bilinear inside, linear extrapolation
outside), each axis taken from the variable that its template names: input_net_transition and
total_output_net_capacitance for delays, constrained_pin_transition (the data pin's slew) and
related_pin_transition (the clock pin's) for checks.

## 3. Arrivals

Arrivals are kept per pin, edge and analysis under a tag, the clock edge at the clock's source
that launched them, marked as clock or data. Clock tags start at each clock's sources at the
waveform's edge times. They pass through wires and combinational arcs without delay for an
ideal clock and with the arcs' delays for a propagated one, so a flip-flop behind one inverter
sees `clk` falling as its rising edge (OpenSTA's `clk'`). At a register's clock pin a launch
arc turns a clock tag into a data tag of the same edge, and so does a latch's enable arc. Input
delays start data tags at the clock edge plus the delay. The late arrival is the latest, the
early one the earliest. Through a latch's D to Q arc only late arrivals pass, and only while the
latch is open (section 4).

The clock gates sg13g2_lgcp_1 and sg13g2_slgcp_1 have one delay arc, CLK to GCLK, positive unate.
A clock passes through it like any combinational arc, with its delay where the clock is
propagated, so a latch on GCLK opens at the gated edge, CLK's edge plus the gate's delay.

## 4. Latches and time borrowing

A latch's enable opens it on one edge and closes it on the other. sg13g2_dlhq_1 (enable `GATE`)
is open while GATE is high, sg13g2_dllrq_1 (enable `!GATE_N`) while GATE_N is low. The opening
edge must be the edge of the latch's arc from the enable to Q (rising_edge, falling_edge).

### 4.1 Which edges

We take OpenSTA's latch relation. For data launched by a clock edge, the setup is captured at
the first closing edge later than the launch, and the latch opens at the opening edge just
before that one, which may be the launching edge itself. On a 2 ns clock with its fall at 1 ns:

| latch | data launched by | t_o | t_c |
|---|---|---|---|
| open while clk is high | clk's rise at 0 | 0 | 1 |
| open while clk is high | clk's fall at 1 | 2 | 3 |
| open while clk is low | clk's rise at 0 | 1 | 2 |
| open while clk is low | clk's fall at 1 | 1 | 2 |

The first row is design review C1: data from a rise-launched flip-flop borrows from the opening
at 0, rather than waiting for an opening at 2 ns. t_o and t_c carry the enable's clock latency
at the latch pin, which OpenSTA prints as its "clock latency difference". The hold check is an
ordinary hold on the closing edge, and so it lands one period before the setup's closing edge.
The edges come from the clock tags at the enable pin. A latch opened by more than one clock edge
is refused, because OpenSTA would take whichever it finds first.

### 4.2 Borrow

With t_su the setup time on the closing edge (at D's slew and the enable's, as for a flip-flop)
and a_D the late arrival at D, eqs. (5) to (7) give, with OpenSTA's slacks:

| a_D | borrow | setup slack | late arrival at Q |
|---|---|---|---|
| a_D ≤ t_o | 0 | t_o − a_D | t_o + d(EN→Q) |
| t_o < a_D ≤ t_c − t_su | a_D − t_o | 0 | max(t_o + d(EN→Q), a_D + d(D→Q)) |
| a_D > t_c − t_su | t_c − t_su − t_o | t_c − t_su − a_D | max(t_o + d(EN→Q), t_c − t_su + d(D→Q)) |

Before the latch opens OpenSTA measures slack to the opening edge, while the latch borrows it
reports zero, and past the limit it holds the borrow, and Q, at the largest allowed borrow
t_c − t_su − t_o. Both arrivals at Q come under one tag, the opening edge, so the later one
wins. With d(EN→Q) = 150 ps, d(D→Q) = 100 ps and data 10 ps after opening, Q is at t_o + 150 ps
(second review, case 1). Data from D is moved into the opening edge's own period before it goes
on, so a path out of a latch starts at its D at t_o plus the borrow, which OpenSTA prints as
"time given to startpoint". Early arrivals take the enable arc alone, as in OpenSTA, so holds
after a latch start at its opening edge.

When several launches reach one edge of D, the latch table shows the worst: the least slack,
and of equal slacks the largest borrow. That is how OpenSTA orders latch checks, every one that
borrows having slack 0, and the same rule picks each endpoint's worst setup.

### 4.3 Loops

Where latch D to Q arcs close a loop, the graph's order leaves them out and arrivals are
propagated in passes until none moves, at most one pass a latch and one more. A loop that has not
settled by then is an error naming the latches whose Q still moved. A latch whose Q comes back
to its own D on the edge that opened it never settles: each pass adds the loop's delay until
the largest borrow is reached. Two latches of opposite phase in a loop settle when the loop is
faster than the clock. Slews are passed round a loop the same way, up to 100 passes, because
they settle geometrically rather than in a fixed number of steps.

## 5. Checks

Each data tag at a checked pin is paired with each clock tag at its clock pin, and each pair
takes OpenSTA's relation of the two clock edges over their common period:

| check | capture edge | required | slack |
|---|---|---|---|
| setup, recovery | the first capture edge after the launch | capture + early clock latency − setup time | required − late arrival |
| hold, removal | the last capture edge at or before the launch | capture + late clock latency + hold time | early arrival − required |
| output, setup | as setup | capture − output delay (-max) | required − late arrival |
| output, hold | as hold | capture − output delay (-min) | early arrival − required |

Setup and hold times use the data pin's and the clock pin's slews of the data path's analysis.
Clock latency is zero for ideal clocks and at outputs. When two clocks of different periods
meet, the launch is moved by whole periods to where OpenSTA places it, so arrivals compare line
by line: in ff_clocks, input `a` launched on the virtual clock's fall (1.2 ns, period 2.4 ns) is
held against `clk`'s rise at 3.2 ns with its arrival at 3.7 ns, as OpenSTA prints it. The common
period must be found within 1000 periods of the faster clock; past that the run fails rather
than guess.

Each endpoint keeps its worst setup and its worst hold, the least slack over edges, tags and
groups (of equal slacks the largest borrow, section 4.2), and the design's worst slack closes the
report. A latch's setup is the one of section 4, its hold the ordinary one. The calculator does not remove clock
reconvergence pessimism. A propagated clock whose early and late arrivals differ at a capture
pin therefore stops the run. On a clock tree of single-input cells they never differ.

### 5.1 The `when` groups of sg13g2_sdfbbp_1

Every constraint group of the scan flip-flop has a `when`: D's setup and hold
`!SCE&RESET_B&SET_B`, SCD's `SCE&RESET_B&SET_B`, and two of each for SCE, `D&!SCD&RESET_B&SET_B`
and `!D&SCD&RESET_B&SET_B`. We ran OpenSTA 3.1 on designs with SCE tied low and with SCE driven.
OpenSTA evaluates each `when` with the netlist's constants and drops a group whose condition is
0 (its `report_disabled_edges` says "when: ... constant"). It checks every other group, whatever
its condition, and the endpoint's worst slack is the least of them.

| design | switched off | checked |
|---|---|---|
| SCE tied low (ff_chain) | SCD's groups by their `when`, SCE's because SCE is constant | D |
| SCE driven, SCD driven (ff_scan f1, f2) | none | D, SCD, both SCE groups |
| SCE driven, SCD tied low (ff_scan f3) | SCE's `!D&SCD` groups | D, SCE's `D&!SCD` groups |
| SCE tied high (a trial, not committed) | D's groups | SCD |

The calculator does the same. In ff_scan, f3/SCE's hold slack is 0.5616 ns from the `D&!SCD`
group alone, where f1/SCE, with both groups on, has 0.5518 ns. Both agree with OpenSTA
(`StaWhen.ConstantsSwitchOffTheGroupsOpenStaSwitchesOff` and the comparison below).

### 5.2 Clock-gating checks

The enable pins of an integrated clock gate (clock_gate_enable_pin, and clock_gate_test_pin for
the SCE of sg13g2_slgcp_1) are checked against CLK's rise, the edge that closes the gate's enable
latch, with the cell's own setup_rising and hold_rising groups and their `when` (on slgcp, GATE
when `!SCE` and SCE when `!GATE`). The relations are a flip-flop's: setup at the next CLK rise
after the launch, hold at the CLK rise at or before it. OpenSTA reports such a pin as a
clock-gating endpoint of its own ("rising clock gating-check end-point") with the same figures.
We list these checks among the endpoints and again in a section of their own.

## 6. The report

For each endpoint, the worst setup and hold: slack, arrival and required time, the check (with
its `when`), the data edge, the launch and capture edges with their times, the capture clock's
latency and the setup or hold time (or the output delay), and the path from the launching
clock pin or input port to the endpoint:

| column | meaning |
|---|---|
| pin | every pin of the path, drivers and loads |
| edge | rise or fall at that pin |
| slew | the pin's slew of the path's analysis (0 at an ideal clock pin) |
| load | the net's load, on pins that drive one |
| delay | from the pin before; at the start, from the launching clock edge |
| arrival | as OpenSTA prints it, the launch moved by whole periods where the relation needs |

A latch's setup adds t_o, t_c, the borrow and the largest allowed borrow. Endpoints come worst
first. Then comes the latch table, a row for each latch and each edge of D, because the setup
time and so the largest borrow differ between rise and fall:

| column | meaning |
|---|---|
| latch | the latch's D pin |
| edge | the edge at D |
| launch | the clock and edge that launched the worst data |
| a_D | the late arrival at D |
| t_o, t_c | the opening and closing edges, clock latency included |
| setup | the setup time on the closing edge |
| borrow | from t_o, at most the largest |
| largest | t_c − t_su − t_o |
| left | largest less borrow, the margin OpenSTA does not show |
| slack | the latch's setup slack |

Then come the clock-gating checks (each enable pin's setup and hold slack with the CLK edge it
is checked at), the checks switched off by constants, and last the worst setup, hold and overall
slack and the largest borrow of the design with its margin left. `--json FILE` writes the same
data, with the table under `latches` and the largest borrow under `largest_borrow`.

    Latches: borrow on each edge of D
      latch  edge  launch           a_D       t_o       t_c     setup    borrow   largest      left     slack
      l1/D   rise  clk rise      0.3303    0.0000    1.0000    0.0956    0.3303    0.9044    0.5741    0.0000
      l1/D   fall  clk rise      0.2849    0.0000    1.0000    0.0476    0.2849    0.9524    0.6675    0.0000

## 7. Verification

| what | held by |
|---|---|
| every arrival, slew and slack of a flip-flop, three inverters and a flip-flop, by hand from tables off the grid in both axes, to 0.1 ps | `StaHand.FlipFlopThreeInvertersFlipFlop` on tests/cases/sta/hand (hand.lib: our own numbers, written for the test) |
| one slew a pin and edge, the largest late and the least early, in both orders | `StaSlew.OneSlewAPinTheLargestLateTheLeastEarlyInBothOrders` |
| OpenSTA's relations, with the times it prints | `StaRelations.*` |
| worst-slack selection across endpoints and across rise and fall, and largest-borrow selection, in both orders | `StaOrdering.*` |
| latches by hand, to 0.1 ps: two latches of which the first borrows, Q at the later of the enable and data paths on both sides of opening, data just inside and just past t_c − t_su | `StaFacts.*` on tests/cases/sta/hand (hand_latch.lib: flat tables, our own numbers) |
| OpenSTA's latch relations (design review C1), against `sta` run in the test and by t_o, borrow and violation | `StaLatchRelations.*` on latch_edges and latch_gated |
| clock-gating checks and latches opening at the gated edge | `StaClockGating.*` |
| a latch loop that settles and one that does not | `StaLatchLoop.*` |
| missing or garbled Liberty, netlist and SDC name their file | `TimeCommand.MissingOrGarbledInputsFailNamingTheFile`, `StaNetlist.*`, `StaSdc.*`, `LibraryReader.*` |
| OpenSTA as a second calculation | `OpenStaComparison.EveryEndpointOfTheThreeFlipFlopDesignsWithinHalfAPicosecond`, `OpenStaComparison.EveryLatchAndClockGateOfTheThreeLatchDesignsWithinHalfAPicosecond` |
| borrow measured from the opening edge | the planted fault borrow_closing_edge (tests/faults/borrow_closing_edge.patch) makes `make sta-facts` fail on `StaFacts.TwoLatchFirstBorrowsSecondDoesNot` |

The comparison runs `sta` with sta/flipflop_checks.tcl (`report_checks -format end -digits 4`,
max and min) on ff_chain, ff_scan and ff_clocks with liberty/typ/arcdelay_typ.lib, and reads
every line of its report. A line it does not know, a missing section, a missing `sta` or an
endpoint that only one side reports fails. On all 36 checks of the 18 endpoints the calculator
and OpenSTA agree within 0.05 ps, the rounding of OpenSTA's four digits, against the 0.5 ps
allowed. Setup and hold times moved by 0.6 ps make it fail.

The latch designs are latch_edges (the review's C1 cases: a rise-launched flip-flop through two
inverters into sg13g2_dlhq_1, and an input launched on clk's fall into sg13g2_dllrq_1),
latch_pair (an input through inverters into sg13g2_dllrq_1 and on into sg13g2_dlhq_1, both
borrowing) and latch_gated (lgcp and slgcp on a propagated clock, latches on both GCLKs and on
an inverted GCLK, one of them too late). For these `sta` runs sta/latch_checks.tcl:
`report_checks -path_delay max -rise_to` and `-fall_to` every pin of
`all_registers -level_sensitive -data_pins`, and `-to` each clock gate's enable and test pin,
max and min, all with `-format full_clock_expanded -digits 4`. OpenSTA has no query for clock-gate
enables, so the test names them from the Liberty's attributes. Every line of the report is
read. We compare each latch row's arrival, borrow, largest borrow and slack, and each clock-gating
check's arrival and slack, and run sta/flipflop_checks.tcl on the same designs for every endpoint.
On the 16 latch rows and 6 clock-gating checks the two agree within 0.05 ps.

`make bench-calculator` (part of `make bench`) times the six designs and the three timed-path
designs and takes their peak memory: about 0.05 s and 32 MB each, against 1 s and 200 MB.

## 8. Not built yet

Not taken at all: clocks used as data, set_clock_transition, latency and uncertainty commands,
exceptions (so no set_max_time_borrow), pulse clocks, clock gating inferred on ordinary gates,
and reconvergence pessimism removal.
