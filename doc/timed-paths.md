# Timed paths as built

The timed-path gate holds the calculator against SPICE and against OpenSTA on three
latch-and-gate designs, each at three offset points (architecture §7.6, §8.2). At every point
we time the design with the calculator and with OpenSTA on that point's Liberty, and we simulate
the whole design in ngspice at the die's true offsets. Every comparison is made segment by
segment, so that input delays and clock edges never dilute a delay (third review, C4). The gate
is `make path-gate`; its report is reports/timed-paths.md.

    arcdelay paths --design tests/cases/paths/p1_two_latch --point typ=liberty/typ/arcdelay_typ.lib \
      --point die_a=liberty/die/arcdelay_die.lib --point die_b=liberty/die_b/arcdelay_die_b.lib \
      --workers 3 --report build/paths/timed-paths.md

## 1. The designs

Each design is a folder under tests/cases/paths holding NAME.v (top module NAME), NAME.sdc and
stimulus.toml. They use only the six characterised cells and one 0.8 ns clock with a 50 % duty
cycle.

| design | structure | clock |
|---|---|---|
| p1_two_latch | din, 4 inverters, l1 (sg13g2_dllrq_1, open while clk is low), 7 inverters, l2 (sg13g2_dlhq_1, open while clk is high), 2 inverters, dout | ideal |
| p2_gated_latch | f1 (sg13g2_sdfbbp_1) drives the GATE of g1 (sg13g2_lgcp_1) through 2 inverters; din, 4 inverters, l1 (sg13g2_dlhq_1 on g1's GCLK), 5 inverters, l2 (sg13g2_dllrq_1 on clk), 2 inverters, dout | propagated |
| p3_scan_gate | f1 drives the SCE of g1 (sg13g2_slgcp_1) through 2 inverters, GATE comes from the input ge; din, 4 inverters, l1 (sg13g2_dlhq_1 on GCLK's inverse), 7 inverters, l2 (sg13g2_dlhq_1 on GCLK), 2 inverters, dout | propagated |

Every segment that ends at a latch holds at most 8 cells, so that the NLDM error of a chain stays
small beside the 5 ps borrow bound (third review, C2). A chain of such a segment is worth about
0.37 ns, and with two latches of opposite phase in series the second one borrows about the first
one's borrow plus the chain less half a period. So 0.8 ns is the period at which both latches sit
near the middle of their band. The input delays (0.47, 0.145 and 0.6 ns) place the first latch.
At the three points, by the calculator and by SPICE, every latch borrows between 39 % and 62 %
of its largest allowed borrow on both edges of D (section 6).

In p3 the GATE of sg13g2_slgcp_1 is driven by an input that SPICE holds low, not tied low. With
GATE tied to 1'b0, OpenSTA 3.1 takes GCLK as constant 0 (`report_disabled_edges` lists
"g1 CLK GCLK constant"), finds no path through either latch and so cannot be compared, while the
calculator times GCLK as a clock.

## 2. Segments and figures

A segment starts at an input port, at a flip-flop's clock pin, or at a latch: at its D when the
data launched Q (the latch borrows), at its enable's opening edge otherwise. It ends at the next
latch D, flip-flop D, clock-gate enable or output. The segments are the calculator's worst setup
path to each such endpoint on each edge of its data, as OpenSTA prints them, and a segment that
holds no cell (an input wired to a pin, as f1's D) is not compared. Segments chain through the
latches whose D starts them, and a chain from an input or clock pin to its last end is a whole
path.

| figure | value |
|---|---|
| segment | the end's arrival less the start's |
| to Q | the starting latch's Q less the start |
| clock | a clock-gate output, or a latch enable on another net, less the clock's source (propagated clocks only) |
| whole path | the sum of the segments along a whole path |
| borrow | the end's arrival less the enable's opening edge at the latch pin |
| largest borrow | t_c − t_su − t_o (OpenSTA's "max time borrow"; SPICE has no setup time of its own) |

Each reference gives each figure from its own times. OpenSTA's come from one report, so its frame
cancels. SPICE's come from the 50 % crossings of one run. Every figure is the calculator's against
SPICE and against OpenSTA.

## 3. SPICE of a whole design

src/paths/deck.cpp writes one ngspice job for a design from the calculator's reading of it (Yosys's
JSON, the SDC) and the stimulus file, rendered from decks/path_tran.sp. Each instance is the
kit's subcircuit from sg13g2_stdcell.spice, each net a node, with no wires. The clock and each
input are ideal straight-ramp PWL sources whose 20–80 % time is the port's
set_input_transition, each edge centred on its 50 % time. set_load puts a capacitor on each
output. The models, 25 °C and the solver options are the characteriser's. The job loops over
the points: `reset`, the DELVTO alters of every MOS at the point's true offsets (zero at typ),
`tran` with a 1 ps step bound, and one `meas ... when v(node)=0.6` a crossing.

The run starts with a lead of one period in which the clock holds its level; cycle k then starts
at lead + k × T. The stimulus file gives, for each input, its first level and the cycles whose
clock edge launches each of its edges, and for each compared path the SPICE cycle that stands for
OpenSTA's first period:

    periods = 6

    [[input]]
    port = "din"
    initial = 0
    cycles = [2, 4]       # din rises at 2T + 0.47 ns and falls at 4T + 0.47 ns (after the lead)

    [[path]]
    to = "dout"
    edge = "fall"
    cycle = 3             # OpenSTA prints this path from l2's opening at 0: SPICE's cycle 3

A time t of a path's report is then at lead + cycle × T + t in SPICE. Each crossing is measured as
the first one on its edge after half a period before that time, and must lie within half a period
of it. A crossing elsewhere, a point whose run fails, and an edge that never crosses (its `meas`
fails, so the strict output protocol fails the point) are misses of the gate, named with the pin
and edge. Every input needs a [[input]]; the clock's and every driven input's transition, and an
input delay wherever an input has edges, must be in the SDC. Cycles 0 and 1 of each design carry
no data edge, so that every latch has taken its input's first level before the first measured
edge.

## 4. OpenSTA

sta/timed_paths.tcl runs `report_checks -path_delay max -format full_clock_expanded -digits 4`
with `-rise_to` or `-fall_to` each segment's end (each clock-gate enable is such an end, a
clock-gating endpoint of its own) and `-rise_through` or `-fall_through` each starting latch's Q.
The requests come from the calculator's segments through the environment. src/paths/opensta.cpp
reads every line of the output: the data path's pin lines and "data arrival time", the capturing
clock path's pin lines (the clock-gate outputs and the enable at the opening edge), "time
borrowed from endpoint", "max time borrow" and the slack. A line it does not know, a request
without its report, "No paths found." and a missing figure stop the run with the file and line.
A figure OpenSTA's path cannot give, as when its worst path does not start where the
calculator's does, is a miss.

The same requests run again on the kit's shipped typical Liberty for the report's kit column.

## 5. The gate and the report

| figure | against | bound |
|---|---|---|
| segment, to Q, clock, whole path | SPICE and OpenSTA | 10 % of the reference |
| borrow | SPICE and OpenSTA | 5 ps |
| largest borrow | OpenSTA | 5 ps |
| borrow share of the largest allowed borrow, by the calculator and by SPICE | | 30 % to 70 % |

A miss names the design, point, figure, pin and edge, the three values and the error, and
`arcdelay paths` exits 1. A file missing or garbled, or a design the study cannot time, exits 2.
The report (reports/timed-paths.md, or build/paths/timed-paths.md from CI's `make path-gate`)
names its run: the command, commit, date, cores and the ngspice CPU time. It lists the misses,
the largest error of each kind, and for each design and point every figure with both references
and the kit column, and then each latch's borrow share. The kit column is OpenSTA on the kit's
shipped typical Liberty against SPICE at each point. It is not gated, and it carries the kit's
wiring parasitics as well as the offset.

## 6. Results at the three points

The committed report is the study at typ and die_a with the libraries of commit 297ae8f (delay
tables on the added index points, constraint tables on the 6 × 6 grid) and at die_b with
liberty/die_b (section 7): 216 figures, 72 a point. The calculator and OpenSTA agree within
0.06 % on every delay and 0.05 ps on every borrow and largest borrow. Every delay is within
9.24 % of SPICE; the largest at each point is sg13g2_slgcp_1's GCLK rise in p3 (9.20 %, 9.24 %
and 9.14 %). Every latch borrows 39 % to 62 % of its largest allowed borrow. Ten borrows miss
SPICE's by more than 5 ps, nine of them late:

| design | latch and D edge | typ | die_a | die_b |
|---|---|---|---|---|
| p1_two_latch | l1/D rise | +5.37 ps | +5.46 ps | +5.31 ps |
| p1_two_latch | l2/D rise | | +5.31 ps | |
| p1_two_latch | l2/D fall | | +5.14 ps | |
| p2_gated_latch | l2/D rise | | +5.06 ps | |
| p2_gated_latch | l2/D fall | +5.85 ps | +6.67 ps | +5.39 ps |
| p3_scan_gate | l2/D fall | | | −5.23 ps |

In p3 the clock gate's GCLK is late in Liberty as well, so there the late data and the late
opening edge leave every borrow 2.8 to 5.2 ps early.

So the gate is not in CI (signoff/pending, project:gate:timed-paths and project:gate:borrow).
The error lies in the NLDM model, not in the tables. Scratch runs (ngspice on a chain of
sg13g2_inv_1 against the calculator with the typ library; not committed) put a stage driven by the
input's ideal ramp 2 to 4 ps late in Liberty (31 ps ramp: +3.0 and +2.0 ps on the first two
stages, then −0.7, +0.4, −0.8 ps; 100 ps ramp: +3.8 and +3.5 ps). The probe deck
decks/probe_waveform.sp (`ngspice -b decks/probe_waveform.sp`, ngspice 45, typ; 40 ps ramp, fanout 1) shows the
two effects apart:

