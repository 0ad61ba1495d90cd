# The characteriser as built

The characteriser measures every table of the six cells in ngspice at one offset point: the
delay and slew of each arc, the input capacitance of each pin, and setup, hold, recovery, removal
and pulse width. It reads what to measure from the Liberty skeletons in cells/, runs the benches
of decks/ in jobs of one ngspice session each, and keeps every point, failed ones included, in a
store. The Liberty writer reads only the stores, so a library can be rewritten in seconds without
simulating (architecture §6).

    arcdelay characterise --corner typ --cells sg13g2_dlhq_1 --workers 4 --build build \
      --record build/typ.run.json
    arcdelay liberty --corner typ --cells sg13g2_dlhq_1 --build build --out build/typ.lib

The code is in src/char/ and the decks are decks/cell_tran.sp, decks/cell_constraint.sp and
decks/ff_constraint.sp. The cells fall into four classes, and most of what follows is said per
class:

| cell | class | arcs | constraints |
|---|---|---|---|
| sg13g2_inv_1 | combinational | A→Y | — |
| sg13g2_dlhq_1 | latch, open while GATE is high | D→Q, GATE→Q | D setup and hold to GATE falling, GATE pulse |
| sg13g2_dllrq_1 | latch with clear, open while GATE_N is low | D→Q, GATE_N→Q, RESET_B→Q clear | D setup and hold to GATE_N rising, RESET_B recovery and removal, GATE_N and RESET_B pulses |
| sg13g2_lgcp_1 | clock gate | CLK→GCLK | GATE setup and hold to CLK rising, CLK pulses |
| sg13g2_slgcp_1 | clock gate with test enable | CLK→GCLK | GATE (when "!SCE") and SCE (when "!GATE") setup and hold, CLK pulses |
| sg13g2_sdfbbp_1 | scan flip-flop with clear and preset | CLK→Q, CLK→Q_N, RESET_B and SET_B to Q and Q_N | D, SCD and SCE setup and hold, RESET_B and SET_B recovery and removal, CLK, RESET_B and SET_B pulses |

## 1. Benches and drivers

### 1.1 Driver, load and measures

Every input is an ideal straight ramp whose 20–80 % time is the index slew s, so its 0–100 %
time is

    t_t = s / 0.6                                                                         (C1)

(the 20 % and 80 % thresholds of the kit's header). Outputs carry ideal capacitors.
Every constraint bench loads each output with an ideal 1 fF, the template's first load. A delay runs
from the input's 50 % to the output's 50 %, a slew from 20 % to 80 % of the output. Every deck
runs at 25 °C with mos_tt.

One ngspice session runs a job. The models are loaded once, and each point or trial is
`alterparam`, `reset`, the DELVTO alters, `tran`, `meas` and `echo "@ point name value"`, read by
the strict protocol of src/spice/protocol.cpp. A point whose run fails, or whose output the
protocol cannot read, has no value, and its table is not written (section 10).

### 1.2 The kit's header

The benches read index_1 of a delay table as the input slew and index_2 as the load, and for a
constraint the constrained and the related pin's slew. So `liberty::read_header` requires the
templates' variables to read exactly as the kit has them:

| template | variable_1 | variable_2 |
|---|---|---|
| TIMING_DELAY_7x7ds1 | input_net_transition | total_output_net_capacitance |
| CONSTRAINT_4x4 | constrained_pin_transition | related_pin_transition |
| mpw_CONSTRAINT_4x4 | constrained_pin_transition | — |

A variable_3 is refused. nom_temperature must be 25, the `.temp` of every deck, and an attribute
given twice fails rather than taking the first. Each failure names the file and line
(`LibertyHeader.TemplateAxesTemperatureAndRepeatedUnitsFail`). No table value of the kit's
library is read.

### 1.3 Delay and capacitance benches

| bench (kind) | deck | points a job | what a point measures |
|---|---|---|---|
| combinational | cell_tran.sp | the loads of one slew row and side state | rise and fall delay and slew |
| edge (latch enable) | cell_tran.sp | as above | the opening edge with data 1, then with data 0 |
| clear (latch) | cell_tran.sp | as above | the clear's active edge after a stored 1 |
| gate (CLK→GCLK) | cell_tran.sp | as above | CLK rising, then falling, with the enable latch holding 1 |
| ff_edge (flip-flop clock) | cell_tran.sp | as above | IQ rising, then falling, on CLK's rising edge |
| ff_async (clear, preset) | cell_tran.sp | as above | the asynchronous pin's asserting edge |
| capacitance | cell_tran.sp | 1 (slew 18.6 ps, load 1 fF) | charge over swing, rising and falling (section 9) |

The latch's clear bench writes 1 through the open latch (D = 1 at t = 0), moves the enable and
the data to the side state with fast 50 ps edges 0.4 ns apart, then drives the clear's active edge
at the index slew. IQ falls, so the arc has cell_fall and fall_transition only, and its
timing_sense is positive_unate (RESET_B falls, Q falls).

The clock gate's bench raises CLK at t_0 with the index slew, moves the latch inputs to the side
state at t_M (50 ps edges) while CLK is high, and lowers CLK at t_1. Where the side state would
not let the latch hold 1 before the rise, the rise is taken in the first state that does, the
inputs move at t_M, and GCLK must still stand within 2 % of the supply at t_1.

The flip-flop's clock bench (`chr::ff_delay_point`) first stores 0, then measures IQ rising and IQ
falling. It moves one input of the next state f of (C10), the pin its side state leaves free
(section 3.1). With C_L the load and

    w = t_t + 0.3 ns + R_s C_L,     R_s = 15 kΩ                                           (C2)

the settling window after a measured edge, the edges start at:

| start, ns | pin | edge | what it does |
|---|---|---|---|
| 0.20 | CLK | rise, 50 ps | stores f = 0 (the moved pin at its level for 0) |
| 0.65 | CLK | fall, 50 ps | |
| 1.10 | moved pin | 50 ps | f becomes 1 |
| t_1 = max(1.55, 0.25 + w − t_t) | CLK | rise, t_t | measured: IQ rises (Q rises, Q_N falls) |
| t_C = t_1 + t_t + w | CLK | fall, 50 ps | |
| t_C + 0.45 | moved pin | 50 ps | f becomes 0 |
| t_2 = t_C + 0.90 | CLK | rise, t_t | measured: IQ falls |

The transient ends at t_2 + t_t + w. The operating point of the unforced flip-flop may hold IQ at
1, and then the write edge at 0.20 ns moves the output, which at 0.3 pF takes several ns to
settle. So t_1 waits 0.3 ns and R_s C_L after the write edge ends at 0.25 ns. Below 66.7 fF the
write phase's own 1.55 ns is the later (finding CH2 of "The design review table", test
`FlipFlopDeck.TheFirstMeasuredClockEdgeWaitsForTheWriteEdgeToSettle`).

The flip-flop's clear and preset bench holds CLK at its level. The other asynchronous pin, low
from t = 0, writes the opposite value and is released at 0.20 ns (50 ps). The measured pin's
falling edge starts at t_1 = 0.65 ns with the index ramp, and the transient ends at
t_1 + t_t + w. The output moves one way only, so each arc has one delay and one transition table
(`FlipFlopStore.ClearAndPresetArcsWriteOneEdge`).

Every delay point also reads its output where it must stand at a rail. At the start of a
measured edge it must lie within 10 % of the supply of its rail, and where it must have settled
(the next edge and 1 ps before the end) within 2 %. A point that misses either fails. The start
check caught CH2.

The flip-flop's planner (`chr::plan_ff_arcs`) checks each arc against the ff group. A clock arc
must come from the clocked_on pin, on its active edge, and be non_unate. A clear or preset arc's
timing_type must follow the way the output moves (IQ to 0 under the clear, to 1 under the preset,
Q_N the other way), and its timing_sense must relate the pin's asserting edge to that move. Any
other arc on Q or Q_N is an error naming the skeleton's line (`FlipFlopPlan.GarbledArcsOfAFlipFlopFail`).

| arc of sg13g2_sdfbbp_1 | timing_type | timing_sense | tables |
|---|---|---|---|
| CLK→Q, CLK→Q_N | rising_edge | non_unate | cell_rise, cell_fall, rise_transition, fall_transition |
| RESET_B→Q, SET_B→Q_N | clear | positive_unate | cell_fall, fall_transition |
| RESET_B→Q_N, SET_B→Q | preset | negative_unate | cell_rise, rise_transition |

## 2. The table grid

### 2.1 Delay and slew tables

The kit's 7 × 7 delay template does not hold a delay between its points. At the centre of every
interval of sg13g2_inv_1's tables against ngspice, the first load interval (1 to 23.4 fF, where
most nets sit) missed by −5.4 % to −14.1 % (architecture §6.1, finding K3). So we add index points
between the kit's, the same for every delay and slew table, until the centre of every interval of
every table is within 2.5 % or 1 ps of ngspice (eq. (B1) of src/char/between.h, half the
unseen-point bound). The kit's points are kept and the header's templates stay the kit's, so each
table writes its own index_1 and index_2. The points stand in cells/index_points.toml, which
`arcdelay characterise` and `arcdelay run` read:

| axis | kit points | added points |
|---|---|---|
| index_1, input_net_transition (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.042, 0.064, 0.46, 0.9, 1.8 |
| index_2, total_output_net_capacitance (pF) | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 | 0.0029, 0.0048, 0.0082, 0.014 |

The between-point sweep (`make between-points`, `arcdelay between-points`) holds them. It runs
every delay and slew table of a written library at the centre of each interval, in every side
state the table was measured in (the slowest taken, as the table takes it), and compares the
result with the table interpolated by the project's lookup. A failed or missing run fails the
sweep. On the committed libraries (reports/between-points.md):

| corner | cells | tables | centres | misses | largest use | worst centre |
|---|---|---|---|---|---|---|
| typ | all six | 46 | 5060 | 0 | 0.966 | inv_1 cell_rise at 251.7 ps, 1.95 fF: 65.29 against 66.91 ps |
| die | inv_1, dlhq_1 | 12 | 1320 | 0 | 0.969 | inv_1 cell_fall at the same point |

With `--propose`, where a centre misses, the sweep also runs the four edge midpoints of that
interval, two along each axis. The axis with the larger use (error over bound) is split, and the
other as well where its own use is past the bound. An interval whose axis use is u is split into
k = max(2, ⌈√(u / 0.8)⌉) parts of equal ratio, each point rounded to two significant digits. The
kit's axes are close to geometric, and a linear interpolation's error falls with the square of the
interval, so the parts are geometric too. The added points came from three rounds, each a
characterisation of the delay tables at typ on the grid of the round before and a sweep:

| round | grid | cells swept | centres | misses | largest use | points proposed |
|---|---|---|---|---|---|---|
| 1 | 7 × 7, the kit's | six | 1656 | 110 | 5.65 (inv_1 cell_rise, 485 ps, 12.2 fF) | index_1 0.042, 0.9, 1.8 ns; index_2 2.9, 4.8, 8.2 fF |
| 2 | 10 × 10 | six | 3726 | 36 | 1.83 (inv_1 cell_rise, 485 ps, 15.8 fF) | index_1 0.064, 0.46 ns; index_2 14 fF |
| 3 | 12 × 11 | inv_1, lgcp_1, slgcp_1 | 1320 | 0 | 0.97 (inv_1 cell_rise, 252 ps, 1.95 fF) | none |

Round 1 swept the libraries of commit 6cf700f (4786 s of ngspice CPU). Round 2 characterised the
six cells at typ without constraints (11605 s) and swept them (7421 s), and round 3 took 655 s and
455 s. Tests: `Between.*` (the bound, the split choice and points, a failed run, garbled files,
the worst centre in both orders), `BetweenSpice.Inv1SweepOfTwoIntervals`,
`Lookup.HandValuesOnAGridWithAddedPoints`.

### 2.2 Constraint tables

Every setup, hold, recovery, removal and pulse-width table is characterised on this grid, the
kit's points kept:

| template | axis | kit points | added points |
|---|---|---|---|
| CONSTRAINT_4x4 | index_1, constrained_pin_transition (ns) | 0.0186, 0.51636, 1.263, 2.5074 | 0.056, 0.17, 0.3, 0.7, 0.81, 0.94, 1.1, 1.5, 1.8, 2.1 |
| CONSTRAINT_4x4 | index_2, related_pin_transition (ns) | 0.0186, 0.51636, 1.263, 2.5074 | 0.056, 0.098, 0.17, 0.3, 0.39, 0.7, 0.94, 1.8 |
| mpw_CONSTRAINT_4x4 | index_1, constrained_pin_transition (ns) | 0.0186, 0.51636, 1.263, 2.5074 | 0.056, 0.098, 0.17 |

A two-axis table has 14 × 12 points and a pulse width 7. In the typ library every table of
dlhq_1, dllrq_1, lgcp_1 and slgcp_1 and sdfbbp_1's recovery, removal, pulse-width and setup tables
are on this grid. sdfbbp_1's four hold tables are on the 10 × 11 grid, without round 2's points
(0.81, 1.1, 1.5 and 2.1 ns on index_1, 0.39 ns on index_2), until their runs are made again
(signoff/pending, project:grid:constraints-round2). In die_b's library its four setup groups are
on this grid, and in die_a's every table of the latches and clock gates and sdfbbp_1's SET_B
recovery, SCE setup "D&!SCD" and CLK and RESET_B pulse widths. die_a's sdfbbp_1 SCE hold "D&!SCD"
and SET_B pulse width stay on the 6 × 6 grid (0.0186, 0.056, 0.17, 0.51636, 1.263 and 2.5074 ns
on each axis), where the sweep holds them, and its nine other groups are left out of the library
(below).

0.056 and 0.17 ns came first, on both axes of both templates. The unseen-point gate found the
need ("The die corner and the unseen-point gate as built", section 3.6). Its off-grid point, the
centre of the kit's first interval (0.26748 ns on both axes), missed by up to 16.1 ps on the
kit's 4 × 4 grid, every miss positive, largest use 3.23. By the rule of section 2.1 that gives
three parts of equal ratio. A study at die_a's estimated point on the two latches and the two
clock gates (`arcdelay characterise --corner die --die tests/cases/dies/die_a.toml --cells-dir`
with a scratch index file, commit c6d63e9) gave these errors at 0.26748 ns, in ps:

| table | kit grid | with 0.098 | with 0.0563 and 0.17 |
|---|---|---|---|
| dlhq_1 GATE min_pulse_width rise | +8.50 | −0.17 | −0.02 |
| dllrq_1 GATE_N min_pulse_width fall | +16.12 | +1.95 | +1.03 |
| lgcp_1 CLK min_pulse_width fall | +12.00 | +1.80 | +1.03 |
| slgcp_1 CLK min_pulse_width fall | +19.75 | +1.71 | +0.99 |
| dlhq_1 D hold_falling rise | — | +6.50 | +3.29 |
| dllrq_1 RESET_B recovery_rising rise | — | +2.79 | +1.39 |
| lgcp_1 GATE setup_rising rise | — | +0.70 | −0.43 |
| slgcp_1 SCE hold_rising (!GATE) rise | — | +6.43 | +3.19 |

(The study ran the two-axis tables on the rows 0.098 to 0.516 ns only, hence the dashes.) One
point at 0.098 ns leaves two hold tables past 5 ps, while 0.056 and 0.17 ns bring every table
within 3.3 ps. Pulse widths grow almost linearly with the slew above 0.1 ns and bend below it,
which is where most clock and data slews of a design lie.

The other points came from the between-point sweep of the constraint tables (`make
between-constraints`, `arcdelay between-points --constraints`). At the centre of each interval,
the mean of its two index points on each axis as for the delay tables, it runs the
characteriser's own search with the table's benches, criteria, side states and histories, and
takes the largest value over them as the store does. The table is interpolated there by eq. (L1).
A centre passes within 5 ps either way, the unseen-point bound, and its use is the error over
5 ps. A failed search, a side state or history not run, and a table that the skeleton plans and
the library lacks all fail the sweep. With `--propose` the rule of section 2.1 gives the points
to add, from the four edge midpoints of a missed two-axis interval and from the centre's own use
for a pulse width. An interval of a template takes one split, by its largest use over every
table of every cell. A run can be narrowed by timing group and by interval:

    arcdelay between-points --constraints --propose \
      --sweep typ:liberty/typ/arcdelay_typ.lib:sg13g2_sdfbbp_1 \
      --arc sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising --interval 'last,*' --interval '*,last' \
      --workers 3 --build build --report build/between-constraints.md --record build/between-constraints.run.json

`--interval I,J` takes a number from 0, `last` or `*` on each axis, and a pulse width takes I
alone. The record gives the searches, transients and ngspice CPU by cell and by class, and those
of the edge midpoints apart. A centre costs one search for each side state and history, and a
missed two-axis centre four more for each.

| round | typ library on | tables | centres | misses | largest use | points proposed | report |
|---|---|---|---|---|---|---|---|
| 1 | 6 × 6 (commit b2b4752) | 53 | 1105 | 161 | 5.61 | index_1 0.3, 0.7, 0.94, 1.8 ns; index_2 those and 0.098 ns; pulse width 0.098 ns | reports/between-constraints.round1.md |
| 2 | 10 × 11 (commit 8467fb4) | 53 | 3846 | 7 | 1.79 | index_1 0.81, 1.1, 1.5, 2.1 ns; index_2 0.39 ns; pulse width none | reports/between-constraints.round2/ |
| 3 | 14 × 12 (commit 45ee12b), round 2's new intervals | 1 | 98 | 0 | 0.975 | none | reports/between-constraints.round3/ |

In round 1, 105 of the misses were sdfbbp_1's and 44 slgcp_1's; 94 lay at a constrained slew of
0.89 or 1.89 ns and 61 at a related slew of 0.037 ns. The worst was sdfbbp_1 SET_B
recovery_rising rise at (0.88968, 0.34318) ns, 197.06 ps in the table against 169.00 ps, where
the flip-flop's recovery grows steeply with the constrained slew (finding K2). The interval from
0.51636 to 1.263 ns took three parts (use past 3.2), every other missed interval two, and those
below 0.17 ns on index_1 and below 0.056 ns on index_2 none. The round ran 6006 searches, 68294
transients and 52517 s of ngspice CPU (6974 s wall on 8 workers), half of it on the edge
midpoints.

In round 2 all seven misses were sdfbbp_1 SET_B recovery_rising rise, every one pessimistic, at
constrained slews from 0.82 to 2.1537 ns. The worst was at (1.5315, 2.1537) ns, 120.19 ps in the
table against 111.25 ps; the table is pessimistic by 7.75 ps at (1.5315, 1.5315) ns and by 6.94
ps at (1.5315, 0.40818) ns. Every other table holds, with a largest use of 0.725 (lgcp_1). Each
missed interval takes two parts, and the proposed points are on the grid above. The round ran as
thirteen parts, those of section 11.1, each with its record in reports/between-constraints.round2/ and the report of the part that missed beside them:
12112 searches, 113811 transients and 80290 s of ngspice CPU (11107 s wall, the sum of the
records), 3822 s of it on the edge midpoints. The parts ran at commit 99e402b, and
the SCE setup "D&!SCD" part again at commit 99d4b5a on 4 workers, because one of its centres had
failed on a verdict at a tie (section 6.3).

Round 3 has so far swept sdfbbp_1 SET_B recovery_rising alone, at the 98 centres of the intervals
that round 2's points made (index_1 from 0.7 ns up, and index_2 from 0.3 to 0.51636 ns); its other
centres are those of round 2, between the same index points and values. Every centre holds. The
worst is at (1.65, 2.1537) ns, 150.62 ps in the table against 145.75 ps, +4.87 ps; round 2's worst
centre, (1.5315, 2.1537) ns, now lies between index points 1.5 and 1.8 ns. The sweep ran 784
searches, 7867 transients and 11548 s of ngspice CPU (1584 s wall on 8 workers; its record in
reports/between-constraints.round3/). The other tables'
new intervals are not yet swept (signoff/pending, project:grid:constraints-round2).

The die libraries are swept at every centre of every table, at each die's estimated point, by the
same sweep (`--sweep die:liberty/die/arcdelay_die.lib:CELLS --die tests/cases/dies/die_a.toml`).
Each sweep's record is in reports/between-constraints.die/, with the report of the one that
missed:

| library | groups | grid | tables | centres | misses | largest use | record or report |
|---|---|---|---|---|---|---|---|
| die_b | the four setups | 14 × 12 | 8 | 1144 | 0 | 0.487 | die_b-setups.run.json |
| die_a | the latches' and clock gates', sdfbbp_1 SET_B recovery, SCE setup "D&!SCD", CLK and RESET_B pulse widths | 14 × 12, 7 | 35 | 3635 | 0 | 0.988 | die_a-14x12.run.json |
| die_a | sdfbbp_1's others, as first written | 6 × 6 | 23 | 495 | 86 | 2.225 | die_a-sdfbbp-6x6.md |

On the 6 × 6 grid die_a's sdfbbp_1 missed as the typ library did in round 1, most at a
constrained slew of 0.88968 ns and a related slew of 0.0373 ns: the setups by up to −8.75 ps
(optimistic), the holds by up to +8.19 ps, the CLK pulse width by +11.12 ps at 0.113 ns. Of its
groups there only SCE hold "D&!SCD" and the SET_B pulse width hold. The CLK and RESET_B pulse
widths were made again on the 7 points and SCE setup "D&!SCD", the unseen-point gate's setup
group of the cell, on the 14 × 12 grid. The other nine groups are left out of die_a's library
until they are characterised on the 14 × 12 grid, each in signoff/pending
(project:leftout:die/...) with its worst centre. On the finer grids the worst centre is die_a's
sdfbbp_1 SET_B recovery at (2.3037, 1.5315) ns, 450.19 ps in the table against 445.25 ps,
+4.94 ps. Making die_a's tables again took 34365 s of ngspice CPU ("The die corner and the
unseen-point gate as built", section 3.2) and die_b's 3676 s; the three sweeps took 22860, 29034
and 2894 s (3249, 3976 and 1164 s wall, on 8, 8 and 4 workers, the last beside a run on 8). The
nine groups left out would take about 1840 CPU-min on the 14 × 12 grid at their typ cost, before
their sweep (signoff/pending, project:budget:constraints).

Tests: `BetweenConstraints.*` (the bound, the centres of a table whose corners all differ, the
worst centre in both orders, the split rule on the constraint axes with an interval's larger use
in both orders, the interval picks, and each missing or failed part),
`BetweenConstraintsSpice.Dlhq1SetupFirstIntervalWithAPlantedError`, and `ConstraintGrid.*`, direct
benches between index points: at typ at 1.8 ns on both pins (sdfbbp_1 SET_B recovery, slgcp_1
GATE and SCE setup), where the 6 × 6 grid missed by +16.9, −6.1 and −6.6 ps, and on the twins at
each die's true offsets at 0.88968 ns on the constrained pin (die_a's sdfbbp_1 SET_B recovery at
a related slew of 0.34318 ns, die_a's and die_b's slgcp_1 SCE setup at 0.0373 ns), where the
6 × 6 grid missed by +28.59, −7.50 and −7.50 ps.

## 3. Side states

### 3.1 Delay arcs

An arc with a `when` is measured in that state. An arc without one is measured in every legal
side state (architecture §6.3), and at each grid point the table takes the largest delay and the
largest slew over the states. Each table is taken on its own, so cell_rise and cell_fall may come
from different states (`cell_data_from_store`, tests `CharStore.SlowestSideStateIsTakenInBothOrders`,
`FlipFlopStore.SlowestSideStateIsTakenInBothOrders`).

| arc | legal side states | example |
|---|---|---|
| through an open latch (D→Q) | the latch open, clear and preset off | dllrq_1: GATE_N = 0, RESET_B = 1 |
| latch enable (GATE_N→Q) | clear and preset off, since a side input that clears the latch holds Q | dllrq_1: RESET_B = 1 |
| latch clear (RESET_B→Q) | Q can hold 1 when the clear comes: closed with any D, or open with D = 1 | dllrq_1: (GATE_N, D) = (1, 0), (1, 1), (0, 1) |
| CLK→GCLK, rising | the enable latch takes 1 just before the edge, T(x) = 1 (section 4.3) | slgcp_1: (GATE, SCE) = (0, 1), (1, 0), (1, 1) |
| CLK→GCLK, falling | every x, int_GATE holding 1 since the rise | slgcp_1: all four |
| flip-flop clock arcs | RESET_B = SET_B = 1, one input of f left out, the pin the bench moves, where f depends on it | D moved: SCE = 0, SCD = 0 and 1. SCD moved: SCE = 1, D = 0 and 1. SCE moved: (D, SCD) = (1, 0) and (0, 1) |
| flip-flop clear and preset | the other asynchronous pin off, every level of CLK, D, SCD and SCE | 16 states |

A `when` on a flip-flop's clock arc would keep only the states it holds, and its pins would not be
moved. The skeleton's clock arcs carry none. Tests:
`CharPlanDllrq.EdgeArcTakesOnlyLegalSideStatesAndClearArcStartsFromAStoredOne`,
`IcgArcs.ClkToGclkIsMeasuredWithTheLatchHoldingOne`, `FlipFlopPlan.SdfbbpArcsTakeEveryLegalSideState`.

### 3.2 Constraints

A constraint is measured only in the side states where its pin changes the stored value. With f
the stored function of the cell's ff, latch or statetable group,

    f = clear ? 0 : preset ? 1 : next                                                     (C3)

where next is the ff's next_state, the latch's data_in while its enable is asserted, or the
statetable's next value, and where f is clear_preset_var1 when clear and preset are both
asserted. A side state s (the levels of the inputs other than the constrained pin P and the
related pin) qualifies where the Boolean difference

    ∂f/∂P (s) = f(s, P = 0) ⊕ f(s, P = 1)                                                 (C4)

is true. For recovery and removal, P is the asynchronous pin itself, so the release must change
what the clock edge stores. Where several states qualify, the table takes the largest value at
each point (`ConstraintStore.LargestSideStateIsWrittenInBothOrders`,
`IcgStore.LargestSideStateIsWrittenInBothOrders`, each side larger at one point, the points given
in both orders). For every class, a constraint off the closing or active edge, to a pin other
than the enable or clock, or with no state left is an error naming the skeleton's line. The clock
gates' planner also refuses a `when` that admits a state where (C4) is false, and the skeleton
test of section 3.3 judges every `when` that way.

Latches:

| constraint | side states |
|---|---|
| dlhq_1 D setup, hold | — (no other input) |
| dllrq_1 D setup, hold, when "RESET_B" | RESET_B = 1 |
| dllrq_1 RESET_B recovery, removal | D = 1 |
| enable pulse (GATE, GATE_N) | clear off, D = 0 and D = 1, Q moving to D from the other value, written first |
| clear pulse (RESET_B) | the latch closed (GATE_N = 1), D = 0 and D = 1, a stored 1 written first |

Clock gates, where f is T(x) of section 4.3:

| constraint | side states | why |
|---|---|---|
| lgcp_1 GATE setup, hold | — (no other latch input) | T = GATE |
| slgcp_1 GATE setup, hold, when "!SCE" | SCE = 0 | T(GATE, 0) = GATE, and with SCE = 1, T = 1 whatever GATE does |
| slgcp_1 SCE setup, hold, when "!GATE" | GATE = 0 | T(0, SCE) = SCE |
| CLK low pulse | every x, the latch first holding !T(x) | CLK's level decides the next value |
| CLK high pulse | T(x) = 1: lgcp_1 GATE = 1, slgcp_1 (0, 1), (1, 0), (1, 1) | GCLK's function moves with CLK |

The flip-flop, where (C4) gives !SCE for D, SCE for SCD and D ⊕ SCD for SCE. A point is one
search, 110 to a CONSTRAINT_4x4 table and 7 to an mpw_CONSTRAINT_4x4 table on the grid of
section 2.2, for each side state and history (section 6.4):

| timing group (pin, timing_type, when) | tables | side states | states | points |
|---|---|---|---|---|
| D setup_rising, "!SCE&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, SCE = 0, SCD = 0 and 1 | 2 | 880 |
| D hold_rising, "!SCE&RESET_B&SET_B" | rise, fall | as D setup | 2 | 1760 |
| SCD setup_rising, "SCE&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, SCE = 1, D = 0 and 1 | 2 | 880 |
| SCD hold_rising, "SCE&RESET_B&SET_B" | rise, fall | as SCD setup | 2 | 1760 |
| SCE setup_rising, "D&!SCD&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, D = 1, SCD = 0 | 1 | 440 |
| SCE setup_rising, "!D&SCD&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, D = 0, SCD = 1 | 1 | 440 |
| SCE hold_rising, "D&!SCD&RESET_B&SET_B" | rise, fall | as its setup | 1 | 880 |
| SCE hold_rising, "!D&SCD&RESET_B&SET_B" | rise, fall | as its setup | 1 | 880 |
| RESET_B recovery_rising | rise | SET_B = 1, f = 1: SCE = 0, D = 1, SCD = 0 and 1; SCE = 1, SCD = 1, D = 0 and 1 | 4 | 880 |
| RESET_B removal_rising | rise | as RESET_B recovery | 4 | 880 |
| SET_B recovery_rising | rise | RESET_B = 1, f = 0: SCE = 0, D = 0, SCD = 0 and 1; SCE = 1, SCD = 0, D = 0 and 1 | 4 | 880 |
| SET_B removal_rising | rise | as SET_B recovery | 4 | 880 |
| CLK min_pulse_width | rise (high), fall (low) | RESET_B = SET_B = 1, every (D, SCD, SCE) | 8 | 112 |
| RESET_B min_pulse_width | fall (low) | SET_B = 1, every (CLK, D, SCD, SCE) | 16 | 112 |
| SET_B min_pulse_width | fall (low) | RESET_B = 1, every (CLK, D, SCD, SCE) | 16 | 112 |
| 15 groups | | | | 11776 |