| stage | SPICE, real load | straight ramp into the real load | ideal capacitor with the same delay |
|---|---|---|---|
| first, driven by the 40 ps ramp | 30.83 ps | (the same) | 2.5 fF |
| third, input rising, 20.81 ps | 26.53 ps | 22.36 ps | 4.15 fF |
| fourth, input falling, 17.89 ps | 26.16 ps | 23.39 ps | 3.35 fF |

sg13g2_inv_1's A capacitance is 3.75 fF (charge over the full swing; the kit has 2.87 fF). Up to
its driver's 50 % crossing a real input draws the charge of about 2.5 fF, so a stage driven by a
straight ramp comes out 3.2 ps late. A stage driven by a real waveform is 2.8 to 4.2 ps slower
than one driven by a straight ramp of the same 20–80 % time: the real edge reaches 50 % at 0.41 to
0.47 of its 20–80 % time and 95 % only at 1.9 to 2.4 of it, against 0.5 and 1.25 for the ramp.
The full-swing capacitance makes up for that tail in the deep stages, which come out right, and
not in the first two. A latch after one or two ramp-driven segments collects 5 to 7 ps. Scratch
libraries with every capacitance scaled by 0.8 or 0.9 miss the paths by more. The repair would
characterise every table with a real edge (a normalised driver waveform, which signoff's arcs
check also applies), drive the designs' inputs with the same edge, and take each pin's
capacitance by delay matching; every table of every corner would be run again. The same effect
makes sg13g2_slgcp_1's CLK→GCLK rise 9.24 % late against SPICE, close to its bound.

## 7. The three points and die_b's Liberty

| point | Liberty (the estimated point) | SPICE (the true offsets) |
|---|---|---|
| typ | liberty/typ/arcdelay_typ.lib | (0, 0) |
| die_a | liberty/die/arcdelay_die.lib | (+7.3, −12.1) mV |
| die_b | liberty/die_b/arcdelay_die_b.lib | (−16.4, +3.7) mV |

`make library-paths` locates tests/cases/dies/die_b.toml on the committed grid (−16.403, +3.743
mV), characterises there only the groups that the gate's figures use and writes them with
`arcdelay liberty --arc`: sg13g2_inv_1's A→Y, the latches' D→Q, enable→Q and D setup, the clock
gates' CLK→GCLK and enable setup (SCE's on sg13g2_slgcp_1), and sg13g2_sdfbbp_1's CLK→Q. The
cells keep their pins and capacitances and carry only these groups, so the die_b library checks
no hold. signoff simulates it as a third corner, die_b, on the series-gate twins at die_b's true
offsets (`make twins` writes them to build/die_b/); its liberty check notes the groups the
library leaves out.

| run | ngspice CPU | wall | transients | parts not built |
|---|---|---|---|---|
| `make library-paths WORKERS=6` (liberty/die_b/arcdelay_die_b.run.json) | 6811 s | 1279 s | 5400 | 0 |
| of which delay tables, 2244 points | 4911 s | | 2244 | |
| of which capacitances | 355 s | | 225 | |
| of which the eight setup tables, 288 points | 1545 s | | 2931 | |
| the latches' four setup tables again, with the reference of "The characteriser as built", section 5.1 (liberty/die_b/arcdelay_die_b.latch-capture.run.json) | 380 s | 79 s | 1550 | 0 |
| the eight setup tables again on the 14 × 12 constraint grid of "The characteriser as built", section 2.2, 1344 points (liberty/die_b/arcdelay_die_b.constraints.grid14x12.run.json, commit 38e0d55) | 3676 s | 619 s | 11665 | 0 |
| `signoff run signoff/arcdelay.toml --only liberty,logic,arcs,reference` with the die_b corner | | | | liberty 66/66, logic 21/21, arcs 409/409 |