Only the release of RESET_B or SET_B (the rising edge) has recovery and removal, and only the
asserting pulse of each a pulse width. The two SCE groups of each timing_type are separate tables,
kept apart by their `when`, which the store's key holds (second review, case 2). At each point
a table also takes the largest over the histories of section 6.4: two for a setup, recovery or
removal, four for a hold.

Tests: `ConstraintPlanTest.DllrqSideStatesAreWhereThePinChangesTheStoredValue`,
`IcgPlan.EveryConstraintIsMeasuredWhereItsPinChangesTheLatchsNextValue` (every planned state
passes (C4), every state a `when` admits is planned), `IcgPlan.AWhenThatAdmitsAStateWhereThePinDoesNothingFails`,
`FlipFlopPlan.AWhenArcIsMeasuredOnlyInItsState` (the D setup, SCD hold, SCE, RESET_B recovery,
SET_B removal, CLK pulse and RESET_B pulse rows with their edges, and the 15 groups, while the
other rows follow from the same rules and are not counted by a test),
`FlipFlopPlan.ConstraintsOffTheActiveEdgeOrOnTheWrongPinFail`.

### 3.3 The skeleton test of every `when`

Architecture §6.3 asks for a test of every constraint's `when` on the skeletons alone.
`chr::check_sensitisation` groups the constraint timing groups of a skeleton by pin, related_pin
and timing_type: every setup and hold group, and any other that carries a `when`. f is (C3),
taken at some level of the related pin where it names it. Over the states s of the inputs that f
or the whens name, P and the related pin aside, the test requires

    each when W holds in some s, and (C4) is true in every s where W holds                (C5)
    every s where (C4) is true is held by one of the group's whens                       (C6)

A group without a `when` holds every s. ((C4) to (C6) are (S1) to (S3) of
src/char/sensitisation.h.) A check that cannot run is a failure, never a pass: no data function,
a `when` or statetable that does not parse, a `when` that names the constrained pin, the related
pin or a pin the cell lacks, and a recovery or removal on a pin that no clear or preset names.
Pulse widths are not checked.

With clear and preset in f, a data pin of sdfbbp_1 changes the stored value only with RESET_B and
SET_B high, so its `when` must say so. "!SCE" on D admits RESET_B = 0, where D cannot change IQ,
and fails, while the kit's form "!SCE&RESET_B&SET_B" passes (finding K5). dllrq_1's D groups carry
"RESET_B" for the same reason. Recovery and removal carry no `when` in the skeletons. One with a
`when` is judged on the asynchronous pin: for RESET_B of sdfbbp_1, "SET_B&((D&!SCE)|(SCD&SCE))"
passes and "SET_B&!SCE" fails. On the committed skeletons every group passes, eight of them on
sdfbbp_1.

`arcdelay skeleton-check [--dir DIR] [--cells CELL,…] [-v]` checks every *.lib of DIR (default
cells/) in name order, or the cells named, and prints

    FAIL CELL pin P, timing group (related_pin R, timing_type T, when "W"): REASON      (each failure)
    pass CELL pin P, timing group (related_pin R, timing_type T, when "W"): REASON      (with -v)
    sensitisation: CELL: N timing group(s) pass, M failure(s)                           (each cell)
    sensitisation: K skeleton(s), N timing group(s) pass, M failure(s): pass            (or FAIL)

It exits 1 on any failure, and a skeleton that cannot be read or an empty folder is a failure.
`make sensitisation` builds arcdelay in build/relib and runs it on cells/, with no simulation.

It is the catching command of the planted fault scan_when_inverted. tests/faults/scan_when_inverted.patch
swaps the scan select in the `when` of D's and SCD's groups, so that D's setup and hold say
"SCE&RESET_B&SET_B" and SCD's "!SCE&RESET_B&SET_B", states in which f does not depend on the pin.
signoff's `[[fault]]` applies it to a copy, runs `make sensitisation` and requires

    FAIL sg13g2_sdfbbp_1 pin D, timing group (related_pin CLK, timing_type setup_rising, when "SCE&RESET_B&SET_B")

The four swapped groups give 8 failures, since each breaks both (C5) and (C6), and the four SCE
groups still pass. The characteriser would refuse the patched skeleton as well, because no state
under "SCE&RESET_B&SET_B" lets D change the stored value. The second catch that architecture §8.6
names, signoff arcs on the rewritten Liberty, is not built (signoff/pending,
project:fault:scan-when-inverted-arcs). The store is keyed by `when`, so `make relib` leaves the
inverted groups out and signoff only notes them.

| test | what it holds |
|---|---|
| `Sensitisation.EveryCommittedSkeletonPasses` | (C5) and (C6) on every skeleton in cells/, and the command's "0 failure(s): pass" |
| `Sensitisation.InvertedScanSelectFailsNamingTheGroup` | the swap of the fault in a temporary folder: exit 1, the D and SCD lines, 4 groups passing and 8 failures |
| `Sensitisation.GarbledOrForeignWhenFails` | a `when` that does not parse, names a pin the cell lacks, the constrained pin or the clock, or holds nowhere |
| `Sensitisation.AStateNoWhenHoldsFails` | one SCE setup group removed, so the state D = 0, SCD = 1 is held by no `when`; D's setup without a `when` |
| `Sensitisation.AWhenThatAdmitsAnAssertedClearOrPresetFails` | D's "!SCE", "!SCE&SET_B" and "!SCE&RESET_B" fail at the state with RESET_B or SET_B low, "!SCE&RESET_B&SET_B" passes; dllrq_1's D fails without a `when` and passes with "RESET_B" |
| `Sensitisation.RecoveryAndRemovalWhensAreJudgedOnTheAsynchronousPin` | a passing and a failing `when` on RESET_B's recovery of sdfbbp_1, the passing one failing once clear_preset_var1 is L; dllrq_1's RESET_B removal when "D" passes and "!D" fails; a recovery on D fails |
| `Sensitisation.WhensThatAgreeWhereReleasedShareATable` | `chr::same_when_released` both ways; `liberty::fit_to_skeleton` gives each of the SCE pair its old table |
| `Sensitisation.StatetableAndLatchDataFunctions` | a precontrolled gate latch's statetable and a latch's data_in as f |
| `Sensitisation.NoDataFunctionUnreadableSkeletonOrEmptyFolderFails` | each a failure |

## 4. Constraint benches

### 4.1 Separation and window

The related pin's edge is the one that closes the storage: GATE falling for dlhq_1, GATE_N
rising for dllrq_1 and CLK rising for the clock gates and the flip-flop. Its 50 % crossing is at
t_c. The constrained pin's one edge has its 50 % crossing at

    t_x = t_c − σ   (setup, recovery)          t_x = t_c + σ   (hold, removal)            (C7)

so that a larger separation σ is always the easier one. A pulse leads at t_c and trails at
t_c + σ, σ being the width between the 50 % points of its two ramps (section 8).

Each trial has a window of its own. Its first edge, whichever pin it belongs to, starts at a fixed
time t_w, so every trial of a search sees the same history before its first edge. The transient
ends 0.5 ns and R_s C_L after its last edge (`chr::trial_window`). A trial far from the
constraint therefore runs longer than one near it, and no trial pays for the width of the
bracket. A job is one constraint table, side state, history and row of index_1 (a pulse's job
holds all its rows), in one ngspice session. Tests:
`ConstraintBench.EachTrialStartsItsFirstEdgeAtTheSameTime`,
`ConstraintBench.RecoveryAndRemovalAreSearchedFromBothHistories`.

### 4.2 Latches

The enable is open from t = 0, so the operating point sets Q to its old value and no write phase
is needed. The bench observes Q (decks/cell_constraint.sp). For recovery the constrained pin is
RESET_B and D is held at 1, so the release lets the still-open latch take D. Removal keeps Q
within 10 % of its cleared rail. The two histories of a recovery or removal are described in section 6.4.

### 4.3 Clock gates

In the kit's netlist (read, not copied), sg13g2_lgcp_1 inverts GATE through a clocked stage that
conducts while CLK is low, inverts again into int_GATE, and holds int_GATE through a keeper
clocked the other way. GCLK is the inverted NAND of CLK and int_GATE. sg13g2_slgcp_1 forms the
NOR of GATE and SCE ahead of a transmission gate open while CLK is low. So

    int_GATE ← T(x) while CLK = 0,   held while CLK = 1,   GCLK = CLK · int_GATE           (C8)

with x the latch inputs and T(x) = GATE (lgcp_1) or GATE + SCE (slgcp_1). A throw-away deck (not
committed, typ, zero offsets, 1 fF on GCLK) drove CLK low for 0–2 ns and 4–6 ns and high for 2–4
ns and 6–8 ns, and GATE high for 1–3 ns and 5–7 ns with SCE = 0:

| time, ns | CLK | GATE | int_GATE of lgcp_1, V | GCLK of lgcp_1, V | GCLK of slgcp_1, V |
|---|---|---|---|---|---|
| 0.5 | 0 | 0 | 0.0000 | — | — |
| 1.5 | 0 | 1 | 1.2001 | — | — |
| 2.5 | 1 | 1 | — | 1.2000 | — |
| 3.5 | 1 | 0 | 1.2000 | 1.2000 | 1.2000 |
| 4.5 | 0 | 0 | 0.0000 | — | — |
| 7.5 | 1 | 0 | 1.2000 | 1.2000 | 1.2000 |

int_GATE follows GATE while CLK is low and holds 1 after GATE falls with CLK high (3.5 and
7.5 ns), and GCLK passes CLK while it holds 1.

The skeletons (cells/sg13g2_lgcp_1.lib, cells/sg13g2_slgcp_1.lib) state (C8) as Liberty does:
clock_gating_integrated_cell "latch_posedge" (slgcp_1 "latch_posedge_precontrol", its test enable
ORed ahead of the latch), a statetable ("CLK GATE", "int_GATE") or ("CLK GATE SCE", "int_GATE"),
the internal pin int_GATE, GCLK's state_function "CLK * int_GATE", and the clock_gate_clock_pin,
clock_gate_enable_pin, clock_gate_out_pin and (slgcp_1, SCE) clock_gate_test_pin attributes.

The statetable is the only place that says at which level of CLK the latch is transparent.
`chr::icg_of` (src/char/icg.cpp) reads it. With N(c, x, q) the statetable's next value for clock
level c, latch inputs x and current value q, the transparent level c_t is the one where

    N(c_t, x, 0) = N(c_t, x, 1) = T(x) for every x, each latch input changing T somewhere,
    N(!c_t, x, q) = q for every x and q                                                   (C9)