The setup tables in the library are those of the 14 × 12 run; the sweep of "The characteriser as
built", section 2.2, holds them at all 1144 centres. The first run took 113.5 CPU-min against the 30 of architecture §9 (signoff/pending,
project:budget:library-paths). Its record names commit cc875a5-dirty: the tree differed from
that commit by this document and decks/probe_waveform.sp only. The unseen-point gate holds
die_b's four setup groups on and off the grid against the twins at die_b's true offsets ("The
die corner and the unseen-point gate as built", section 3.6).

## 8. Cost

`make path-gate` runs 3 ngspice jobs of 3 transients each. For the committed report the 9
transients took 235 s of ngspice CPU (110 s wall on 3 workers sharing the machine), against the
5 CPU-min of architecture §9. OpenSTA and the calculator take under a
second a design and point.

## 9. Verification

| what | held by |
|---|---|
| a delay just inside and just past 10 % of each reference, a borrow just inside and just past 5 ps of each, the largest borrow just past 5 ps of OpenSTA | `PathsGate.DelayJustInsideAndJustPastTenPercentOfEachReference`, `PathsGate.BorrowJustInsideAndJustPastFivePicoseconds` |
| the worst error in both orders | `PathsGate.TheWorstErrorInBothOrders` |
| a latch outside its band, by the calculator and by SPICE | `PathsGate.ALatchOutsideItsBandFailsNamingIt` |
| a missing value, and the kit column never a miss | `PathsGate.AValueMissingFromAReferenceIsAMiss`, `PathsGate.TheKitColumnIsItsOwnErrorAgainstSpiceAndNeverAMiss` |
| OpenSTA's report read line by line; garbled, incomplete, missing, repeated and empty reports fail | `PathsOpenSta.ALatchReportIsReadLineByLine`, `PathsOpenSta.AGarbledOrIncompleteReportFails` |
| the three designs: every latch 30–70 % at the three points by the calculator, at most 8 cells to a latch, segments chained into whole paths, a stimulus path missing or stray | `PathsDesigns.*` |
| every figure of the three designs, calculator against OpenSTA run live, within 0.5 ps | `PathsOpenSta.EveryFigureOfTheDesignsAgreesWithTheCalculatorWithinHalfAPicosecond` |
| the stimulus reader | `PathsStimulus.*` |
| a crossing outside its cycle, a missing crossing | `PathsSpice.ACrossingOutsideItsCycleIsAMissAndHasNoValue` |
| the deck: every input driven, every device altered at each point; an undriven input, a missing ramp or input delay, a cell the kit lacks | `PathsDeck.TheJobDrivesEveryInputAndAltersEveryDevice` |
| two inverters in ngspice within 10 % of the calculator; an edge that never crosses fails its point; the study passes on them and fails when the input never moves | `PathsDeckSpice.*` |
| a missing point's Liberty fails the command | `PathsCommand.AMissingPointLibraryFailsNamingIt` |
| borrow measured from the opening edge | with the planted fault borrow_closing_edge applied, the gate on p1_two_latch at typ misses 28 figures, among them every latch's borrow (l1/D rise: 0 against SPICE's 175.8 ps) and its band |