and exactly one level must be each. Anything else is an error naming the file ("does not describe
a latch on CLK"). GCLK's function must also be 0 at c_t and pass int_GATE at !c_t. The benches
take everything from c_t. The clock starts at c_t, so the operating point sets int_GATE to T(x).
Setup and hold are measured to the edge away from c_t, the closing edge, and a constraint written
to the other edge is refused ("not on the closing edge of the enable latch, which the statetable
makes transparent while CLK is …"). The opening pulse is a pulse to c_t, and CLK→GCLK's
timing_sense follows from c_t too. GCLK is observed.

The planted fault lgcp_wrong_level (tests/faults/lgcp_wrong_level.patch) turns lgcp_1's
statetable over, making the latch transparent while CLK is high. Rewritten by `make relib`, it
changes only those three rows of the written library, and signoff's logic check fails on it:
"sg13g2_lgcp_1/typ/liberty/GCLK: 3 of 22 steps differ; first at step 4, after CLK=0 GATE=0, then
CLK=1 GATE=0, then CLK=1 GATE=1: 0.000 V after 1.8 ns, and the model says 1 (at least 1.08 V)".
The characteriser refuses the patched skeleton (GCLK's "CLK * int_GATE" would pass CLK while the
latch is transparent), so no bench ever runs on the wrong level.

Tests: `IcgLevel.TheStatetableStatesTheLevelForItselfAndForTheBenches` (the rows and the benches'
CLK sources, for the committed skeleton and one with the CLK column turned over),
`IcgStatetable.GarbledTablesFail` (a row that is not three fields, a word count that does not fit,
X or R words, no table, two nodes, an input named twice, a state no row covers, two rows that
disagree), `IcgStatetable.AClockGateWhoseTableOrPinsDoNotFitFails`.

### 4.4 The flip-flop

The skeleton (cells/sg13g2_sdfbbp_1.lib) gives the kit's ports Q Q_N CLK D RESET_B SCD SCE
SET_B VDD VSS, Q's function "IQ", Q_N's "IQN", and one ff group:

| attribute | value | what it says |
|---|---|---|
| ff | (IQ, IQN) | the two state names |
| clocked_on | "CLK" | the state is stored on CLK rising |
| next_state | "(D&!SCE)\|(SCD&SCE)" | SCE selects SCD over D |
| clear | "!RESET_B" | RESET_B low forces IQ to 0 |
| preset | "!SET_B" | SET_B low forces IQ to 1 |
| clear_preset_var1 | H | IQ with RESET_B and SET_B both low |
| clear_preset_var2 | L | IQN with RESET_B and SET_B both low |

With v the levels of the inputs, the value stored at CLK rising is

    f(v) = D·!SCE + SCD·SCE                                                               (C10)

and the value the benches expect IQ to hold (`chr::ff_stored_value`) is

    S(v) = var1    where RESET_B = 0 and SET_B = 0   (L: 0, H: 1)
           0       where RESET_B = 0 and SET_B = 1
           1       where RESET_B = 1 and SET_B = 0
           f(v)    where RESET_B = 1 and SET_B = 1   (after a CLK rising edge)              (C11)

A var1 of N, T or X gives IQ no one value, and S is then an error. `chr::ff_of` refuses a second
ff group, a missing clocked_on or next_state, a clocked_on, clear or preset that is not one pin, a
next_state that does not parse or names a pin that is not a data input, a clear_preset_var that
is not one of L H N T X, one var without clear and preset or clear and preset without both vars,
and any other attribute. Each error names the skeleton (`FlipFlopGroup.SdfbbpClearPresetVarsAreRead`,
`FlipFlopGroup.ClearPresetVarParsingAndGarbledGroupsFail`).

H and L come from simulating the kit's netlist. `FlipFlopSpice.BothAsyncAssertedIsWhatTheSkeletonSays`
drives RESET_B and SET_B low from t = 0 and releases them one at a time, at 1 ns and at 2 ns, at
each level of CLK and D, in both orders (8 transients of 3 ns at a 2 ps step bound, 1 fF on Q and
Q_N). With both pins low, Q and Q_N must lie within 0.12 V of the rails var1 and var2 name. After
the first release the pin still low decides. The skeleton's leading comment records the result:
with both pins low the kit's subcircuit holds Q at 1.2 V and Q_N at 0 V, at either level of CLK
and D.

A flip-flop changes its state only at a clock edge or under its asynchronous pins. So every
flip-flop constraint bench begins with a write phase that sets Q to its old value, and every
criterion looks at Q only after it, from t_w. decks/ff_constraint.sp drives every input by an
ideal ramp (PWL) source, loads Q and Q_N with ideal capacitors (`.option reltol=1e-4
method=gear`) and observes Q.

| bench | write phase | t_w, ns |
|---|---|---|
| setup, hold (D, SCD, SCE) | CLK rises at 0.20 ns and falls at 0.65 ns (50 ps edges), the constrained pin at its old level | 1.10 |
| hold from the opposite value (push) | the same CLK pair with the constrained pin at its new level, which goes back to its old level at 1.10 ns | 1.55 |
| setup or hold with a side pin moved (moved, keep-moved, push-moved) | as the row for its history without it, and the idle input of next_state at its other level, moving to the side state at 1.10 ns (50 ps) | 1.55 |
| recovery, removal, after the write pulse | the pin low from t = 0, so Q holds the forced value, and the same CLK pair | 1.10 |
| recovery, removal, from the operating point | the pin low from t = 0, CLK low until the edge under test | 0.20 |
| CLK high pulse (rise_constraint) | the CLK pair at 0.20 and 0.65 ns stores !f, the moved pin at its other level, which goes to the side state at 1.10 ns | 1.55 |
| CLK low pulse (fall_constraint) | CLK rises at 0.20 ns and stays high, storing !f, and the moved pin goes to the side state at 1.10 ns | 1.55 |
| RESET_B, SET_B low pulse | the other pin low from t = 0 and released at 0.20 ns, so Q holds the opposite value | 0.65 |

For a CLK pulse the moved pin is the first input of f, in the skeleton's pin order, on which f
depends in the side state: D where SCE = 0, SCD where SCE = 1. The idle input of a setup or hold
is the first input of f, in the same order and other than the constrained pin, on which the
written value does not depend (`chr::ff_idle_pin`): SCD for D's groups, D for SCD's, and for
SCE's the input that SCE's written level does not select (SCD where SCE is written low, D where
it is written high).

With T_x and T_r the 0–100 % times (C1) of the constrained and the related ramp, each trial at
separation σ has its window:

    setup, recovery:  t_c = t_w + max(T_r/2, σ + T_x/2),   t_last = t_c + max(T_r/2, T_x/2 − σ)
    hold, removal:    t_c = t_w + max(T_r/2, T_x/2 − σ),   t_last = t_c + max(T_r/2, σ + T_x/2)
    pulse:            t_c = t_w + T_x/2,                   t_last = t_c + σ + T_x/2        (C12)

    t_stop = t_last + 0.5 ns + R_s C_L                                                    (C13)

so that the first edge of every trial starts at t_w and the last ends by t_last. C_L is the
template's first load, 1 fF, so t_stop − t_last = 0.515 ns. Test
`FlipFlopDeck.EveryEdgeFallsAfterTheWritePhaseAndInsideTheWindow` checks (C12) and (C13) for all
15 constraints, every history, all 16 slew pairs, and trials at the rule's two ends, its middle
and the reference.

## 5. Criteria

Every criterion uses V_DD = 1.20 V, ε = 0.10 and p = 1.10 (`ConstraintSettings`). Q_new and
Q_old are the rails the observed output moves to and from, and t_stop is the end of the window.
The deck sets a delay to 1 s where the output never crosses 50 %, so that a `meas` cannot fail.

### 5.1 Latches

| kind | criterion | clean when |
|---|---|---|
| setup, recovery | capture | \|Q(t_stop) − Q_new\| ≤ ε V_DD and d(σ) ≤ p · d_ref (C14) |
| hold, removal | keep | max over the window of \|Q(t) − Q_old\| ≤ ε V_DD (C15) |
| min_pulse_width | pulse | \|Q(t_stop) − Q_new\| ≤ ε V_DD (C16) |

d(σ) is the delay from the constrained pin's 50 % to Q's 50 %. d_ref is d where it cannot be
pushed out: at the separation σ_ref of (C20), where the constrained ramp ends 300 ps before the
enable's closing ramp starts, or at the clean end σ_hi of the bracket rule (C24) where that lies
further out. At the grid's fast slews σ_hi = 512 ps is the further, and an unseeded search tries
it first, so its first trial is also the reference. Elsewhere, and at every seeded point (section
6.2), the reference is a run of its own before the first trial, counted as one more transient. A
seeded clean end near the constraint therefore never becomes the reference (finding CH1). At a
slow ramp the clean end itself is not far: at (2.5074, 2.5074) ns sg13g2_dlhq_1's D→Q is
461.4 ps at 512 ps against 451.3 ps at σ_ref = 4479 ps (finding E1). Tests, each just inside and
just past its limit:
`ConstraintCriterion.CaptureDelayJustInsideAndJustPastTenPercent` (219.99 and 220.01 ps against
1.1 × 200 ps), `ConstraintCriterion.CaptureEndLevelWithinTenPercentOfTheNewRail`,
`ConstraintCriterion.KeepStaysWithinTenPercentOfTheOldRail`, `ConstraintCriterion.PulseDoesItsWork`
(0.1199 and 0.1201 V from a rail). `ConstraintBracketRule.TheCleanEndOfASetupOrRecoveryPassesTheConstrainedRampAndTheReferenceLead`
holds the latches' σ_ref (512, 1368, 2405 and 4479 ps), and `LatchReference.*` the written setup
tables against direct benches at (2.5074, 2.5074) ns.

### 5.2 Clock gates

The criteria of a clock gate look at GCLK (architecture §6.4, finding O2). With G(t) the voltage
of GCLK (CLK stays high to t_stop) and d(σ) the delay from CLK's 50 % to GCLK's 50 % rising:

| constraint | criterion | clean when |
|---|---|---|
| setup, enable rising (rise_constraint) | gclk-pulse | \|G(t_stop) − V_DD\| ≤ ε V_DD and d(σ) ≤ p · d_ref (C17) |
| setup, enable falling (fall_constraint) | gclk-low | max over the window of G ≤ ε V_DD (C18) |
| hold, enable rising (rise_constraint) | gclk-low | (C18), so GCLK is not glitched |
| hold, enable falling (fall_constraint) | gclk-whole | G reaches 0.95 V_DD, from then to t_stop min G ≥ (1 − ε) V_DD, and d(σ) ≤ p · d_ref (C19) |

(C19) says the GCLK pulse is neither cut short (G falls back while CLK is high), nor glitched by
more than 10 % of the rail, nor late. An enable that falls too soon after the clock edge upsets
the enable latch while GCLK rises, and GCLK's rising edge is pushed out well before the pulse is
cut. The deck gives the delay as 1 s where the pulse is not whole. At typ the push-out sets the
falling-enable hold where the enable ramp is slower than the clock's, by up to 55.00 ps
(sg13g2_lgcp_1) and 88.75 ps (sg13g2_slgcp_1 GATE) at (2.5074, 0.0186) ns, and a whole pulse alone
sets it where the clock ramp is the slower. `HoldPushOut.ClockGateSce` and
`HoldPushOut.ClockGateGate` hold sg13g2_slgcp_1's tables at (0.035, 0.035) ns on direct benches,
as for the flip-flop in section 5.3. Which criterion a bench takes
follows from the statetable: with T the value the latch takes for the pin's old and new level,
GCLK's new value F(!c_t, T_new) picks (C17) or (C18) for a setup, and its old value F(!c_t, T_old)
picks (C18) or (C19) for a hold.

CLK→GCLK starts at the clock's edge, not at the constrained pin's, so d_ref is taken where it
cannot be pushed out. For a setup that is the separation at which the GATE (or SCE) edge ends
300 ps before the clock edge starts, and for a hold the one at which it starts 300 ps after the
clock edge ends, or the rule's clean end where that lies further out:

    σ_ref = max(σ_hi, T_x/2 + T_r/2 + 300 ps)                                            (C20)

with T_x and T_r the 0–100 % times of the constrained and the related ramp. Where σ_ref is not
the first clean end the search tries (every seeded point, and at a setup every slew pair but the
fastest), the reference is a run of its own, counted as one more transient. With a slow GATE
ramp a setup's clean end σ_hi may then prove disturbed, and the bracket widens towards (C27).

Tests, each just inside and just past its limit:
`IcgCriterion.GclkPulseDelayJustInsideAndJustPastTenPercent` (76.99 and 77.01 ps against
1.1 × 70 ps, end level 1.0801 and 1.0799 V), `IcgCriterion.GclkLowStaysWithinTenPercentOfVss`
(0.1199 and 0.1201 V), `IcgCriterion.GclkWholeNeitherCutShortNorGlitchedNorPushedOut` (the same
delays and end levels, the deck's 1 s, the bench's delay measured only inside the whole-pulse
test, and the hold's reference at 512, 2405 and 4479 ps),
`IcgCriterion.GclkPulseTakesItsReferenceFromTheCleanEnd`.

### 5.3 The flip-flop

Q_old and Q_new are S of (C11) with the constrained pin at its old and at its new level:

| kind | criterion | clean when |
|---|---|---|
| setup, recovery | capture | \|Q(t_stop) − Q_new\| ≤ ε V_DD and d_K(σ) ≤ p · d_K,ref (C21) |
| hold (history keep), removal | keep | max over t_w ≤ t ≤ t_stop of \|Q(t) − Q_old\| ≤ ε V_DD |
| hold (history push) | capture of Q_old | \|Q(t_stop) − Q_old\| ≤ ε V_DD and d_K(σ) ≤ p · d_K,ref (C21a) |
| min_pulse_width (CLK, RESET_B, SET_B) | pulse | \|Q(t_stop) − Q_new\| ≤ ε V_DD, as (C16) |

A hold is searched from the old value written (keep) and from the opposite value written (push,
the second row of the bench table in section 4.4), each also with a side pin moved (section 6.4),
and the largest separation is written. From the old value the edge under test never moves Q, so a
late CLK→Q cannot be seen there. From the opposite value the edge must move Q to Q_old in time,
and a data edge just after the clock pushes CLK→Q out before it makes the flip-flop take the new
value. At typ the push histories are the larger at every point of the four hold groups, by 7.50
to 80.25 ps, most where a slow data ramp meets a fast clock (run record
liberty/typ/arcdelay_typ.setup-hold.run.json). For sg13g2_sdfbbp_1 D hold_rising rise_constraint
(SCD = 0):

| (D, CLK) slews, ns | keep, ps | push, ps |
|---|---|---|
| (0.0186, 0.0186) | −106.00 | −89.25 |
| (0.0186, 2.5074) | 24.00 | 36.25 |
| (2.5074, 0.0186) | −533.25 | −489.00 |
| (2.5074, 2.5074) | −381.25 | −367.25 |

`HoldPushOut.FlipFlopDAtTyp` and `HoldPushOut.FlipFlopDAtDieA` hold the written tables against
direct benches that use none of the characteriser's benches or search (tests/unit/direct_support.h): at
(0.035, 0.035) ns, 5 ps after the table's hold CLK→Q must stay within 1.1 times its far value, and
5 ps before it Q must be disturbed.

d_K(σ) is the delay from CLK's 50 % to Q's 50 %, both taken after t_w. This is the clock's delay,
as architecture §6.4 asks for a flip-flop, where the latches take the constrained pin's. For a
CLK pulse Q_new is f, for a RESET_B pulse 0 and for a SET_B pulse 1. A bench whose side state gives
Q_old = Q_new is refused ("the side state does not let D change Q").

The reference d_K,ref is CLK→Q at the separation σ_ref of (C20), rounded up to the search grid
(for a hold, the constrained edge starting 300 ps after the clock edge ends).
Where an unseeded search's first clean end σ_hi is σ_ref, that trial is the reference and the
deck prints rn = 0. Otherwise the reference is a run of its own at σ_ref before the search, the
deck prints rn = 1, and the run counts as one more transient of the point. A reference in which
Q does not end within ε V_DD of Q_new, or never crosses 50 %, ends the point with no search
("the reference at … ps: the output did not reach its new value"). With the bracket rule (C26),
a setup's first clean end is the reference only at (0.0186, 0.0186) ns (σ_hi = 514 ps) and only
unseeded. At the other 15 slew pairs of a setup table the reference is a run of its own, at
746.0 to 4479.0 ps.

Tests: `FlipFlopCriterion.CaptureOnTheClockDelayJustInsideAndJustPastTenPercent` (329.99 and
330.01 ps against 1.1 × 300 ps, a reference apart counted as a fourth transient, a reference that
never captured or ended at 1.0799 V failing the point, end levels 1.0801 and 1.0799 V),
`FlipFlopCriterion.HoldKeepsQWithinTenPercentOfItsOldRail` (0.1199 and 0.1201 V from 0 V, 1.0801
and 1.0799 V from 1.2 V), `FlipFlopDeck.CaptureTimesTheClockAndEveryCriterionLooksOnlyAfterTheWritePhase`
(the `meas` trigger on CLK and target on Q with td = t_w, the 1.1 × $dref test, the reference at
the first clean end at the fastest slews and apart at 4479.000 ps at the slowest, a hold's extreme
taken from t_w, a hold from the opposite value with D's source, its capture of the old value and
its reference, the clock and the criterion's start of a removal from each history, a side state
that does not move Q refused), `ConstraintStore.LargerHistoryIsWrittenInBothOrders` (a removal's
and a hold's two histories).

## 6. The search

### 6.1 One session a point

Each constraint point is one search inside the `.control` loop of one ngspice session. Separations
lie on a grid of 0.25 ps,

    σ_k = k × 0.25 ps,   k an integer,                                                    (C22)

so that the deck carries only integers from trial to trial. ngspice prints and substitutes
variables with six significant digits (`$&x` of 1.23456789e-10 gives 1.23457E-10 in a probe
deck), so a separation carried as text would lose 0.01 ps at a few ns. k is exact, and the netlist
forms σ from it. The bracket rule (section 6.5) puts its bracket [k_min, k_max] on this grid,
outwards, and no trial lies outside it.

We keep the search in the loop rather than in rounds driven from C++ for three reasons. A point
then costs one session and one model load, where rounds would reload the models or hold a
session open across them. The count of transients is fixed by the deck, not by a driver. And the
search needs no exchange between ngspice and the programme.

### 6.2 Proofs and narrowing

A search has three parts.

1. **The first bracket.** The first point of a job takes the rule's bracket. Every later point is
   seeded from the point before it in the same job, its neighbour along the related slew (a
   pulse's job runs along its rows). The seed s is that point's proved clean end, moved by the
   change of the rule's anchor and held inside the rule's bracket. The anchor is 0 for a two-pin
   constraint and half the ramp for a pulse, since a width follows T_x/2 (C25). The seeded
   bracket is [s − m, s + m].
2. **The proofs.** The clean end is tried first, then the disturbed end. A failed proof is not
   wasted. A clean end found disturbed becomes the disturbed end, and the next attempt lies 2m,
   then 4m and 8m further out, then at the rule's end. A disturbed end found clean becomes the
   clean end, and the disturbed end moves down the same way. If the rule's end itself fails, or
   the count is spent first, the bracket is not proved and the point fails.
3. **Narrowing.** Each trial lies strictly inside the bracket, and the search stops when the
   bracket is one grid step wide or the count is spent. The trial is chosen by regula falsi on
   the criterion's measure y at the disturbed end k_d and the clean end k_c,

       k = k_d + y_d (k_c − k_d) / (y_d − y_c), rounded, and kept within k_d + 1 … k_c − 1    (C23)

   where both measures are usable, lie on their own sides (y_d > 0 ≥ y_c) and differ by at least
   0.001, and where the transients left are not exactly the halvings the bracket still needs.
   Otherwise the trial is the midpoint. A regula falsi step can narrow the bracket by less than
   half. With transients to spare that costs nothing, with exactly enough, halving closes the
   bracket for certain and is taken, and with too few, halving cannot close it either. When the
   same end is replaced twice running, the other end's measure is halved (the Illinois step), so
   that regula falsi does not creep up on one side.

| criterion | measure y, positive on the disturbed side | unusable where |
|---|---|---|
| capture, gclk-pulse | d / d_ref − 1.1 | the output never crossed 50 %, or there is no reference |
| keep, gclk-low, gclk-whole, gclk-passes, pulse | (distance of the judged level from the rail the criterion holds it to − 0.12 V) / 1.2 V | that distance reaches 1.08 V, because the output went to the other rail and the measure has run out (gclk-whole: GCLK never reached 95 %) |

The deck prints y as an integer in units of 1e-5.

| setting (`ConstraintSettings`) | value |
|---|---|
| grid | 0.25 ps |
| seed margin m | 16 ps |
| widenings | 3 (2m, 4m and 8m further), then the rule's end |
| flat | 0.001 (100 units of y) |
| count | 2 + 12 search transients (proofs, widenings and narrowing), and one more for a reference run apart |
| reference lead | 300 ps |

A value comes only from a final bracket whose two ends were simulated. A point whose final bracket
is wider than 0.25 ps, because the count was spent first, is written with its width and noted
(section 10).

### 6.3 The deck and the C++ rule

The same rule is written twice, in the deck and in C++ (`chr::SearchRule`). The deck prints every
trial (k, its verdict, the metric, Q's end level, the measure and whether it is usable), the seed
it used and the phase it ended in. `chr::decide_search` judges each trial again by the criteria
of section 5, recomputes its measure and replays the rule on the deck's measures. It fails the
point when a verdict disagrees, a measure does not follow from its trial's figures, the deck
tried any other grid index than the rule gives, stopped early or ran on, or ended in another
phase. A measure may differ in its last unit, because ngspice reads a decimal number to within
an ulp of the C library's reading (0.3 reads as 0.30000000000000004 in a probe deck). For the
same reason a verdict whose comparison has its two sides within 4 units in the last place of the
largest figure in it stands as the deck judged it (`chr::trial_at_tie`). The deck's 6-digit figures can meet a limit exactly:
at the typ sweep's sdfbbp_1 SCE setup "D&!SCD" centre (0.235, 0.134) ns, a delay of 308.253 ps
against 1.1 × 280.23 ps, which ngspice judged disturbed and C++ clean.
`chr::decide_constraint_job` also requires each point's seed to be the previous point's proved
clean end.

| test (no ngspice) | what it holds |
|---|---|
| `ConstraintSearch.TwelveStepsReachAQuarterPicosecondInsideTheProvedBracket` | an unseeded search with a measure that has run out: 2 + 12 trials, every one a halving, to 0.25 ps |
| `ConstraintSearch.ABracketThatCannotBeProvedFailsThePoint` | the rule's long end disturbed, its short end clean, the count spent on widenings; a deck that claims a proved bracket |
| `ConstraintSearch.ASeededBracketWhoseProofFailsWidensThenProvesOrFails` | a failed clean end becomes the disturbed end and the next attempt proves; a failed disturbed end widens twice; three widenings and the rule's end, which fails; a seed beyond the rule's bracket |
| `ConstraintSearch.ATrialOutsideTheBracketIsClampedToIt` | (C23) landing on either end is kept one grid step inside; rounding of negative k |
| `ConstraintSearch.AFlatUnusableOrNonMonotonicMeasureFallsBackToTheMidpoint` | measures 99 and 100 units apart; an unusable end; y on the wrong side at either end; exactly the halvings needed left, one more and one fewer |
| `ConstraintSearch.RegulaFalsiOnAGradedMeasureAndItsIllinoisStep` | a graded measure resolved in 4 trials where halving needs 9; the Illinois step on its numbers |
| `ConstraintSearch.ADelayOnTheLimitInDecimalsKeepsTheDecksVerdict` | that centre's figures judged either way; one unit of the sixth digit either side, which fails; a level on its tolerance at either rail; a garbled figure |
| `ConstraintSearch.ADeckVerdictMeasureOrGridIndexThatDisagreesFails` | a verdict, a measure, a usable flag or a grid index the deck got wrong; a deck that stopped early |
| `ConstraintSearch.MoreThanTwelveStepsFail` | 15 transients |
| `ConstraintSearch.CaptureTakesItsReferenceFromTheCleanEndOrApart` | the unseeded first clean end as the reference, just inside and just past 1.1 times it; a reference run apart, one that did not capture, one taken the other way |
| `ConstraintSearch.EachPointIsSeededFromTheJobsPreviousPoint` | the seed, a pulse's anchor, the rule's bracket around it, and the deck's own view of its proved bracket |
| `ConstraintDeckOutput.GarbledOrMissingResultsFailThePoint` | every garbled or missing name of a point's output |

Three SPICE tests run one point each through the whole search:

| test | point | result |
|---|---|---|
| `ConstraintSpice.OneSetupPointOfDlhqLiesInItsProvedBracket` | dlhq_1 D setup_falling rise_constraint at (0.0186, 0.0186) ns | 96.000 ps in the bracket −512 … +512 ps, final width 0.250 ps, 14 transients, 5.1 s of ngspice CPU (the typ table holds 0.096 ns) |
| `IcgSpice.OneGateSetupPointOfLgcpLiesInItsProvedBracket` | lgcp_1 GATE setup_rising rise_constraint at (0.0186, 0.0186) ns | 95.250 ps, 14 transients, CLK→GCLK reference 70.382 ps, 2.3 s (the typ table holds 0.095 ns) |
| `FlipFlopSpice.OneDSetupPointLiesInItsProvedBracket` | sdfbbp_1 D setup_rising "!SCE&RESET_B&SET_B" rise_constraint, SCD = 0, at (0.0186, 0.0186) ns | the bracket −510 … +514 ps proved, the value inside it, at most 14 transients, resolved to 0.25 ps, a positive CLK→Q reference (its printed figures are not committed) |

Every time of a constraint deck's ramps is put on a 1 fs grid in the deck,
`{nint((expr)*1e15)*1e-15}` (`chr::on_fs_grid`). Where the trial's separation is (T_r − T_c)/2,
both ramps start at the same time in exact arithmetic. The deck's two expressions for that time
then came out a few ulps apart, and ngspice stopped at the pair of breakpoints with "Timestep too
small; time = 1.1e-09, timestep = 3.75e-24". That happened at three points of the die run, in
sg13g2_sdfbbp_1's D setup_rising and SCE hold_rising at (index_1[1], index_2[2]), where
(283.33 − 93.33)/2 = 95 ps lies on the 0.25 ps grid. `ConstraintSpice.RampsThatStartTogetherRunOnTheFemtosecondGrid`
runs that trial on two inverters: with the times as written the run stops, and on the grid it runs.
A point that ngspice still stops with "Timestep too small" runs once more, alone in a job of its
own and so unseeded, at half its step bound; only that completed run gives it a value, and the
store keeps the stop, the retry's job, bound and CPU with the point
(`ConstraintRetry.AStoppedPointIsPlannedAloneAtHalfItsStepBound` holds which points are retried
and how they are planned; the retry's path through `chr::characterise_cell` has no test of its
own, since no committed run stops).

### 6.4 Histories

A bench's history before the edge under test is part of the measurement, so a point may be
searched from several histories, each in jobs of its own, and the largest separation is written
(architecture §6.4, finding K1). A point with any history missing leaves its table out.

| constraint | histories |
|---|---|
| recovery, removal | op (the pin asserted since the operating point), write (after the write pulse) |
| flip-flop setup | held (the side pins at their levels since the operating point), moved (a side pin moved after the write phase) |
| flip-flop hold | keep, push (section 5.3), keep-moved, push-moved |
| every other | its bench's one history |

For a latch, from the operating point the clear is
asserted from t = 0 and the enable closes once, at t_c. After the write pulse the enable first
closes at 0.20 ns and opens again at 0.65 ns (50 ps edges) with the clear still asserted, and Q
is judged from t_w = 1.1 ns. The flip-flop's two histories are the rows of the table in section
4.4.

It matters for the flip-flop. The kit's cell has internal nodes between series transistors that
no rail drives while SET_B or RESET_B is asserted. The write pulse leaves two of them (net1 and
net10) at about 0.82 V, where a start from the operating point leaves them at 1.16 to 1.20 V, and
the edge under test then sees a different cell.
`FlipFlopSpice.SetBRemovalFromTheOperatingPointIsDisturbedWhereTheWritePulseKeepsQ` runs one trial
at −124.9 ps from each history, SET_B removal_rising at typ with CLK at 18.6 ps, SET_B at
1263 ps, D = 0, SCD = 1, SCE = 0 and RESET_B = 1. From the operating point Q falls to 0.0000 V
(disturbed), after the write pulse it stays at 1.1998 V (clean).

This is how signoff found it. The committed typ tables of sg13g2_sdfbbp_1 were searched after
the write pulse alone, and a signoff run before the group was left out failed
`sg13g2_sdfbbp_1/typ/removal/CLK-SET_B/rise`. The table gave −133.2 ps at CLK 18.6 ps and SET_B
1263 ps, and in ngspice the cell still failed at −124.9 ps, starting from the operating point
with SET_B low (Q moved by its whole swing). The group is left out of the typ library
(`arcdelay liberty --leave-out`, Makefile LEAVE_OUT_TYP) and stands in signoff/pending with this
error until its tables are made again. On the row of that point (`make bench`, section 11.3) the
current search writes these values, each the largest over the side states and histories:

| SET_B removal_rising, ps | (2, 0) | (2, 1) | (2, 2) | (2, 3) |
|---|---|---|---|---|
| committed table (after the write pulse only) | −133.25 | −5.25 | 78.25 | 164.00 |
| current search (the larger history is the operating point) | −121.50 | 5.50 | 87.50 | 171.25 |

After the write pulse the current search stays within 0.25 ps of the committed values (−133.50 ps
at (2, 0)), and the operating point is larger by 7.25 to 11.75 ps. In the review's own side
state the operating point gives −122.50 ps at (2, 0), where signoff found Q disturbed at
−124.9 ps. The typ run of the flip-flop's recovery and removal with both histories (record
liberty/typ/arcdelay_typ.constraints.sdfbbp.run.json; each history the largest over its four side
states, 36 points a table):

| group | larger history | operating point less write pulse, ps | table at (SET_B or RESET_B 1.263, CLK 0.0186) ns, ps |
|---|---|---|---|
| RESET_B recovery_rising | write pulse at every point | −5.25 … −3.25 | 337.00 |
| RESET_B removal_rising | operating point at every point | +3.00 … +6.50 | −291.50 |
| SET_B recovery_rising | write pulse, or equal at 4 points | −22.75 … 0.00 | 481.75 |
| SET_B removal_rising | operating point at every point | +2.00 … +16.75 | −121.50 |

At the review's point the SET_B removal table now gives −121.50 ps, where signoff found the cell
disturbed at −124.9 ps. Both groups of SET_B are back in the typ library and signoff judges them
(section 12).

The flip-flop's setup and hold are searched with a side pin moved as well (finding CH4). From
the operating point the internal nodes between series transistors sit at their leakage levels,
and a side pin that changed shortly before the edge leaves some of them at a rail, so the capture
is slower. In the moved histories the idle input of next_state (section 4.4) stands at its other
level through the write phase and moves to the side state at 1.10 ns. At typ (run record
liberty/typ/arcdelay_typ.setup-hold.run.json) the moved history sets SCE setup_rising
"!D&SCD&RESET_B&SET_B" rise_constraint by 2.50 to 10.00 ps above the held one, the most at the
slowest SCE ramp, and "D&!SCD&RESET_B&SET_B" by up to 2.00 ps. At (1.263, 1.263) ns the first
gives 332.25 ps against 324.50 ps held, and `SetupHistory.FlipFlopSceWithScdMovedAfterTheWrite`
holds that point on a direct bench. Elsewhere the moved history changes no table by more than
0.25 ps, and the two holds that keep the old value (keep, keep-moved) never set a hold.

Every search stands in the store, each point with its history. The table takes the largest value
at each point, and a point with any history missing leaves the table out, named with the
point, side state and history. Tests: `ConstraintStore.LargerHistoryIsWrittenInBothOrders` (each
history larger at one point, in both orders, one history missing),
`ConstraintBench.RecoveryAndRemovalAreSearchedFromBothHistories` (the enable's source and the
criterion's start in each deck), `Unseen.TruthTakesTheLargerHistoryInBothOrdersAndNeedsBoth`.

### 6.5 The bracket rule

The rule (`chr::constraint_bracket`, `chr::ff_constraint_bracket`) gives a bracket 2^12 × 0.25 ps
= 1.024 ns wide, so that 12 steps reach 0.25 ps exactly. For the latches and the clock gates

    setup, hold, recovery, removal:   [σ_lo, σ_hi] = [−512, +512] ps                        (C24)
    min_pulse_width:                  σ_lo = max(0, T_x/2 − 512 ps),  σ_hi = σ_lo + 1024 ps   (C25)

Two superposed ramps cross 50 % only when their separation exceeds T_x/2, which is why (C25)
follows the slew. The flip-flop's setup, hold, recovery and removal follow both ramps:

    c = sign · (0.10 T_x − 0.05 T_r), rounded to 1 ps;   [σ_lo, σ_hi] = [c − 512, c + 512] ps   (C26)

with sign = +1 for setup and recovery and −1 for hold and removal. Its pulse widths keep (C25).
The centres c on the kit's grid, in ps, for setup and recovery (hold and removal: −c):

| constrained slew \ related slew, ns | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 2 | −40 | −102 | −206 |
| 0.51636 | 85 | 43 | −19 | −123 |
| 1.263 | 209 | 167 | 105 | 2 |
| 2.5074 | 416 | 375 | 313 | 209 |

The rules rest on probes at the grid's four corners, throw-away programmes (not committed) that
called the job builders with wide brackets: −3000 to +5000 ps at 2 ps resolution for dlhq_1,
−2000 to +2000 ps at 1 ps for dllrq_1, and pulse widths from T_x/2 to T_x/2 + 2048 ps (from
T_x/2 − 1024 ps at the two slower slews). For the latches, with the range of the typ run that
made the committed tables beside it:

| constraint | probe range, ps | typ run range, ps |
|---|---|---|
| dlhq_1 D setup_falling | −205 … ≤ +406 | −206.75 … +376.75 |
| dlhq_1 D hold_falling | −373 … +227 | −373.50 … +225.75 |
| dllrq_1 D setup_rising | −121 … +356 | −121.25 … +355.75 |
| dllrq_1 D hold_rising | −351 … +132 | −351.50 … +131.75 |
| dllrq_1 RESET_B recovery_rising | −241 … +141 | −242.00 … +140.50 |
| dllrq_1 RESET_B removal_rising | −127 … +269 | −127.50 … +268.00 |
| dlhq_1 GATE min_pulse_width | 51 … 73 (fast); T_x/2 − 29 … T_x/2 (2.5 ns) | 51.00 … 2062.50 |
| dllrq_1 GATE_N min_pulse_width | 82 … 95 (fast); T_x/2 + 35 (2.5 ns) | 82.25 … 2126.50 |
| dllrq_1 RESET_B min_pulse_width | 77 (fast); T_x/2 − 7 (2.5 ns) | 76.50 … 2082.75 |

In that run every one of the 184 points proved its bracket, and the values lay at least 51 ps
inside the short end (dlhq_1's GATE pulse at 0.0186 ns) and 135 ps inside the long end (dlhq_1's
setup rise at (2.5074, 0.0186) ns). Test `ConstraintBracketRule.TwelveStepsReachAQuarterPicosecondOnTheWholeGrid`.
For the flip-flop, the extremes stand only in test
`FlipFlopBracket.TwelveStepsReachAQuarterPicosecondAndTheProbeValuesLieInside`, which requires
each to lie at least 100 ps inside its bracket of (C26):

| constraint | constrained, related slew, ns | probe value, ps | bracket, ps | to the nearer end, ps |
|---|---|---|---|---|
| setup | 2.5074, 0.0186 | 649.00 | −96 … 928 | 279.00 |
| setup | 2.5074, 0.0186 | 539.50 | −96 … 928 | 388.50 |
| setup | 0.0186, 2.5074 | −117.50 | −718 … 306 | 423.50 |
| setup | 0.0186, 0.0186 | 213.75 | −510 … 514 | 300.25 |
| setup | 2.5074, 2.5074 | 473.75 | −303 … 721 | 247.25 |
| recovery | 0.0186, 2.5074 | −290.25 | −718 … 306 | 427.75 |
| recovery | 2.5074, 0.0186 | 452.75 | −96 … 928 | 475.25 |
| hold | 2.5074, 0.0186 | −616.00 | −928 … 96 | 312.00 |
| hold | 2.5074, 2.5074 | −466.50 | −721 … 303 | 254.50 |
| hold | 0.0186, 2.5074 | 163.75 | −306 … 718 | 469.75 |
| hold | 0.0186, 0.0186 | −161.50 | −514 … 510 | 352.50 |
| removal | 0.0186, 2.5074 | 325.50 | −306 … 718 | 392.50 |
| removal | 2.5074, 2.5074 | 83.75 | −721 … 303 | 219.25 |
| removal | 2.5074, 0.0186 | −404.50 | −928 … 96 | 500.50 |

The latches' fixed bracket (C24) would not hold the setup of 649.00 ps, and the test checks that
too.

The probes did not hold every side state. In the typ run of the flip-flop, SET_B
recovery_rising at (2.5074, 0.0186) ns in the side state D = 0, SCD = 0, SCE = 0, RESET_B = 1
could not prove its clean end of 928 ps. SET_B stood at about 0.87 V when CLK rose, and CLK→Q was
269.4 ps against a reference of 234.1 ps, 1.151 times it (finding K2). So the clean end of a setup
or recovery may widen further, to where the constrained edge ends the reference lead of 300 ps
before the related edge's 50 %:

    setup, recovery:   σ_max = max(σ_hi, T_x/2 + 300 ps)                                   (C27)

A bracket reaches that end only by widening, after σ_hi proved disturbed, which can happen in
every class now that each capture takes its reference at σ_ref of (C20). A check of
that row at commit 013202c (`arcdelay characterise --corner typ --cells sg13g2_sdfbbp_1 --arc
sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising --row 3 --side D=0,RESET_B=1,SCD=0,SCE=0 --no-caps
--workers 4`) widened the bracket to 960, 1024 and 1152 ps, clean there, and gave 1104.50 ps from
both histories, in 14 transients and the reference. The row's other points came to 768.50, 555.00
and 355.50 ps from the operating point and 768.50, 556.00 and 378.25 ps after the write pulse. The
group stays left out of both libraries (signoff/pending,
project:leftout:typ/sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising) until its tables are made again.

Tests: `ConstraintBracketRule.TheCleanEndOfASetupOrRecoveryPassesTheConstrainedRampAndTheReferenceLead`
(at a 2.5074 ns slew the clean end may reach 2389.5 ps, a ramp of 424 ps needs no more and one of
424.3 ps one grid step more), `FlipFlopBracket.TheRecoveryCleanEndPassesTheSlowRampAndTheReferenceLead`
(every setup and recovery of the cell at the K2 point, with the rule's bracket −96 … 928 ps, the
clean end up to 2389.5 ps and the reference at 2405 ps, nothing moving at the fastest slews, and a
removal keeping its bracket).

## 7. Step bounds

Each constraint class (bench family and kind) has its own step bound, from a step-halving study.
A class takes the largest bound whose value stays within 0.25 ps, one grid step, of the value at
half of it, every smaller bound doing the same. One point a class does not settle it. At the
grid's fastest corner the delays of short ramps want the smaller steps, and at the slow corners
the criteria are flatter: the flip-flop's recovery at (3, 3) moves its value by about 1 ps for
0.035 ps of CLK→Q, and 3 ps steps move the reference enough to shift it by 0.5 ps. So the study
runs every class at the corners (0, 0), (3, 3) and (3, 0) of the constraint grid, each an unseeded
search of the point alone, and the class takes the least bound that holds at all three:

| class | step bound, ps | ngspice CPU a transient against 0.75 ps |
|---|---|---|
| latch setup, hold, removal; clock gate setup, hold; flip-flop setup, hold | 3 | 0.29 to 0.34 |
| latch recovery; flip-flop removal | 6 | 0.20 to 0.21 |
| flip-flop recovery | 1.5 | 0.54 |
| every pulse width | 24 | 0.09 to 0.10 |

The bounds stand in `chr::class_step_bound`. A bound is shrunk by 3 % at a time until no ramp of
the point, nor the write phase's 50 ps edges or 400 ps gaps, is within 1 % of a whole number of
steps (`chr::tmax_off_grid`). A probe deck whose 4.179 ns ramp was exactly 5572 steps of 0.75 ps
stopped with "Timestep too small; time = 8.98837e-09, timestep = 9.375e-25" at the end of the
ramp. At the slowest ramps the bounds are therefore up to 3 % short of the nominal ones. A
reference run apart takes its point's bound. The delay benches take `step_bound(t_t, C_L)`.
Tests: `ConstraintStepBound.RampsStayOffTheStepGrid`,
`StepStudy.TheLargestBoundWithinAQuarterPicosecondOfItsHalf`,
`StepStudy.AFailedSearchOrAGarbledLadderFails`, `StepStudy.EveryCaseIsOnePointOfItsCell`,
`StepStudy.EveryConstraintOfTheSkeletonsHasItsClassBound`.

The study is `arcdelay step-study --workers 4 --build build --out build/step-study.md` (`make
step-study`) at commit 85ccf87: 252 searches, 3563 transients, 80.2 min of ngspice CPU. An
unseeded search at the class bound took 1.1 to 8.8 s of ngspice CPU for a latch or clock-gate
point and 3.6 to 44.0 s for a flip-flop point (the last the recovery at 1.5 ps), against 4.0 to
40.4 s and 12.1 to 115.2 s at 0.75 ps. Values in ps at step bounds 0.375 to 24 ps:

| class | timing group and table, side state | point | 0.375 | 0.75 | 1.5 | 3 | 6 | 12 | 24 | holds to, ps |
|---|---|---|---|---|---|---|---|---|---|---|
| latch/setup | dlhq_1 D setup_falling rise, - | (0, 0) | 96.00 | 96.00 | 96.00 | 96.00 | 96.50 | 97.00 | 97.75 | 3 |
| latch/setup | dlhq_1 D setup_falling rise, - | (3, 3) | 337.25 | 337.25 | 337.25 | 337.25 | 337.25 | 337.25 | 338.75 | 12 |
| latch/setup | dlhq_1 D setup_falling rise, - | (3, 0) | 376.75 | 376.75 | 377.00 | 377.00 | 377.50 | 377.75 | 377.50 | 3 |
| latch/hold | dlhq_1 D hold_falling rise, - | (0, 0) | -90.25 | -90.25 | -90.25 | -90.50 | -90.75 | -91.25 | -91.25 | 6 |
| latch/hold | dlhq_1 D hold_falling rise, - | (3, 3) | -286.00 | -286.00 | -286.00 | -286.00 | -286.00 | -286.50 | -287.75 | 6 |
| latch/hold | dlhq_1 D hold_falling rise, - | (3, 0) | -373.50 | -373.50 | -373.50 | -373.50 | -374.25 | -374.50 | -373.75 | 3 |
| latch/recovery | dllrq_1 RESET_B recovery_rising rise, D=1 (op) | (0, 0) | -20.75 | -20.75 | -20.75 | -20.50 | -20.25 | -21.75 | -21.00 | 6 |
| latch/recovery | dllrq_1 RESET_B recovery_rising rise, D=1 (op) | (3, 3) | -80.75 | -80.75 | -80.75 | -80.75 | -80.75 | -81.00 | -81.25 | 24 |
| latch/recovery | dllrq_1 RESET_B recovery_rising rise, D=1 (op) | (3, 0) | 140.50 | 140.50 | 140.50 | 140.50 | 140.75 | 139.75 | 139.75 | 6 |
| latch/removal | dllrq_1 RESET_B removal_rising rise, D=1 (op) | (0, 0) | 38.75 | 38.75 | 38.75 | 39.00 | 39.50 | 40.00 | 40.25 | 3 |
| latch/removal | dllrq_1 RESET_B removal_rising rise, D=1 (op) | (3, 3) | 95.00 | 95.00 | 95.00 | 95.00 | 95.00 | 95.00 | 94.75 | 24 |
| latch/removal | dllrq_1 RESET_B removal_rising rise, D=1 (op) | (3, 0) | -127.50 | -127.50 | -127.50 | -127.50 | -127.75 | -127.00 | -127.50 | 6 |
| latch/pulse | dlhq_1 GATE min_pulse_width rise, D=1 | (0, 0) | 72.75 | 72.75 | 72.75 | 72.75 | 72.75 | 73.00 | 73.25 | 24 |
| latch/pulse | dlhq_1 GATE min_pulse_width rise, D=1 | (3, 0) | 2060.25 | 2060.25 | 2060.25 | 2060.25 | 2060.25 | 2060.25 | 2060.25 | 24 |
| clock gate/setup | lgcp_1 GATE setup_rising rise, - | (0, 0) | 95.00 | 95.00 | 95.00 | 95.25 | 95.50 | 95.25 | 95.25 | 24 |
| clock gate/setup | lgcp_1 GATE setup_rising rise, - | (3, 3) | 401.25 | 401.25 | 401.25 | 401.25 | 401.25 | 401.25 | 402.75 | 12 |
| clock gate/setup | lgcp_1 GATE setup_rising rise, - | (3, 0) | 452.25 | 452.25 | 452.25 | 452.50 | 453.00 | 453.25 | 453.75 | 3 |
| clock gate/hold | lgcp_1 GATE hold_rising rise, - | (0, 0) | -52.50 | -52.50 | -52.50 | -52.50 | -53.00 | -53.00 | -53.25 | 3 |
| clock gate/hold | lgcp_1 GATE hold_rising rise, - | (3, 3) | -310.25 | -310.25 | -310.25 | -310.25 | -310.25 | -310.25 | -311.25 | 12 |
| clock gate/hold | lgcp_1 GATE hold_rising rise, - | (3, 0) | -385.25 | -385.25 | -385.25 | -385.25 | -385.75 | -385.75 | -385.50 | 3 |
| clock gate/pulse | lgcp_1 CLK min_pulse_width fall, GATE=1 | (0, 0) | 80.00 | 80.00 | 80.00 | 80.00 | 80.25 | 80.00 | 80.25 | 24 |
| clock gate/pulse | lgcp_1 CLK min_pulse_width fall, GATE=1 | (3, 0) | 2124.25 | 2124.25 | 2124.25 | 2124.25 | 2124.25 | 2124.25 | 2124.25 | 24 |
| flip-flop/setup | sdfbbp_1 D setup_rising "!SCE&RESET_B&SET_B" rise, RESET_B=1,SCD=0,SCE=0,SET_B=1 | (0, 0) | 131.50 | 131.50 | 131.50 | 131.50 | 131.50 | 130.00 | 129.50 | 6 |
| flip-flop/setup | sdfbbp_1 D setup_rising "!SCE&RESET_B&SET_B" rise, RESET_B=1,SCD=0,SCE=0,SET_B=1 | (3, 3) | 388.25 | 388.25 | 388.25 | 388.25 | 388.25 | 388.25 | 388.75 | 12 |
| flip-flop/setup | sdfbbp_1 D setup_rising "!SCE&RESET_B&SET_B" rise, RESET_B=1,SCD=0,SCE=0,SET_B=1 | (3, 0) | 569.50 | 569.50 | 569.50 | 569.50 | 570.00 | 569.25 | 569.00 | 3 |
| flip-flop/hold | sdfbbp_1 D hold_rising "!SCE&RESET_B&SET_B" rise, RESET_B=1,SCD=0,SCE=0,SET_B=1 | (0, 0) | -106.00 | -106.00 | -106.00 | -106.00 | -106.25 | -105.25 | -105.25 | 6 |
| flip-flop/hold | sdfbbp_1 D hold_rising "!SCE&RESET_B&SET_B" rise, RESET_B=1,SCD=0,SCE=0,SET_B=1 | (3, 3) | -381.25 | -381.25 | -381.25 | -381.25 | -381.25 | -381.75 | -383.00 | 6 |
| flip-flop/hold | sdfbbp_1 D hold_rising "!SCE&RESET_B&SET_B" rise, RESET_B=1,SCD=0,SCE=0,SET_B=1 | (3, 0) | -533.25 | -533.25 | -533.25 | -533.25 | -534.00 | -533.75 | -533.25 | 3 |
| flip-flop/recovery | sdfbbp_1 SET_B recovery_rising rise, D=0,RESET_B=1,SCD=1,SCE=0 (op) | (0, 0) | 32.50 | 32.50 | 32.50 | 32.50 | 32.50 | 32.25 | 33.00 | 12 |
| flip-flop/recovery | sdfbbp_1 SET_B recovery_rising rise, D=0,RESET_B=1,SCD=1,SCE=0 (op) | (3, 3) | 355.50 | 355.50 | 355.50 | 355.00 | 354.00 | 349.25 | 348.25 | 1.5 |
| flip-flop/recovery | sdfbbp_1 SET_B recovery_rising rise, D=0,RESET_B=1,SCD=1,SCE=0 (op) | (3, 0) | 1104.50 | 1104.50 | 1104.50 | 1104.25 | 1103.25 | 1101.50 | 1086.75 | 3 |
| flip-flop/removal | sdfbbp_1 SET_B removal_rising rise, D=0,RESET_B=1,SCD=1,SCE=0 (op) | (0, 0) | 28.00 | 28.00 | 28.00 | 28.00 | 28.00 | 28.75 | 28.25 | 6 |
| flip-flop/removal | sdfbbp_1 SET_B removal_rising rise, D=0,RESET_B=1,SCD=1,SCE=0 (op) | (3, 3) | 95.00 | 95.00 | 95.00 | 95.00 | 95.00 | 95.00 | 94.75 | 24 |
| flip-flop/removal | sdfbbp_1 SET_B removal_rising rise, D=0,RESET_B=1,SCD=1,SCE=0 (op) | (3, 0) | -196.75 | -196.75 | -196.75 | -197.00 | -197.25 | -196.75 | -196.75 | 6 |
| flip-flop/pulse | sdfbbp_1 CLK min_pulse_width rise, D=1,RESET_B=1,SCD=0,SCE=0,SET_B=1 | (0, 0) | 77.75 | 77.75 | 77.75 | 77.75 | 77.75 | 78.00 | 77.75 | 24 |
| flip-flop/pulse | sdfbbp_1 CLK min_pulse_width rise, D=1,RESET_B=1,SCD=0,SCE=0,SET_B=1 | (3, 0) | 2115.50 | 2115.50 | 2115.50 | 2115.50 | 2115.50 | 2115.50 | 2115.50 | 24 |

## 8. Pulse widths

min_pulse_width stands on the pin itself (related_pin the same pin), on mpw_CONSTRAINT_4x4 (one
axis, constrained_pin_transition). rise_constraint is the high pulse and fall_constraint the low
pulse. OpenSTA finds a width arc by its from-edge, high being rise (graph/Graph.cc,
`Graph::minPulseWidthArc`), and the kit's header and tables use the same groups (we read their
structure only). Each pulse is measured by what it must do:

| cell | pulse | table | what it must do | criterion |
|---|---|---|---|---|
| dlhq_1 | GATE high | rise_constraint | open the latch long enough to take D | pulse (C16) |
| dllrq_1 | GATE_N low | fall_constraint | as for dlhq_1 | pulse |
| dllrq_1 | RESET_B low | fall_constraint | clear a stored 1 | pulse |
| lgcp_1, slgcp_1 | CLK low, the pulse to c_t | fall_constraint | open the enable latch long enough to take T(x) | pulse: G(t_stop) within ε V_DD of F(!c_t, T(x)) |
| lgcp_1, slgcp_1 | CLK high, away from c_t | rise_constraint | be passed to GCLK at full swing | gclk-passes: max G ≥ (1 − ε) V_DD (C28) |
| sdfbbp_1 | CLK high and low | rise_constraint, fall_constraint | store f | pulse |
| sdfbbp_1 | RESET_B low, SET_B low | fall_constraint | force IQ to 0 or 1 | pulse |

The clock gate's low-pulse bench holds CLK low (the latch takes the other value), raises CLK,
moves the inputs to x, and pulses CLK low at t_c for σ, leaving it high to the end. The high-pulse
bench starts with the latch holding T(x) = 1 and pulses CLK high at t_c for σ
(`IcgCriterion.GclkPassesReachesTheSupply`, 1.0801 and 1.0799 V). The width holds for 1 fF on
GCLK; a heavier load needs a wider pulse. signoff judges the low pulse. It
notes the high pulse as "not simulated, since no allowed input sequence shows them", because a
high CLK pulse ends in the state it began, so (C28) is held by our criterion alone.

A pulse is two ideal ramps of the index slew superposed, the trailing source in series with the
leading one. Below σ = T_x the waveform is a trapezoid whose top is σ / T_x of the swing, so no
pulse narrower than T_x/2 reaches 50 %. At the slowest slew (T_x = 4.179 ns) every width of the
latches lay within 40 ps of T_x/2. dlhq_1's GATE and dllrq_1's RESET_B work with a pulse that
stays 8 mV and 2 mV short of 50 % (2062.5 and 2082.75 ps against T_x/2 = 2089.5 ps), and the clock
gates' CLK pulses lay 28 to 38 ps above T_x/2.

## 9. Capacitance

The input capacitance is the charge an ideal ramp (18.6 ps slew) delivers over the swing, divided
by the swing, in each side state and edge, and Liberty takes the largest. signoff compares it only
within a factor of 1.35, so we hold it by a second measurement of our own.
`CapCompare.DllrqDChargeOverSwingAgreesWithAFixedDriver` runs the characteriser on dllrq_1 with
its capacitance benches alone and reads D's capacitance from the store through
`chr::cell_data_from_store`, the path the writer takes (finding K6). decks/cap_compare.sp then
measures the same pin (GATE_N = 0, RESET_B = 1) two other ways in one session: a constant 2 µA
into the pin, whose time to the far rail is matched against the same current into ideal
capacitors swept from 1 to 5 fF, and an ideal 5 ps ramp through 20 kΩ, matched the same way at
50 %.

| figure | rise | fall |
|---|---|---|
| written by the characteriser, fF (largest of both edges and four side states) | 2.7976 | |
| 2 µA to the far rail: time, ps / equal capacitor, fF | 1682.76 / 2.7954 | 1682.37 / 2.7947 |
| ratio to the written value (bound 0.9 … 1.1) | 0.999 | 0.999 |
| 20 kΩ to 50 %: delay, ps / equal capacitor, fF | 27.846 / 2.0070 | 27.248 / 1.9636 |
| ratio to the written value (bound 0.5 … 1.0) | 0.717 | 0.702 |
| cost | the characteriser's 12 capacitance transients (3 pins, 4 side states) and the deck's 9, 24.0 s of ngspice CPU | |

D's charge over swing lies between 2.7970 and 2.7976 fF in its four side states, so the fixed
driver's one side state stands for the largest. The current drive counts the whole swing, as
charge over swing does, and agrees to 0.1 %. The 10 % bound catches a factor of 2 either way: a
build that divides the charge by half the swing writes 5.5952 fF, the ratios fall to 0.500 and
0.499, and the test fails. The resistor's 50 % point sees only the lower half of the swing, where
the gate's capacitance is smaller, and gives 0.70 of it.

The current bench needs its pins at their rails before the current starts. With 1e12 Ω to fix the
pin's DC level, the gate's leakage held it near 0.6 V, the current moved half the swing, and the
bench read 1.46 fF. With 1e9 Ω the pin sat at 13 mV. The deck uses 1e8 Ω and fails a run whose pins
start more than 10 mV from their rails.

## 10. Store, run record and rewriting

build/char/CORNER/CELL.json keeps every arc and constraint of a cell with every point. For a
constraint it keeps the key (cell, pin, related_pin, timing_type and `when`), kind, bench family,
criterion, template and indices, the tables it should have, its side states, histories and
settings. For a point it keeps the job, point id, table, (i, j), side state and history, the
rule's bracket, whether it was seeded and from where, the first bracket tried, the trials
(separation, verdict, metric, Q's end level, measure, usable), its transients, proof transients,
narrowing steps and how many of those were regula falsi, and either the value with its final
bracket and width (and a capture's reference delay and separation) or the error.

`cell_data_from_store` builds each table from the store. A table with a failed or missing point is
not built. It is named with the reason, and its arc or constraint is left out whole
(`CharStore.OneFailedPointLeavesTheArcOutAndListsIt`,
`ConstraintStore.AFailedPointLeavesTheConstraintOutAndNamesIt`). A point whose final bracket is
wider than 0.25 ps is written with its width and listed as a note
(`ConstraintStore.PulseWidthIsOneRowAndAnUnresolvedPointIsNoted`). The builder is held against a
transposed table on 2 × 3 grids whose entries all differ (finding K8).

`arcdelay characterise --record FILE` writes, beside commit, command, cores and times, the cost
by kind (points, transients, narrowing steps, ngspice CPU), the cost of every constraint table
(points, transients, proof transients, narrowing steps, regula falsi steps, reference runs, CPU,
and each history's searches, transients and CPU for a recovery or removal), counted from the
trials each deck printed, and the cost by class: searches, transients a search and ngspice CPU a
transient. The command prints the last on its standard output, one line a class. The index
points a run added are named in its record too.

A few options let a library be made in parts:

| option | what it does |
|---|---|
| `characterise --arc KEY --row N --side STATE --history H --no-caps --no-constraints` | runs only the named arcs, rows, side states and histories |
| `characterise --keep` | a re-run of some arcs keeps the rest of the cell's store (`chr::keep_store_parts`), refused across cell, corner, supply, template, axes or offsets; the record lists what was kept (`KeepStore.*`) |
| `liberty --leave-out KEY` | a timing group whose model misses a check is left out and listed (`Cli.LeaveOutOmitsTheNamedTimingGroupAndRefusesAnUnknownOne`) |
| `liberty --constraints-from LIB` | the constraint groups come from a committed library as it stands, the delay tables and capacitances from the stores; a constraint that the store measured is the store's |
| `liberty --from-lib LIB` | the library itself is the store (architecture §6.6) |

`arcdelay liberty --from-lib FILE` reads the area, capacitances and tables of FILE
(`liberty::read_library_tables`) and fits them to the current skeletons by key
(`liberty::fit_to_skeleton`). Where the skeleton's `when` changed, it takes the library's one group
of that pin, related_pin and timing_type if each side holds exactly one. Otherwise, for a
constraint, it takes the one group whose `when` holds in the same states as the skeleton's wherever
no clear or preset is asserted (`chr::same_when_released`), since a constraint is measured only
there. The leading comment stands. `make relib` rewrites both committed libraries from themselves
with the current skeletons, in a build folder of its own (build/relib, remade when configured for
another source tree, as in a copy of the project). On an unchanged tree both files come out byte
for byte (`IcgFromLib.TheCommittedTypLibraryRewritesToItself`). This is the build of the planted
fault lgcp_wrong_level (section 4.3), and it carried the new whens of finding K5 into both
libraries with every table unchanged.

## 11. Runs and cost

### 11.1 The runs behind the committed libraries

Each committed library names its run records in its leading comment. At typ, every delay, slew
and capacitance table comes from one run and every constraint table from runs of one part each,
with 8 workers and a record of its own. Nine parts ran on the grid of section 2.2, the first five
at commit 913826f and sdfbbp_1's four setup parts at commit 45ee12b, which changed no source
(liberty/typ/arcdelay_typ.constraints.grid14x12.PART.run.json):

| run record | what it made | points | transients | ngspice CPU, s | wall, s |
|---|---|---|---|---|---|
| .dlhq | every constraint table of dlhq_1 | 686 | 6370 | 1426 | 197 |
| .dllrq | of dllrq_1 | 1372 | 12638 | 3008 | 393 |
| .lgcp | of lgcp_1 | 693 | 6149 | 1473 | 210 |
| .slgcp | of slgcp_1 | 1393 | 12427 | 3378 | 452 |
| .sdfbbp-reset-set | sdfbbp_1's recovery, removal and pulse widths | 5712 | 53736 | 43863 | 5503 |
| .sdfbbp-d-setup | its D setup | 1344 | 11799 | 10785 | 1443 |
| .sdfbbp-scd-setup | its SCD setup | 1344 | 12010 | 11617 | 1538 |
| .sdfbbp-sce-setup-d | its SCE setup "D&!SCD" | 672 | 5940 | 6227 | 856 |
| .sdfbbp-sce-setup-scd | its SCE setup "!D&SCD" | 672 | 5894 | 5331 | 741 |
| all nine | | 13888 | 126963 | 87108 | 11333 |

At the 110 points of the 10 × 11 grid that both hold, every table equals the one it replaced to
the last digit (the library of commit 109469d against that of commit 74ef56c, value by value). sdfbbp_1's hold tables come from the four hold parts of the
thirteen runs of commit 114af84 on the 10 × 11 grid
(liberty/typ/arcdelay_typ.constraints.grid10x11.PART.run.json). The delay run and those
thirteen:

| run record | what it made | points | transients | ngspice CPU, s | wall, s |
|---|---|---|---|---|---|
| arcdelay_typ.delay.run.json (commit d718bd4) | every delay, slew and capacitance table of the six cells, on the added grid | 11880 delay, 225 capacitance | 12105 | 13066 | |
| .dlhq | every constraint table of dlhq_1 | 454 | 4244 | 1122 | 161 |
| .dllrq | of dllrq_1 | 908 | 8534 | 2231 | 303 |
| .lgcp | of lgcp_1 | 461 | 4159 | 1216 | 176 |
| .slgcp | of slgcp_1 | 929 | 8370 | 2603 | 357 |
| .sdfbbp-reset-set | sdfbbp_1's recovery, removal and pulse widths | 3856 | 36708 | 32554 | 4089 |
| .sdfbbp-d-setup | its D setup | 880 | 7868 | 6987 | 949 |
| .sdfbbp-d-hold | its D hold | 1760 | 16347 | 14490 | 1879 |
| .sdfbbp-scd-setup | its SCD setup | 880 | 7972 | 7407 | 1013 |
| .sdfbbp-scd-hold | its SCD hold | 1760 | 16418 | 16081 | 2084 |
| .sdfbbp-sce-setup-d | its SCE setup "D&!SCD" | 440 | 3906 | 3839 | 553 |
| .sdfbbp-sce-setup-scd | its SCE setup "!D&SCD" | 440 | 3933 | 3775 | 573 |
| .sdfbbp-sce-hold-d | its SCE hold "D&!SCD" | 880 | 8325 | 8702 | 1173 |
| .sdfbbp-sce-hold-scd | its SCE hold "!D&SCD" | 880 | 8196 | 8848 | 1176 |
| all | every constraint table of the five sequential cells | 14528 | 134980 | 109856 | 14485 |

One run a part keeps each part's store if a later one stops; `characterise --keep` adds a part to
the cell's store. Points are searches (a point counts once for each side state and history). At
the 36 points of the 6 × 6 grid that both hold, every 10 × 11 table equals the one it replaced
to the last digit. `arcdelay liberty --tables-from` takes every group and pin capacitance that the
stores did not measure from the library as it stood, whose records its leading comment lists
under the newer ones; at typ that is the delay tables, the capacitances and sdfbbp_1's hold
tables. The die library's
runs are in "The die corner and the unseen-point gate as built", section 3.2. A record names the
commit at its end, with the tree marked dirty. The runs before, whose records stay in
liberty/typ/ (the 6 × 6 grid: arcdelay_typ.constraints.run.json, .constraints.sdfbbp.run.json,
.hold.run.json, .setup-hold.run.json, .latch-capture.run.json; the kit's 4 × 4 grid:
arcdelay_typ.run.json, .icg.run.json, .sdfbbp.run.json, .mpw.run.json), are cited by sections
6.4 and 11.3 and the design review table as the cost before.

### 11.2 Constraint cost by class

The thirteen 10 × 11 typ runs of section 11.1, by class (the die corner's are in "The die corner
and the unseen-point gate as built", section 3.2):

| class | searches | transients a search | ngspice CPU a transient (s) | ngspice CPU (s) |
|---|---|---|---|---|
| latch setup | 440 | 9.5 | 0.30 | 1257 |
| latch hold | 440 | 9.2 | 0.26 | 1063 |
| latch recovery (two histories) | 220 | 10.1 | 0.19 | 419 |
| latch removal (two histories) | 220 | 8.7 | 0.30 | 575 |
| latch pulse | 42 | 10.0 | 0.09 | 39 |
| clock gate setup | 660 | 8.1 | 0.31 | 1676 |
| clock gate hold | 660 | 9.8 | 0.32 | 2067 |
| clock gate pulse | 70 | 10.0 | 0.11 | 76 |
| flip-flop setup (two histories) | 2640 | 9.0 | 0.93 | 22009 |
| flip-flop hold (four histories) | 5280 | 9.3 | 0.98 | 48121 |
| flip-flop recovery (two histories) | 1760 | 9.5 | 1.46 | 24310 |
| flip-flop removal (two histories) | 1760 | 9.5 | 0.44 | 7369 |
| flip-flop pulse | 336 | 10.2 | 0.26 | 875 |
| all | 14528 | 9.3 | 0.81 | 109856 |

That is 1831 CPU-min for the six cells' constraints at typ, against the 45 CPU-min of
architecture §9 for all the tables of a corner and the 90 CPU-min set for the current search
(signoff/pending, project:budget:constraints). The flip-flop takes 1711 of the 1831
CPU-min: a transient of its setup, hold or recovery costs 0.9 to 1.5 s against 0.2 to 0.3 s for a
latch, its recovery runs at the 1.5 ps step bound of section 7, and its holds are searched from
four histories. A search takes fewer
transients than on the 6 × 6 grid (10.7 there), since a point is seeded from a nearer neighbour.

### 11.3 The current search on a sample

`make bench` runs a fixed sample with the current search: row 2 (constrained slew 1.263 ns) of
dlhq_1 D setup_falling, lgcp_1 GATE setup_rising, sdfbbp_1 D setup_rising "!SCE&RESET_B&SET_B"
and sdfbbp_1 SET_B removal_rising, at typ. It ran at commit 013202c with the command of the
Makefile's bench target, and the same command ran with the programme built from commit fb5ab92,
the search of the committed tables, on the same machine:

| class | searches, before / now | transients a search | ngspice CPU a transient, s | ngspice CPU, s | largest change of a value, ps |
|---|---|---|---|---|---|
| latch setup | 8 / 8 | 14.00 / 10.88 | 1.01 / 0.32 | 113 / 28 | +0.25 |
| clock gate setup | 8 / 8 | 14.00 / 11.62 | 1.22 / 0.35 | 136 / 32 | −4.00 |
| flip-flop setup | 16 / 16 | 15.00 / 13.25 | 4.33 / 1.21 | 1040 / 256 | +0.25 |
| flip-flop removal | 16 / 32 | 14.00 / 12.25 | 4.03 / 0.59 | 902 / 232 | +11.75 |
| all | 48 / 64 | 14.33 / 12.25 | 3.19 / 0.70 | 2192 / 549 | |

Every value of the latch and of the flip-flop's setup lies within 0.25 ps of the one before. The
removal moves by the second history (section 6.4). The clock gate moved by −4.00 to +2.75 ps on
its rise table because its reference now lies at large separation (C20). At (2, 1) CLK→GCLK is
182.253 ps there against 180.790 ps at the old clean end of 512 ps, where the GATE edge, 2.105 ns
long, still ran past CLK's 50 %. The pushout curve is flat there, so 1.46 ps of reference moved
the value by 4 ps. Its fall table, which has no reference, moved by at most 0.75 ps.

The saving is mostly the step bound: a transient costs 0.15 to 0.32 of what it did, and a search
takes 0.78 to 0.88 of the transients. On the kit's 4 × 4 axes the neighbour along a row lies 30
to 135 ps away, so about a quarter of a seeded search's transients go to proofs and widenings,
and a keep criterion's measure has mostly run out on the disturbed side, so its narrowing halves.
Scaling the typ runs' 1148 CPU-min of constraints class by class by the study's CPU a transient
at the class bound (section 7), by the transients a search, and by two searches for every
recovery and removal point gave an estimate of about 380 CPU-min for the six cells at a corner on
the kit's 4 × 4 grid. Measured it was 419 at typ on the 6 × 6 grid (liberty/typ/
arcdelay_typ.constraints.run.json and .constraints.sdfbbp.run.json) and 1831 on the 10 × 11
grid (section 11.2). The line of architecture §9 is 45 CPU-min for all the tables of a
corner (section 13, row 2).

## 12. signoff

signoff simulates each constraint at one grid point: the cell must work at the table value plus a
margin and be disturbed 30 % short of it. It compares constraints and capacitance only roughly.
On the libraries of commit 297ae8f (delay tables on the added grid, constraint tables of the
current search on the 6 × 6 grid, sdfbbp_1 whole at both corners), `signoff run
signoff/arcdelay.toml` gave SIGNOFF PASS: rebuilt 1 of 1 (the reproduction sample), liberty 44 of
44 (OpenSTA and Yosys read both libraries, and the pins, tables and senses of each cell at each
corner match), reference 1 of 1, logic 14 of 14, arcs 320 of 320 (among them sg13g2_sdfbbp_1's
SET_B recovery and removal at typ) and faults 4 of 4 (955 s). The reference check's figures,
from `signoff run signoff/arcdelay.toml --only reference` on the same libraries, are in
reports/kit-agreement.md: kit_median_error_typ_plain_pct 2.46 and
kit_median_error_typ_constraints_pct 13.15.

Before the current search, scratch configurations that include signoff/arcdelay.limits.toml
(signoff 1.6c) showed where signoff's margins sit on the latch and clock-gate tables of that time
at typ (the tables have since been made again):

| item | grid point (slews, ps) | table, ps | works at, ps | disturbed at, ps |
|---|---|---|---|---|
| dlhq_1 setup GATE-D fall | GATE 516.4, D 18.6 | −71 | −66.01 | −114 |
| dlhq_1 setup GATE-D rise | GATE 18.6, D 1263 | 289.8 | 304.2 | 184.5 |
| dlhq_1 hold GATE-D fall | GATE 18.6, D 1263 | −212 | −201.4 | −317.2 |
| dlhq_1 hold GATE-D rise | GATE 18.6, D 1263 | −286.2 | −271.9 | −391.5 |
| dlhq_1 pulse GATE rise | 18.6 | 72.75 | 77.74 | 50.92 |
| dllrq_1 setup GATE_N-D fall | GATE_N 516.4, D 1263 | 240 | 252 | 134.8 |
| dllrq_1 setup GATE_N-D rise | GATE_N 18.6, D 516.4 | 192.8 | 202.4 | 134.9 |
| dllrq_1 hold GATE_N-D fall | GATE_N 1263, D 516.4 | −168 | −159.6 | −273.2 |
| dllrq_1 hold GATE_N-D rise | GATE_N 18.6, D 516.4 | −186 | −176.7 | −241.8 |
| dllrq_1 pulse GATE_N fall | 18.6 | 94.75 | 100.7 | 66.33 |
| dllrq_1 recovery GATE_N-RESET_B rise | GATE_N 1263, RESET_B 18.6 | −190.3 | −180.7 | −295.5 |
| dllrq_1 removal GATE_N-RESET_B rise | GATE_N 516.4, RESET_B 18.6 | 149 | 156.5 | 104.3 |
| dllrq_1 pulse RESET_B fall | 18.6 | 76.5 | 82.43 | 53.55 |
| lgcp_1 setup CLK-GATE rise | CLK 18.6, GATE 516.4 | 229 | 240.5 | 160.3 |
| lgcp_1 setup CLK-GATE fall | CLK 18.6, GATE 1263 | 233 | 244.7 | 127.8 |
| lgcp_1 hold CLK-GATE rise | CLK 18.6, GATE 516.4 | −180.8 | −171.7 | −235 |
| lgcp_1 hold CLK-GATE fall | CLK 18.6, GATE 516.4 | −156.2 | −148.4 | −203.1 |
| lgcp_1 pulse CLK fall | 18.6 | 85.75 | 90.04 | 60.03 |
| slgcp_1 setup CLK-GATE@!SCE rise | CLK 18.6, GATE 516.4 | 246.5 | 258.8 | 172.6 |
| slgcp_1 setup CLK-GATE@!SCE fall | CLK 18.6, GATE 516.4 | 239.5 | 251.5 | 167.6 |
| slgcp_1 hold CLK-GATE@!SCE rise | CLK 18.6, GATE 1263 | −301 | −285.9 | −406.2 |
| slgcp_1 hold CLK-GATE@!SCE fall | CLK 1263, GATE 18.6 | 71 | 74.55 | −34.25 |
| slgcp_1 setup CLK-SCE@!GATE rise | CLK 18.6, SCE 1263 | 389.2 | 408.7 | 272.5 |
| slgcp_1 setup CLK-SCE@!GATE fall | CLK 516.4, SCE 1263 | 251.2 | 263.8 | 146 |
| slgcp_1 hold CLK-SCE@!GATE rise | CLK 18.6, SCE 516.4 | −213 | −202.4 | −276.9 |
| slgcp_1 hold CLK-SCE@!GATE fall | CLK 18.6, SCE 1263 | −332 | −315.4 | −437.2 |
| slgcp_1 pulse CLK fall | 18.6 | 99.75 | 104.7 | 69.83 |

The die corner's signoff, on the twins at die_a's true offsets, is described in "The die corner
and the unseen-point gate as built", section 3.

## 13. Where the build departs from the architecture

| # | architecture | as built | reason |
|---|---|---|---|
| 1 | §6.4: the bracket of a later corner seeded from typ's value | not used: every corner seeds a point's bracket from the previous point of the same job, proved at both ends and widened when a proof fails, and a seeded capture takes its reference apart (section 6.2) | a run with seeded brackets failed 7 of 184 points and loosened the capture reference (finding CH1) |
| 2 | §9: 45 CPU-min for the tables of one corner, six cells | 1831 CPU-min for the constraint tables at typ on the grid of section 2.2, and 447 at die_a on the 6 × 6 grid, with the current search; the flip-flop takes most of it | sections 11.1 and 11.2; signoff/pending, project:budget:constraints |
| 3 | §6.5: dllrq_1 RESET_B→Q clear | the clear arc only (Q falls) | the kit also lists RESET_B rising to Q rising (the release of an open latch with D = 1) as a preset arc. The skeleton leaves it out, and signoff's liberty check notes "arcs that the library leaves out: sg13g2_dllrq_1 (RESET_B rise to Q rise)" |
| 4 | §9: the reproduction sample, one arc a cell at typ, at most 400 runs | a table group of every cell (Makefile SAMPLE_ARCS): inv_1's delay arc, dlhq_1's enable arc and GATE pulse width, and a pulse width of each other cell, with the six cells' capacitances: 2381 transients and 9.6 CPU-min | a full 12 × 11 delay table is 132 runs, so one delay arc of each of six cells alone is 792; the pulse widths are the cheapest groups of the other cells and re-simulate every constraint bench (signoff/pending, project:budget:reproduce) |
| 5 | §9: 2 + 12 transients a constraint point | 2 + 12 for the search, proofs and widenings counted, and one more where a capture's reference is a run of its own (at most 15) | the reference lies at large separation (sections 5.1 to 5.3). Counting it in the 14 would leave 11 steps for an unseeded 2^12-step bracket, one short of 0.25 ps |
