# The characteriser as built

This document describes the arc, capacitance and constraint benches as the code builds them
(src/char/, decks/cell_tran.sp, decks/cell_constraint.sp, decks/cap_compare.sp, cells/), where
they follow the architecture (§6) and where they depart from it, with the figures that made each
choice. Issue 9 added the constraint benches, the clear arc, edge arcs with side inputs,
sg13g2_dllrq_1 and the second capacitance run; sections 3 to 6 are new with it. Issue 11 added
the clock gates sg13g2_lgcp_1 and sg13g2_slgcp_1, their benches and `arcdelay liberty
--from-lib`: section 10, with its own run.

The typ run named below is `arcdelay characterise --corner typ --cells
sg13g2_inv_1,sg13g2_dlhq_1,sg13g2_dllrq_1 --workers 4 --build build --record
liberty/typ/arcdelay_typ.run.json` at commit dc953c5cc6c4 (its run record, 2026-12-20), written
into liberty/typ/arcdelay_typ.lib by `arcdelay liberty`.

## 1. Benches and their drivers

Every input is an ideal straight ramp whose 20–80 % time is the index slew s, so its 0–100 % time
is

    t_t = s / 0.6                                                                         (C1)

(the 20 % and 80 % thresholds of the kit header, which `liberty::read_header` holds). Outputs
carry ideal capacitors. Delays run from the input's 50 % to the output's 50 %, slews from 20 % to
80 % of the output. One ngspice session runs a job: the models are loaded once, and each point
(or trial) is `alterparam`, `reset`, the DELVTO alters, `tran`, `meas` and `echo "@ point name
value"`, parsed by the strict protocol of src/spice/protocol.cpp.

The benches read index_1 as the input slew and index_2 as the load (or, for a constraint, the
constrained and the related pin's slew), so `liberty::read_header` requires the three templates'
variables to read exactly as the kit has them: input_net_transition and
total_output_net_capacitance for TIMING_DELAY_7x7ds1, constrained_pin_transition and
related_pin_transition for CONSTRAINT_4x4, constrained_pin_transition alone for
mpw_CONSTRAINT_4x4, and no variable_3. It also requires nom_temperature to be 25, the `.temp` of
every deck, and fails on an attribute it reads that is given twice rather than taking the first.
Each failure names the file and line (`LibertyHeader.TemplateAxesTemperatureAndRepeatedUnitsFail`).

| bench | deck | points a job | what a point measures |
|---|---|---|---|
| combinational | cell_tran.sp | the 7 loads of one slew row and side state | rise and fall delay and slew |
| edge (latch enable) | cell_tran.sp | as above | the opening edge with data 1, then with data 0 |
| clear | cell_tran.sp | as above | the clear's active edge after a stored 1 |
| capacitance | cell_tran.sp | 1 (slew 18.6 ps, load 1 fF) | charge over swing, rising and falling |
| constraint | cell_constraint.sp | the 4 related slews of one constrained slew (a pulse: its 4 slews) | one bisection (section 3) |

## 1.1 The table grid

The kit's 7 × 7 delay template does not hold a delay between its points: at the centre of every
interval of sg13g2_inv_1's tables against ngspice, the first load interval (1 to 23.4 fF, where
most nets sit) missed by −5.4 % to −14.1 % (architecture §6.1). So we add index points between
the kit's, the same for every delay and slew table, until the centre of every interval of every
table is within 2.5 % or 1 ps of ngspice (eq. B1 of src/char/between.h, half the unseen-point
bound). The kit's points are kept and the header's templates stay the kit's; each table writes its
own index_1 and index_2. The points live in cells/index_points.toml, which `arcdelay characterise`
and `arcdelay run` read.

The between-point sweep (`make between-points`, `arcdelay between-points`) runs every delay and
slew table of a written library at the centre of each interval, in every side state the table was
measured in (the slowest taken, as the table takes it), and compares it with the table
interpolated by the project's lookup. With `--propose`, where a centre misses it also runs the four
edge midpoints of that interval, (c_i, x2_j), (c_i, x2_j+1) along index_1 and (x1_i, c_j),
(x1_i+1, c_j) along index_2. The axis with the larger use (error over bound) is split, and the
other as well where its own use is past the bound. An interval whose axis use is u is split into
k = max(2, ⌈√(u / 0.8)⌉) parts of equal ratio, each point rounded to two significant digits: the
kit's axes are close to geometric, and a linear interpolation's error falls with the square of the
interval. A failed or missing run fails the sweep.

The points came from three rounds, each a full characterisation of the delay tables at typ on the
grid of the round before and a sweep with `--propose`:

| round | grid (index_1 × index_2) | cells swept | centres | misses | largest use | points proposed |
|---|---|---|---|---|---|---|
| 1 | 7 × 7, the kit's | six | 1656 | 110 | 5.65 (inv_1 cell_rise, 485 ps, 12.2 fF) | index_1 0.042, 0.9, 1.8 ns; index_2 2.9, 4.8, 8.2 fF |
| 2 | 10 × 10 | six | 3726 | 36 | 1.83 (inv_1 cell_rise, 485 ps, 15.8 fF) | index_1 0.064, 0.46 ns; index_2 14 fF |
| 3 | 12 × 11 | inv_1, lgcp_1, slgcp_1 (the cells that missed in round 2) | 1320 | 0 | 0.97 (inv_1 cell_rise, 252 ps, 1.95 fF) | none |

Round 1 is the sweep of the committed libraries at commit 6cf700f (625 s wall, 8 workers, 4786 s
of ngspice CPU); round 2 characterised the six cells at typ with `--no-constraints` (11605 s of
ngspice CPU) and swept them (7421 s); round 3 took 655 s and 455 s. Before round 1 the same sweep
on the die library gave 107 misses of 1656 centres, largest use 5.69. The grid of round 3 is the
one in cells/index_points.toml:

| axis | kit points | added points |
|---|---|---|
| index_1, input_net_transition (ns) | 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 | 0.042, 0.064, 0.46, 0.9, 1.8 |
| index_2, total_output_net_capacitance (pF) | 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 | 0.0029, 0.0048, 0.0082, 0.014 |

The sweep on the libraries written with this grid is reports/between-points.md; that report, not
the rounds above, is what holds the tables between their points.

The constraint templates' points come from the unseen-point gate (doc/die-corner.md): its
off-grid point, the centre of the kit's first interval (0.26748 ns on both axes), missed by up to
16.1 ps on the kit's 4 × 4 grid, all misses positive, largest use 3.23. By the same rule, three
parts of equal ratio: 0.056 and 0.17 ns, added to both axes of CONSTRAINT_4x4 and to
mpw_CONSTRAINT_4x4. A study at die_a's estimated point on sg13g2_dlhq_1, sg13g2_dllrq_1,
sg13g2_lgcp_1 and sg13g2_slgcp_1 (`arcdelay characterise --corner die --die
tests/cases/dies/die_a.toml --cells-dir` with a scratch index file of 0.0563, 0.098, 0.17 and
0.26748 ns, at commit c6d63e9) gave these errors at 0.26748 ns:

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

(ps; "—": the study ran the two-axis tables on rows 0.098 to 0.516 ns only.) One point at 0.098
ns leaves two hold tables past 5 ps; 0.056 and 0.17 ns bring every table within 3.3 ps. Pulse
widths grow almost linearly with the slew above 0.1 ns; below it they bend, which is where most
clock and data slews of a design lie.

## 2. Side states of the delay arcs (architecture §6.3)

An arc without a `when` is measured in every legal side state and the table takes the largest
delay and slew at each grid point (`cell_data_from_store`, test `CharStore.SlowestSideStateIsTakenInBothOrders`).

| arc | legal side states | sg13g2_dllrq_1 |
|---|---|---|
| combinational through a latch (D→Q) | the latch open, clear and preset off | GATE_N = 0, RESET_B = 1 |
| edge (GATE_N→Q falling_edge) | clear and preset off: a side input that clears the latch holds Q | RESET_B = 1 |
| clear (RESET_B→Q) | Q can hold 1 when the clear comes: closed (any D) or open with D = 1 | (GATE_N, D) = (1, 0), (1, 1), (0, 1) |

The clear bench writes 1 through the open latch (D = 1 at t = 0), moves the enable and the data to
the side state (fast 50 ps edges, 0.4 ns apart), then drives the clear's active edge at the index
slew. Q (IQ) falls, so the arc has cell_fall and fall_transition only; its timing_sense is
positive_unate (RESET_B falls, Q falls). Test: `CharPlanDllrq.EdgeArcTakesOnlyLegalSideStatesAndClearArcStartsFromAStoredOne`.

## 3. Constraint benches (architecture §6.4)

### 3.1 Separation

The related pin is the latch's enable; its closing edge (GATE falling for dlhq_1, GATE_N rising
for dllrq_1) has its 50 % crossing at t_c. The constrained pin's one edge has its 50 % crossing at

    t_x = t_c − σ   (setup, recovery)          t_x = t_c + σ   (hold, removal)            (C2)

so that a larger separation σ is always the easier one. A pulse leads at t_c and trails at
t_c + σ, σ being the width between the 50 % points of its two ramps. The enable is open from
t = 0, so the operating point sets Q to its old value; no write phase is needed.

Each trial has a window of its own. Its first edge, whichever pin it belongs to, starts at
t_w = 0.2 ns (after a write phase, at its end), so that every trial of a search sees the same
history before its first edge, and the transient ends 0.5 ns and 15 kΩ × C_L after its last
edge (`chr::trial_window`). A trial far from the constraint therefore runs longer than one near
it, and no trial pays for the width of the bracket.

A recovery or removal is searched from two histories, in jobs of their own, and the larger
separation is written (architecture §6.4, review finding K1). From the operating point, the
clear is asserted from t = 0 and the enable closes once, at t_c. After the write pulse, the
enable first closes at 0.20 ns and opens again at 0.65 ns (50 ps edges) with the clear still
asserted, and Q is judged from t_w = 1.1 ns. Both searches stand in the store, each point with
its history (section 6).

### 3.2 Criteria

With V_DD = 1.20 V, ε = 0.10 and p = 1.10 (`ConstraintSettings`), Q_new and Q_old the rails Q
moves to and from:

| kind | criterion | clean when |
|---|---|---|
| setup, recovery | capture | \|Q(t_stop) − Q_new\| ≤ ε V_DD and d(σ) ≤ p · d_ref (C3) |
| hold, removal | keep | max over the window of \|Q(t) − Q_old\| ≤ ε V_DD (C4) |
| min_pulse_width | pulse | \|Q(t_stop) − Q_new\| ≤ ε V_DD (C5) |

d(σ) is the delay from the constrained pin's 50 % to Q's 50 %; the deck sets d = 1 s when Q never
crosses 50 % (so that a meas cannot fail). d_ref is d at the clean end σ_hi of the rule (C7). An
unseeded search tries that separation first, so its first trial is also the reference. A seeded
search (section 3.3) runs the reference apart at the same separation, before its first trial,
and counts it as one more transient, so that a seeded clean end near the constraint never
becomes the reference (finding CH1 of "The design review table"). For recovery the
constrained pin is RESET_B and D is held at 1, so d is the delay from the release to Q: the latch,
still open, takes D. Removal keeps Q within 10 % of its cleared rail. The setup and recovery
references at the clean end were 79.3 to 461.3 ps (the typ run's stores).

Tests, each just inside and just past its limit: `ConstraintCriterion.CaptureDelayJustInsideAndJustPastTenPercent`
(219.99 and 220.01 ps against 1.1 × 200 ps), `ConstraintCriterion.CaptureEndLevelWithinTenPercentOfTheNewRail`,
`ConstraintCriterion.KeepStaysWithinTenPercentOfTheOldRail`, `ConstraintCriterion.PulseDoesItsWork`
(0.1199 and 0.1201 V from a rail).

### 3.3 The search, inside the .control loop

Each point is one search in one ngspice session. Separations lie on a grid of 0.25 ps,

    σ_k = k × 0.25 ps,   k an integer,                                                    (C6)

so that the deck carries only integers from trial to trial. ngspice prints and substitutes
variables with six significant digits (`$&x` of 1.23456789e-10 gives 1.23457E-10, a probe
deck), so a separation carried as text would lose 0.01 ps at a few ns, while k is exact and the
netlist forms σ itself from k. The bracket rule (section 3.4) puts the rule's bracket
[k_min, k_max] on this grid, and no trial lies outside it.

A search has three parts.

1. **The first bracket.** The first point of a job takes the rule's own bracket. Every later
   point is seeded from the point before it in the same job, its neighbour along the related
   slew (a pulse's job runs along its rows). The seed s is that point's proved clean end, moved
   by the change of the rule's anchor and held inside the rule's bracket; the anchor is 0 for a
   two-pin constraint and half the ramp for a pulse, since a width follows t_t / 2 (C8). The
   seeded bracket is [s − m, s + m].
2. **The proofs.** The clean end is tried first, then the disturbed end. A failed proof is not
   wasted: a clean end found disturbed becomes the disturbed end, and the next attempt lies 2m,
   then 4m and 8m further out, then at the rule's end. A disturbed end found clean becomes the
   clean end, and the disturbed end moves down the same way. If the rule's end itself fails,
   or the count is spent first, the bracket is not proved and the point fails.
3. **Narrowing.** Each trial lies strictly inside the bracket, and the search stops when the
   bracket is one grid step wide or the count is spent. The trial is chosen by regula falsi on
   the criterion's measure y at the disturbed end k_d and the clean end k_c,

       k = k_d + y_d (k_c − k_d) / (y_d − y_c), rounded, and kept within k_d + 1 … k_c − 1,   (C28)

   where both measures are usable, lie on their own sides (y_d > 0 ≥ y_c), differ by at least
   0.001 (not flat), and the transients left are not exactly the halvings the bracket still
   needs. Otherwise the trial is the midpoint. A regula falsi step can narrow the bracket by less
   than half: with transients to spare that costs nothing, with exactly enough halving closes the
   bracket for certain and is taken, and with too few halving cannot close it either. When the
   same end is replaced twice running, the other end's measure is halved (the Illinois step), so
   that regula falsi does not creep up on one side.

| criterion | measure y, positive on the disturbed side | unusable where |
|---|---|---|
| capture, gclk-pulse | d / d_ref − 1.1 | the output never crossed 50 %, or there is no reference |
| keep, gclk-low, gclk-whole, gclk-passes, pulse | (distance of the judged level from the rail the criterion holds it to − 0.12 V) / 1.2 V | that distance reaches 1.08 V: the output went to the other rail and the measure has run out (gclk-whole: GCLK never reached 95 %) |

The deck prints y as an integer in units of 1e-5.

| setting (`ConstraintSettings`) | value |
|---|---|
| grid | 0.25 ps |
| seed margin m | 16 ps |
| widenings | 3 (2m, 4m, 8m further), then the rule's end |
| flat | 0.001 (100 units of y) |
| count | 2 + 12 search transients (proofs, widenings and narrowing), and one more for a reference run apart |

A value comes only from a final bracket whose two ends were simulated. A point whose final bracket
is wider than 0.25 ps, because the count was spent first, is written with its width and noted
(section 6).

The search is in the loop, not in rounds, for three reasons: one session and one model load a
point (rounds would reload the models, or hold a session open across rounds); the count is
fixed by the deck, not by a driver; and the search needs no exchange between ngspice and the
programme. The same rule is written twice, in the deck and in C++ (`chr::SearchRule`). The deck
prints every trial (k, its verdict, the metric, Q's end level, the measure and whether it is
usable), the seed it used and the phase it ended in. `chr::decide_search` re-judges each trial by
(C3)–(C5), recomputes its measure, replays the rule on the deck's measures, and fails the point
when a verdict disagrees, a measure does not follow from its trial's figures, the deck tried any
other grid index than the rule gives, stopped early or ran on, or ended in another phase. A
measure may differ in its last unit, because ngspice reads a decimal number to within an ulp of
the C library's reading (0.3 reads as 0.30000000000000004 in a probe deck). The characteriser
also requires each point's seed to be the previous point's proved clean end
(`chr::decide_constraint_job`). Tests, without ngspice:

| test | what it holds |
|---|---|
| `ConstraintSearch.TwelveStepsReachAQuarterPicosecondInsideTheProvedBracket` | an unseeded search with a measure that has run out: 2 + 12 trials, every one a halving, to 0.25 ps |
| `ConstraintSearch.ABracketThatCannotBeProvedFailsThePoint` | the rule's long end disturbed, its short end clean, the count spent on widenings; a deck that claims a proved bracket |
| `ConstraintSearch.ASeededBracketWhoseProofFailsWidensThenProvesOrFails` | a failed clean end becomes the disturbed end and the next attempt proves; a failed disturbed end widens twice; three widenings and the rule's end, which fails; a seed beyond the rule's bracket |
| `ConstraintSearch.ATrialOutsideTheBracketIsClampedToIt` | (C28) landing on either end is kept one grid step inside; rounding of negative k |
| `ConstraintSearch.AFlatUnusableOrNonMonotonicMeasureFallsBackToTheMidpoint` | measures 99 and 100 units apart; an unusable end; y on the wrong side at either end; exactly the halvings needed left, one more and one fewer |
| `ConstraintSearch.RegulaFalsiOnAGradedMeasureAndItsIllinoisStep` | a graded measure resolved in 4 trials where halving needs 9; the Illinois step on its numbers |
| `ConstraintSearch.ADeckVerdictMeasureOrGridIndexThatDisagreesFails` | a verdict, a measure, a usable flag or a grid index the deck got wrong; a deck that stopped early |
| `ConstraintSearch.MoreThanTwelveStepsFail` | 15 transients |
| `ConstraintSearch.CaptureTakesItsReferenceFromTheCleanEndOrApart` | the unseeded first clean end as the reference, just inside and just past 1.1 times it; a reference run apart, one that did not capture, one taken the other way |
| `ConstraintSearch.EachPointIsSeededFromTheJobsPreviousPoint` | the seed, a pulse's anchor, the rule's bracket around it, and the deck's own view of its proved bracket |
| `ConstraintDeckOutput.GarbledOrMissingResultsFailThePoint` | every garbled or missing name of a point's output |

Against ngspice: `ConstraintSpice.OneSetupPointOfDlhqLiesInItsProvedBracket` (section 7).

### 3.4 Bracket rule and its probe

The slews reach 2.5074 ns (t_t = 4.179 ns), so the range of the constraints was first found by a
probe: a throw-away programme (not committed) that called `make_constraint_job` at the grid's
four corners, slews (0.0186, 2.5074) ns for both pins, with wide brackets: −3000 to +5000 ps for
dlhq_1's setup and hold, −2000 to +2000 ps for dllrq_1's, so 2 ps and 1 ps resolution. A second
probe ran the pulse widths at all four slews with brackets from t_t / 2 to t_t / 2 + 2048 ps, and
from t_t / 2 − 1024 ps to t_t / 2 at the two slower slews.

| constraint | probe range, ps | typ run range, ps |
|---|---|---|
| dlhq_1 D setup_falling | −205 … ≤ +406 (at (2.5074, 0.0186) ns the probe stopped between 375, disturbed, and 406, clean: section 3.6) | −206.75 … +376.75 |
| dlhq_1 D hold_falling | −373 … +227 | −373.50 … +225.75 |
| dllrq_1 D setup_rising | −121 … +356 | −121.25 … +355.75 |
| dllrq_1 D hold_rising | −351 … +132 | −351.50 … +131.75 |
| dllrq_1 RESET_B recovery_rising | −241 … +141 | −242.00 … +140.50 |
| dllrq_1 RESET_B removal_rising | −127 … +269 | −127.50 … +268.00 |
| dlhq_1 GATE min_pulse_width | 51 … 73 (fast); t_t / 2 − 29 … t_t / 2 (2.5 ns) | 51.00 … 2062.50 |
| dllrq_1 GATE_N min_pulse_width | 82 … 95 (fast); t_t / 2 + 35 (2.5 ns) | 82.25 … 2126.50 |
| dllrq_1 RESET_B min_pulse_width | 77 (fast); t_t / 2 − 7 (2.5 ns) | 76.50 … 2082.75 |

The rule (`chr::constraint_bracket`) takes a width of 2^12 × 0.25 ps = 1.024 ns, so that 12 steps
reach 0.25 ps exactly:

    setup, hold, recovery, removal:   [σ_lo, σ_hi] = [−512, +512] ps                          (C7)
    min_pulse_width:                  σ_lo = max(0, t_t/2 − 512 ps),  σ_hi = σ_lo + 1024 ps     (C8)

Two superposed ramps cross 50 % only when their separation exceeds t_t / 2, which is why (C8)
follows the slew. In the typ run every one of the 184 points proved its bracket and took 12 steps
to a final width of 0.25 ps; the values lay at least 51 ps inside the short end (dlhq_1's GATE
pulse at 0.0186 ns) and 135 ps inside the long end (dlhq_1's setup rise at (2.5074, 0.0186) ns).
Test: `ConstraintBracketRule.TwelveStepsReachAQuarterPicosecondOnTheWholeGrid`.

The rule's ends are put on the grid (C6), outwards. An unseeded search starts with (C7) or (C8)
as it stands, but the clean end of a setup or recovery may be widened further, to where the
constrained edge ends the reference lead of 300 ps before the related edge's 50 % (review
finding K2):

    setup, recovery:   σ_max = max(σ_hi, t_x/2 + 300 ps)                                    (C29)

A bracket reaches that end only by widening, after σ_hi proved disturbed. For a latch, whose
capture reference is d at σ_hi (section 3.2), σ_hi cannot be disturbed unless the reference
itself failed, so (C29) matters for the clock gates and the flip-flop (sections 10.4, 11.5),
whose delays start at the related edge. Test:
`ConstraintBracketRule.TheCleanEndOfASetupOrRecoveryPassesTheConstrainedRampAndTheReferenceLead`
(at a 2.5074 ns slew the clean end may reach 2389.5 ps; a ramp of 424 ps needs no more, one of
424.3 ps one grid step more).

### 3.5 Side states of a constraint (§6.3)

A constraint is measured where its pin changes the stored value: with S the value the latch holds
after closing (0 where clear is on, else data_in), the side states (the inputs other than the
constrained and the related pin) where S(pin = 0) ≠ S(pin = 1) (`chr::stored_value`). Where
several qualify, the table takes the largest value at each point.

| constraint | side states |
|---|---|
| dllrq_1 D setup, hold (when "RESET_B") | RESET_B = 1 |
| dllrq_1 RESET_B recovery, removal | D = 1 |
| enable pulse (GATE, GATE_N) | clear off; D = 0 and D = 1 (Q moves to D from the other value, written first) |
| clear pulse (RESET_B) | the latch closed (GATE_N = 1), D = 0 and D = 1; a stored 1 is written first |

A recovery or removal also takes the larger of its two histories (section 3.1) at each point,
and a point with either history missing leaves the table out, named with the point, side state
and history.

Tests: `ConstraintPlanTest.DllrqSideStatesAreWhereThePinChangesTheStoredValue`,
`ConstraintStore.LargestSideStateIsWrittenInBothOrders` (unequal values, each side larger at
one point, the points given in both orders, negative values too),
`ConstraintStore.LargerHistoryIsWrittenInBothOrders` (each history larger at one point, in both
orders; one history missing), `ConstraintBench.RecoveryAndRemovalAreSearchedFromBothHistories`
(the enable's source and the criterion's start in each deck) and
`ConstraintBench.EachTrialStartsItsFirstEdgeAtTheSameTime`.

### 3.6 Step bound

Each constraint class (bench family and kind) has its own step bound, from a step-halving study:
the largest bound whose value stays within 0.25 ps, one grid step, of the value at half of it,
every smaller bound doing the same. A search is an unseeded one of the point alone, so that the
ladder compares like with like. One point a class does not settle it. At the grid's fastest
corner the delays of short ramps want the smaller steps, at the slow corners the criteria are
flatter: the flip-flop's recovery at (3, 3) moves its value by about 1 ps for 0.035 ps of CLK→Q,
and 3 ps steps move the reference enough to shift it by 0.5 ps. So the study runs every class at
the corners (0, 0), (3, 3) and (3, 0) of the constraint grid, and the class takes the least bound
that holds at all three.

| class | step bound, ps | CPU a transient against 0.75 ps |
|---|---|---|
| latch setup, hold, removal; clock gate setup, hold; flip-flop setup, hold | 3 | 0.29 to 0.34 |
| latch recovery; flip-flop removal | 6 | 0.20 to 0.21 |
| flip-flop recovery | 1.5 | 0.54 |
| every pulse width | 24 | 0.09 to 0.10 |

The bounds stand in `chr::class_step_bound`. As before, a bound is shrunk by 3 % at a time until
no ramp of the point (and neither the write phase's 50 ps edges nor its 400 ps gaps) is within 1 %
of a whole number of steps (`chr::tmax_off_grid`): a probe deck whose 4.179 ns ramp was exactly
5572 steps of 0.75 ps ended a trial with "Timestep too small; time = 8.98837e-09, timestep =
9.375e-25" at the end of the ramp. At the slowest ramps the ladder's bounds are therefore up to
3 % short of the nominal ones. Tests: `ConstraintStepBound.RampsStayOffTheStepGrid`,
`StepStudy.TheLargestBoundWithinAQuarterPicosecondOfItsHalf`,
`StepStudy.AFailedSearchOrAGarbledLadderFails`, `StepStudy.EveryCaseIsOnePointOfItsCell`,
`StepStudy.EveryConstraintOfTheSkeletonsHasItsClassBound`.

The study is `arcdelay step-study --workers 4 --build build --out build/step-study.md` (`make
step-study`) at commit 85ccf87: 252 searches, 3563 transients, 80.2 min of ngspice CPU, 23.5 min
on 4 workers of a machine shared with another run. Values in ps at step bounds 0.375 to 24 ps:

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

In the same study an unseeded search at the class bound took 1.1 to 8.8 s of ngspice CPU for a
latch or clock-gate point and 3.6 to 44.0 s for a flip-flop point (the last the recovery at
1.5 ps), against 4.0 to 40.4 s and 12.1 to 115.2 s at 0.75 ps.

## 4. Pulse widths in Liberty

min_pulse_width stands on the pin itself (related_pin the same pin), on mpw_CONSTRAINT_4x4 (1-D,
constrained_pin_transition). rise_constraint is the high pulse and fall_constraint the low pulse:
OpenSTA finds a width arc by its from-edge, high = rise (graph/Graph.cc, `Graph::minPulseWidthArc`),
and the kit's header and tables use the same groups (dllrq_1 GATE_N and RESET_B carry
fall_constraint, dlhq_1 GATE rise_constraint; their structure only was read). The pulse that
opens the latch or clears it is measured: GATE high, GATE_N low, RESET_B low.

A pulse is two ideal ramps of the index slew superposed (a trailing source in series with the
leading one): below σ = t_t the waveform is a trapezoid whose top is σ / t_t of the swing. At the
slowest slew (t_t = 4.179 ns) every width lay within 40 ps of t_t / 2, where such a pulse just
touches 50 %; dlhq_1's GATE and dllrq_1's RESET_B work with a pulse that stays 8 mV and 2 mV
short of 50 % (2062.5 and 2082.75 ps against t_t / 2 = 2089.5 ps).

## 5. Capacitance, a second way

The characteriser's input capacitance is the charge an ideal ramp (18.6 ps slew) delivers over
the swing, divided by the swing, in each side state and edge; Liberty takes the largest. signoff
compares it only within a factor of 1.35. The test `CapCompare.DllrqDChargeOverSwingAgreesWithAFixedDriver`
checks the value as written. It runs the characteriser on dllrq_1 with its capacitance benches
alone (the skeleton's timing groups removed, no constraints) and reads D's capacitance from the
store through `chr::cell_data_from_store`, the path the writer takes. decks/cap_compare.sp then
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
| the test's cost | the characteriser's 12 capacitance transients (3 pins, 4 side states); the deck's 9 transients, 24.0 s ngspice CPU | |

D's charge over swing lies between 2.7970 and 2.7976 fF in its four side states, so the fixed
driver's one side state stands for the largest. The current drive counts the whole swing, as
charge over swing does, and agrees to 0.1 %. The bound of 10 % catches a factor of 2 either way:
a build that divides the charge by half the swing writes 5.5952 fF, the ratios fall to 0.500 and
0.499, and the test fails. The resistor's 50 % point sees only the lower half of the swing, where
the gate's capacitance is smaller, and gives 0.70 of it. The first version of the current bench
fixed the pin's DC level by 1e12 Ω and read 1.46 fF: the gate's leakage held the pin near 0.6 V
before the current started, so the current moved half the swing; with 1e9 Ω the pin sat at 13 mV;
the deck uses 1e8 Ω and fails a run whose pins start more than 10 mV from their rails. signoff's
arcs check at typ read 2.797 to 2.799 fF by charge over swing for this pin against the table's
2.798 fF.

## 6. Store and run record

build/char/CORNER/CELL.json keeps, for each constraint, its key, kind, bench family, criterion,
template and indices, the tables it should have, its side states, its histories (recovery and
removal) and settings, and every point: job, point id, table, (i, j), side state, history, the
rule's bracket, whether it was seeded and from where, the first bracket tried, the trials
(separation, verdict, metric, Q's end level, measure, usable), its transients, proof transients,
narrowing steps and how many of those were regula falsi, and either the value with its final
bracket and width (and a capture's reference delay and separation) or the error.
`cell_data_from_store` builds rise_constraint / fall_constraint on CONSTRAINT_4x4 or
mpw_CONSTRAINT_4x4; a table with a failed or missing point is not built, it is named with the
reason, and its constraint is left out whole
(`ConstraintStore.AFailedPointLeavesTheConstraintOutAndNamesIt`). A point whose final bracket is
wider than 0.25 ps is written with its width and listed as a note (none in the typ run).

`arcdelay characterise --record` writes, beside commit, command, cores and times, the cost by
kind (points, transients, narrowing steps, CPU), the cost of every constraint table (points,
transients, proof transients, narrowing steps, regula falsi steps, reference runs, CPU, and for a
recovery or removal each history's searches, transients and CPU) counted from the trials each
deck printed, and the cost by class (bench family and kind): searches, transients a search and
ngspice CPU a transient. The command prints the last on its standard output, one line a class.

## 7. Cost

From liberty/typ/arcdelay_typ.run.json (4 workers, 8 cores; ngspice CPU by job):

| kind | points | transients | bisection steps | ngspice CPU, s |
|---|---|---|---|---|
| delay (three cells) | 392 | 392 | — | 272.6 |
| capacitance | 17 | 17 | — | 12.0 |
| constraint | 184 | 2576 | 2208 | 4659.5 |
| whole run | | 2985 | | 4944.2 (wall 1319.8 s) |

| constraint table | points | transients | CPU, s |
|---|---|---|---|
| dlhq_1 D setup_falling rise / fall | 16 / 16 | 224 / 224 | 325.8 / 349.2 |
| dlhq_1 D hold_falling rise / fall | 16 / 16 | 224 / 224 | 349.8 / 292.8 |
| dlhq_1 GATE min_pulse_width rise | 8 | 112 | 207.2 |
| dllrq_1 D setup_rising rise / fall | 16 / 16 | 224 / 224 | 371.7 / 463.4 |
| dllrq_1 D hold_rising rise / fall | 16 / 16 | 224 / 224 | 468.9 / 387.6 |
| dllrq_1 RESET_B recovery_rising rise | 16 | 224 | 436.8 |
| dllrq_1 RESET_B removal_rising rise | 16 | 224 | 453.3 |
| dllrq_1 GATE_N min_pulse_width fall | 8 | 112 | 253.7 |
| dllrq_1 RESET_B min_pulse_width fall | 8 | 112 | 299.3 |

A constraint transient took 1.81 s of ngspice CPU on average (windows of 1.8 to 5.9 ns at a
0.73 to 0.75 ps bound). §9 budgets 576 constraint points × 14 transients, with the delays of six cells, at 45
CPU-min; at this rate the 576 points alone would take about 243 CPU-min. The two latches' 184
points took 77.7 CPU-min.

The SPICE test `ConstraintSpice.OneSetupPointOfDlhqLiesInItsProvedBracket` runs one point,
dlhq_1's D setup_falling rise_constraint at (0.0186, 0.0186) ns: 96.000 ps in the bracket
−512 … +512 ps, final width 0.250 ps, 14 transients, D→Q reference 166.443 ps, 7.9 s of ngspice
CPU (the typ table holds 0.096 ns there). With the search of section 3.3 and its 3 ps bound it
gives the same 96.000 ps in 14 transients and 5.1 s.

### 7.1 The search against its predecessor, on a sample

The figures above are those of the search before section 3.3: the rule's bracket for every
point, halving, 0.75 ps steps, one history. `make bench` runs a fixed sample with the current
search, row 2 (constrained slew 1.263 ns) of four timing groups at typ: dlhq_1 D setup_falling,
lgcp_1 GATE setup_rising, sdfbbp_1 D setup_rising "!SCE&RESET_B&SET_B" and sdfbbp_1 SET_B
removal_rising. It ran at commit 013202c with the command of the Makefile's bench target
(`arcdelay characterise --corner typ --cells sg13g2_dlhq_1,sg13g2_lgcp_1,sg13g2_sdfbbp_1` with
those `--arc` and `--row 2 --no-caps --workers 4`), and the same command ran with the programme
built from commit fb5ab92, the search before, on the same machine:

| class | searches, before / now | transients a search | ngspice CPU a transient, s | ngspice CPU, s | largest change of a value, ps |
|---|---|---|---|---|---|
| latch setup | 8 / 8 | 14.00 / 10.88 | 1.01 / 0.32 | 113 / 28 | +0.25 |
| clock gate setup | 8 / 8 | 14.00 / 11.62 | 1.22 / 0.35 | 136 / 32 | −4.00 |
| flip-flop setup | 16 / 16 | 15.00 / 13.25 | 4.33 / 1.21 | 1040 / 256 | +0.25 |
| flip-flop removal | 16 / 32 | 14.00 / 12.25 | 4.03 / 0.59 | 902 / 232 | +11.75 |
| all | 48 / 64 | 14.33 / 12.25 | 3.19 / 0.70 | 2192 / 549 | |

Every value of the latch and of the flip-flop's setup lies within 0.25 ps of the one before. The
removal's values from the write pulse lie within 0.25 ps of the ones before too (−133.50 against
−133.25 ps at (2, 0)); those from the operating point are 7.25 to 11.75 ps larger, and they are
written: −121.50, 5.50, 87.50 and 171.25 ps against −133.25, −5.25, 78.25 and 164.00 ps (review
finding K1; at the review's side state −122.50 ps, where signoff found Q disturbed at −124.9 ps).
The clock gate moved by −4.00 to +2.75 ps on its rise table because its reference now lies at
large separation (C30): at (2, 1) CLK→GCLK there is 182.253 ps against 180.790 ps at the old clean
end of 512 ps, while the GATE edge, 2.105 ns long, still ran past CLK's 50 %. The pushout curve is
flat there, so 1.46 ps of reference moved the value by 4 ps. Its fall table, which has no
reference, moved by at most 0.75 ps.

The saving is mostly the step bound: a transient costs 0.15 to 0.32 of what it did, and a
search takes 0.78 to 0.88 of the transients. On the committed 4 × 4 axes the neighbour along a
row lies 30 to 135 ps away, so about a quarter of a seeded search's transients go to proofs and
widenings, and a keep criterion's measure has mostly run out on the disturbed side (the output
flips to the other rail), so its narrowing halves. Scaling the typ runs' 1148 CPU-min of
constraints class by class by the study's CPU a transient at the class bound (section 3.6), by
the transients a search, and by two searches for every recovery and removal point gives about
380 CPU-min for the six cells at a corner, flip-flop recovery (1.5 ps steps, two histories) about
145 of it, against the §9 target of 90 CPU-min (section 9, row 2).

## 8. signoff on the typ library

`signoff run /tmp/so9/arcdelay9.toml --only arcs,logic,liberty` (a scratch configuration outside
the repository that includes signoff/arcdelay.limits.toml and names liberty/typ/arcdelay_typ.lib
for typ; signoff 1.6c) simulates each constraint at one grid point: the cell must work at the
table value plus a margin and be disturbed 30 % short of it. Every constraint item passed:

| item | grid point (slews) | table, ps | works at, ps | disturbed at, ps |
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

The same run passed 63 of 63 arcs items (every delay, slew and capacitance of the three cells),
logic 3 of 3 and the liberty items of the three cells (OpenSTA and Yosys read the library with
no complaint); the liberty items that failed are the cells and corner not built
(sg13g2_lgcp_1, sg13g2_slgcp_1, sg13g2_sdfbbp_1, die). signoff notes that it compares
constraints and capacitance only roughly.

## 9. Where the build departs from the architecture

| # | architecture | as built | reason |
|---|---|---|---|
| 1 | §6.4: the bracket of a later corner seeded from typ's value | not used: every corner seeds a point's bracket from the previous point of the same job, proved at both ends and widened when a proof fails (section 3.3), and a seeded capture takes its reference apart | a run with seeded brackets failed 7 of 184 points and loosened the capture reference (finding CH1 of "The design review table") |
| 2 | §9: 45 CPU-min for the tables of one corner, six cells | 77.7 CPU-min for the two latches' constraints alone, 108.3 CPU-min for the two clock gates', and 961.8 CPU-min for sg13g2_sdfbbp_1's with the search before section 3.3; about 380 CPU-min for all six with it, an estimate from a sample and the step-halving study | sections 7, 7.1, 10.7 and 11.9 |
| 3 | §6.5: dllrq_1 RESET_B→Q clear | the clear arc only (Q falls) | the kit also lists RESET_B rising → Q rising (the release of an open latch with D = 1) as a preset arc; the skeleton leaves it out, and signoff's liberty check notes "arcs that the library leaves out: sg13g2_dllrq_1 (RESET_B rise to Q rise)" |
| 4 | §9: the reproduction sample, one arc a cell at typ | one delay arc of sg13g2_inv_1 and of sg13g2_dlhq_1 and dlhq_1's GATE min_pulse_width (Makefile SAMPLE_ARCS) | the sample was fixed with the first two cells; dllrq_1, lgcp_1, slgcp_1 and sdfbbp_1 have no arc in it. It stands in signoff/pending as `project:reproduce:one-arc-a-cell` |
| 5 | §9: 2 + 12 transients a constraint point | 2 + 12 for the search, proofs and widenings counted, and one more where a capture's reference is a run of its own (at most 15) | the reference lies at large separation (sections 3.2, 10.4, 11.4); counting it in the 14 would leave 11 steps for an unseeded 2^12-step bracket, one short of 0.25 ps |

## 10. Clock gates: sg13g2_lgcp_1 and sg13g2_slgcp_1 (issue 11)

The typ run of this section is `arcdelay characterise --corner typ --cells
sg13g2_lgcp_1,sg13g2_slgcp_1 --workers 3 --build build --record
liberty/typ/arcdelay_typ.icg.run.json` at commit d4346333786f (its run record, 2026-12-20 23:53
UTC), written with the three cells of section 1 into liberty/typ/arcdelay_typ.lib by `arcdelay
liberty --record liberty/typ/arcdelay_typ.run.json --record liberty/typ/arcdelay_typ.icg.run.json`.
The three latch and inverter cells' text in that file is unchanged by it (a diff adds lines only).

### 10.1 The cells, as the kit's netlists read

In sg13g2_stdcell.spice (read, not copied), sg13g2_lgcp_1 (ports GCLK CLK GATE VDD VSS) inverts
GATE through a clocked stage that conducts while CLK is low (its PMOS gated by CLKBB = CLK, its
NMOS by CLKB = !CLK), inverts again into int_GATE, and holds int_GATE through a keeper clocked the
other way; GCLK is the inverted NAND of CLK and int_GATE. sg13g2_slgcp_1 (GCLK CLK GATE SCE VDD
VSS) forms the NOR of GATE and SCE ahead of a transmission gate open while CLK is low. So

    int_GATE ← T(x) while CLK = 0,   held while CLK = 1,   GCLK = CLK · int_GATE          (C9)

with x the latch inputs and T(x) = GATE (lgcp_1), GATE + SCE (slgcp_1). A throw-away deck (not
committed; typ, zero offsets, 1 fF on GCLK) drove CLK low for 0–2 ns and 4–6 ns, high for 2–4 ns
and 6–8 ns, and GATE high for 1–3 ns and 5–7 ns (SCE = 0):

| time, ns | CLK | GATE | int_GATE of lgcp_1, V | GCLK of lgcp_1, V | GCLK of slgcp_1, V |
|---|---|---|---|---|---|
| 0.5 | 0 | 0 | 0.0000 | — | — |
| 1.5 | 0 | 1 | 1.2001 | — | — |
| 2.5 | 1 | 1 | — | 1.2000 | — |
| 3.5 | 1 | 0 | 1.2000 | 1.2000 | 1.2000 |
| 4.5 | 0 | 0 | 0.0000 | — | — |
| 7.5 | 1 | 0 | 1.2000 | 1.2000 | 1.2000 |

int_GATE follows GATE while CLK is low and holds 1 after GATE falls with CLK high (3.5 and 7.5
ns), and GCLK passes CLK while it holds 1: (C9).

### 10.2 The enable latch's level: one fact, in the statetable

The skeletons (cells/sg13g2_lgcp_1.lib, cells/sg13g2_slgcp_1.lib) state (C9) as Liberty does:
clock_gating_integrated_cell "latch_posedge" (slgcp_1: "latch_posedge_precontrol", its test
enable ORed ahead of the latch), a statetable ("CLK GATE", "int_GATE") or ("CLK GATE SCE",
"int_GATE"), the internal pin int_GATE (internal_node), GCLK's state_function "CLK * int_GATE",
and clock_gate_clock_pin, clock_gate_enable_pin, clock_gate_out_pin and (slgcp_1, SCE)
clock_gate_test_pin. The writer adds pg_pin, related_power_pin and related_ground_pin.

The statetable is the only place that says at which level of CLK the latch is transparent.
`chr::icg_of` (src/char/icg.cpp) reads it: with N(c, x, q) the statetable's next value for clock
level c, latch inputs x and current value q, the transparent level c_t is the one where

    N(c_t, x, 0) = N(c_t, x, 1) = T(x) for every x, each latch input changing T somewhere,
    N(!c_t, x, q) = q for every x and q                                                   (C10)

and exactly one level must be each; anything else is an error naming the file ("does not
describe a latch on CLK"). It also requires GCLK's function to be 0 at c_t and to pass int_GATE at
!c_t. The benches take everything from c_t: the clock starts at c_t, so that the operating point
sets int_GATE to T(x); the closing edge, to which setup and hold are measured, is the edge away
from c_t; a constraint written to the other edge is refused ("not on the closing edge of the
enable latch, which the statetable makes transparent while CLK is …"); the opening pulse is a
pulse to c_t; CLK→GCLK's timing_sense follows. Tests: `IcgLevel.TheStatetableStatesTheLevelForItselfAndForTheBenches`
(the statetable's rows, and the benches' CLK sources, for the committed skeleton and for one with
the CLK column turned over), `IcgStatetable.GarbledTablesFail` (a row that is not three fields, a
word count that does not fit, X or R words, no table, two nodes, an input named twice, a state no
row covers, two rows that disagree), `IcgStatetable.AClockGateWhoseTableOrPinsDoNotFitFails`.

### 10.3 CLK→GCLK

One combinational arc, positive_unate, both edges, measured with the latch holding 1 (§6.3). The
bench (kind "gate", decks/cell_tran.sp) raises CLK at t_0 with the index slew, moves the latch
inputs to the side state at t_M (50 ps edges) while CLK is high, and lowers CLK at t_1:

| edge | legal side states | slgcp_1 |
|---|---|---|
| CLK rises, GCLK rises | T(x) = 1 just before the edge | (GATE, SCE) = (0, 1), (1, 0), (1, 1) |
| CLK falls, GCLK falls | every x, int_GATE holding 1 since the rise | all four |

Where T(x) = 0, the rise is taken in the first state with T = 1 and the inputs move to x at t_M;
GCLK must still stand within 2 % of the supply at t_1. The table takes the largest delay and slew.
In the typ run the fall was slowest with GATE = 0 at 34 of lgcp_1's 49 points; the side states
differed by up to 1.7 % on the fall and 0.012 ps on the rise. Test: `IcgArcs.ClkToGclkIsMeasuredWithTheLatchHoldingOne`.

### 10.4 Setup and hold: the ICG criteria (architecture §6.4, review finding O2)

GATE and SCE are constrained to CLK rising, the latch's closing edge, by the bench of section 3.1
with CLK as the related pin and GCLK observed. With V_DD = 1.20 V, ε = 0.10 and p = 1.10 as in
(C3)–(C5), G(t) the voltage of GCLK, t_stop the end of the window (CLK stays high to it), d(σ) the
delay from CLK's 50 % to GCLK's 50 % rising at separation σ and d_ref its value at the clean end:

| constraint | criterion | clean when |
|---|---|---|
| setup, enable rising (rise_constraint) | gclk-pulse | \|G(t_stop) − V_DD\| ≤ ε V_DD and d(σ) ≤ p · d_ref (C11) |
| setup, enable falling (fall_constraint) | gclk-low | max over the window of G ≤ ε V_DD (C12) |
| hold, enable rising (rise_constraint) | gclk-low | (C12): GCLK not glitched |
| hold, enable falling (fall_constraint) | gclk-whole | G reaches 0.95 V_DD, and from then to t_stop min G ≥ (1 − ε) V_DD (C13) |

(C13) says the GCLK pulse is neither cut short (G falls back while CLK is high) nor glitched by
more than 10 % of the rail; a pulse that never reaches 0.95 V_DD is reported as 0 V. The deck
sets d = 1 s where GCLK never crosses 50 %, as for (C3). Which criterion a bench takes follows
from the statetable: with T the taken value for the pin's old and new level, GCLK's new value
F(!c_t, T_new) picks (C11) or (C12) for a setup, its old value F(!c_t, T_old) picks (C12) or (C13)
for a hold (`ConstraintPlan::crit`). Tests, each just inside and just past its limit:
`IcgCriterion.GclkPulseDelayJustInsideAndJustPastTenPercent` (76.99 and 77.01 ps against 1.1 ×
70 ps; end level 1.0801 and 1.0799 V), `IcgCriterion.GclkLowStaysWithinTenPercentOfVss` (0.1199
and 0.1201 V), `IcgCriterion.GclkWholeNeitherCutShortNorGlitched` (1.0801 and 1.0799 V, and 0 V),
`IcgCriterion.GclkPulseTakesItsReferenceFromTheCleanEnd`.

The search is that of section 3.3: one session a job, the bracket (C7) seeded or the rule's,
proved at both ends, then narrowed to 0.25 ps. CLK→GCLK starts at the clock's edge, not at the
constrained pin's, so d_ref is taken where it cannot be pushed out: at the separation at which
the GATE (or SCE) edge ends 300 ps before the clock edge starts, or the rule's clean end where
that lies further out,

    σ_ref = max(σ_hi, t_x/2 + t_r/2 + 300 ps),                                             (C30)

as for the flip-flop (C22). Where σ_ref is not the first clean end the search tries (every slew
pair but the fastest, and every seeded point), the reference is a run of its own, counted as one
more transient. With a slow GATE ramp the clean end σ_hi may then prove disturbed, and the
bracket widens towards (C29). SPICE test `IcgSpice.OneGateSetupPointOfLgcpLiesInItsProvedBracket`:
lgcp_1's GATE setup_rising rise_constraint at (0.0186, 0.0186) ns (figures in section 10.8).

### 10.5 CLK's pulse widths

min_pulse_width on CLK, related_pin CLK, on mpw_CONSTRAINT_4x4 (section 4: rise_constraint the
high pulse, fall_constraint the low pulse). Each pulse is measured by what it must do:

| pulse | what it must do | bench | criterion |
|---|---|---|---|
| low (fall_constraint): the pulse at c_t | open the enable latch long enough to take T(x) | CLK low (latch takes the other value), CLK rises (tA), inputs move to x (tB), CLK pulses low at t_c for σ; CLK high to the end | pulse (C5): G(t_stop) within ε V_DD of F(!c_t, T(x)) |
| high (rise_constraint): the pulse away from c_t | be passed to GCLK at full swing | latch holding T(x) = 1, CLK pulses high at t_c for σ | gclk-passes: max G ≥ (1 − ε) V_DD (C14) |

Test: `IcgCriterion.GclkPassesReachesTheSupply` (1.0801 and 1.0799 V). The bracket is (C8). signoff
judges the low pulse (section 10.9); it notes the high pulse as "not simulated, since no allowed
input sequence shows them" (a high CLK pulse ends in the state it began), so (C14) is held by the
project's criterion alone.

### 10.6 Side states of the constraints (§6.3, review findings O3, L4)

A constraint of a clock gate is measured where its pin changes int_GATE's next value: the Boolean
difference of T (the statetable at c_t) with respect to the pin is true. A `when` that admits a
state where it is false is an error naming the state (`plan_icg_constraints`). Where several
states qualify, the table takes the largest value at each point.

| constraint | side states | check |
|---|---|---|
| lgcp_1 GATE setup, hold | — (no other latch input) | T = GATE |
| slgcp_1 GATE setup, hold, when "!SCE" | SCE = 0 | T(GATE, 0) = GATE; with SCE = 1, T = 1 whatever GATE does |
| slgcp_1 SCE setup, hold, when "!GATE" | GATE = 0 | T(0, SCE) = SCE |
| CLK low pulse | every x (the latch first holds !T(x)) | CLK's level decides the next value |
| CLK high pulse | T(x) = 1: lgcp_1 GATE = 1; slgcp_1 (0, 1), (1, 0), (1, 1) | GCLK's function moves with CLK |

Tests: `IcgPlan.EveryConstraintIsMeasuredWhereItsPinChangesTheLatchsNextValue` (every constraint
of both cells: every planned state passes the Boolean difference, every state the `when` admits
is planned, the criteria by edge), `IcgPlan.AWhenThatAdmitsAStateWhereThePinDoesNothingFails`
(GATE when "SCE", GATE with no when, a when naming the pin itself), `IcgStore.LargestSideStateIsWrittenInBothOrders`
(slgcp_1's low pulse in two side states, each larger at one point, given in both orders).

### 10.7 The typ run

All 232 constraint points proved their bracket and took 12 steps to a final width of 0.25 ps; no
point failed and no table was left out.

| table (ps) | rise_constraint | fall_constraint |
|---|---|---|
| lgcp_1 GATE setup_rising | 63.75 … 454.00 | −139.75 … 308.50 |
| lgcp_1 GATE hold_rising | −385.25 … −34.00 | −308.25 … 157.25 |
| lgcp_1 CLK min_pulse_width | 67.25 … 2117.75 | 80.00 … 2126.50 |
| slgcp_1 GATE setup_rising, !SCE | 56.25 … 477.75 | −93.25 … 468.25 |
| slgcp_1 GATE hold_rising, !SCE | −404.25 … −5.75 | −468.00 … 121.25 |
| slgcp_1 SCE setup_rising, !GATE | 61.00 … 499.25 | −84.75 … 438.75 |
| slgcp_1 SCE hold_rising, !GATE | −448.75 … −10.50 | −438.50 … 112.75 |
| slgcp_1 CLK min_pulse_width | 67.25 … 2117.75 | 71.25 … 2127.25 |

The values lay at least 12.75 ps inside a bracket end (slgcp_1's SCE setup rise, 499.25 ps against
the long end 512 ps); the gclk-pulse references d_ref were 70.09 to 360.01 ps. At the slowest slew
(t_t / 2 = 2089.5 ps) the CLK pulses lay 28 to 38 ps above t_t / 2. CLK→GCLK ran 71.9 to 1225.7 ps
(rise) and 60.0 to 1051.1 ps (fall). Input capacitance (largest over side states, charge over
swing): CLK 6.172 fF (both cells), GATE 3.097 fF (lgcp_1) and 2.798 fF (slgcp_1), SCE 2.670 fF.

Cost, from liberty/typ/arcdelay_typ.icg.run.json (3 workers on 8 cores; ngspice CPU by job):

| kind | points | transients | bisection steps | ngspice CPU, s |
|---|---|---|---|---|
| delay (CLK→GCLK, both cells) | 294 | 294 | — | 251.1 |
| capacitance | 16 | 16 | — | 12.9 |
| constraint | 232 | 3248 | 2784 | 6499.1 |
| whole run | | 3558 | | 6763.2 (wall 2499.5 s) |

| constraint table | points | transients | CPU, s (rise / fall) |
|---|---|---|---|
| lgcp_1 GATE setup_rising rise / fall | 16 / 16 | 224 / 224 | 390.5 / 384.3 |
| lgcp_1 GATE hold_rising rise / fall | 16 / 16 | 224 / 224 | 403.5 / 415.3 |
| lgcp_1 CLK min_pulse_width rise / fall | 4 / 8 | 56 / 112 | 116.5 / 241.3 |
| slgcp_1 GATE setup_rising !SCE rise / fall | 16 / 16 | 224 / 224 | 456.8 / 417.5 |
| slgcp_1 GATE hold_rising !SCE rise / fall | 16 / 16 | 224 / 224 | 428.5 / 475.2 |
| slgcp_1 SCE setup_rising !GATE rise / fall | 16 / 16 | 224 / 224 | 391.3 / 441.5 |
| slgcp_1 SCE hold_rising !GATE rise / fall | 16 / 16 | 224 / 224 | 442.8 / 483.4 |
| slgcp_1 CLK min_pulse_width rise / fall | 12 / 16 | 168 / 224 | 490.5 / 520.2 |

A constraint transient took 2.00 s of ngspice CPU on average. The two clock gates' constraints
took 108.3 CPU-min, against §9's 45 CPU-min for the tables of all six cells (section 9, row 2).

### 10.8 SPICE test

`IcgSpice.OneGateSetupPointOfLgcpLiesInItsProvedBracket` runs lgcp_1's GATE setup_rising
rise_constraint at (0.0186, 0.0186) ns in one session: 95.000 ps in the bracket −512 … +512 ps, the
bracket proved at both ends, final width 0.250 ps, 14 transients (12 steps), CLK→GCLK reference
70.483 ps, 14.2 s of ngspice CPU (the typ table holds 0.095 ns there). With the search of
section 3.3 and its 3 ps bound: 95.250 ps, 14 transients, reference 70.382 ps, 2.3 s; the study
of section 3.6 found 95.00 ps up to 1.5 ps steps and 95.25 ps at 3 ps.

### 10.9 signoff on the typ library

`signoff run /tmp/so11/arcdelay11.toml --only liberty,logic,arcs -j 3` (a scratch configuration
outside the repository that includes signoff/arcdelay.limits.toml and names
liberty/typ/arcdelay_typ.lib for typ; signoff 1.6c). Every item of the two clock gates passed:
liberty (OpenSTA read the library with 0 complaints, Yosys read it; pins, tables and senses of
each cell), logic (sg13g2_lgcp_1/typ/liberty/GCLK: 20 steps agree; sg13g2_slgcp_1: 55 steps
agree), and arcs:

| item | grid point (slews) | table, ps | works at, ps | disturbed at, ps |
|---|---|---|---|---|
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

| item | point | table, ps | ngspice, ps |
|---|---|---|---|
| lgcp_1 delay CLK-GCLK rise | slew 640.8 ps, 1 fF | 200.2 | 200.1 |
| lgcp_1 delay CLK-GCLK rise, between | slew 135.3 ps, 86.4 fF | 354.2 | 355 |
| lgcp_1 delay CLK-GCLK fall | slew 96.6 ps, 39 fF | 185.3 | 184 … 185.4 |
| lgcp_1 delay CLK-GCLK fall, between | slew 251.7 ps, 31.2 fF | 216 | 216.8 … 217.3 |
| slgcp_1 delay CLK-GCLK rise | slew 174 ps, 300 fF | 954.3 | 955.4 … 956.2 |
| slgcp_1 delay CLK-GCLK rise, between | slew 1885 ps, 31.2 fF | 427.2 | 432.3 |
| slgcp_1 delay CLK-GCLK fall | slew 329.4 ps, 180 fF | 565 | 562.6 … 564.8 |
| slgcp_1 delay CLK-GCLK fall, between | slew 485.1 ps, 12.2 fF | 212.6 | 220.4 … 220.6 |

The slews of the same points and the capacitances (charge over swing) passed too. The largest
errors were both slgcp_1's fall between grid points: delay −3.5 % (212.6 against 220.4 ps) and
slew +4.6 % (58.41 against 55.83 ps, 2.58 ps against the 2.79 ps allowed), interpolation across
the kit's index points. The run's only failures
were the cell and corner not built: sg13g2_sdfbbp_1/typ/present and die/present.

### 10.10 Rewriting from the committed library, and the planted fault

`arcdelay liberty --from-lib FILE --cells … --out FILE` reads FILE as the store (§6.6,
`liberty::read_library_tables`): its area, capacitances and tables, fitted to the current
skeletons by key (`liberty::fit_to_skeleton`: where the skeleton's `when` changed, the library's
one group of that pin, related_pin and timing_type, if each side holds exactly one; else, for a
constraint, the one such group whose `when` holds in the same states as the skeleton's wherever
no clear or preset is asserted, `chr::same_when_released`, since a constraint is measured only
there); its leading comment stands. `arcdelay liberty --constraints-from` fits its groups the
same way. `make relib` rewrites liberty/typ/arcdelay_typ.lib, and liberty/die/arcdelay_die.lib
where it exists, from themselves with the current skeletons, in a build folder of its own
(build/relib, remade when configured for another source tree, as in a copy of the project). On a
clean copy both files came out byte for byte (the die file tried as a renamed copy of the typ
one, since this branch has none); test `IcgFromLib.TheCommittedTypLibraryRewritesToItself`.

tests/faults/lgcp_wrong_level.patch turns lgcp_1's statetable over (transparent while CLK is
high). Built by `make relib` on a copy, it changes only those three rows of the written library,
and signoff's logic check fails on it: "sg13g2_lgcp_1/typ/liberty/GCLK: 3 of 22 steps differ;
first at step 4, after CLK=0 GATE=0, then CLK=1 GATE=0, then CLK=1 GATE=1: 0.000 V after 1.8 ns,
and the model says 1 (at least 1.08 V)". With the patch, the characteriser refuses the skeleton
(GCLK's "CLK * int_GATE" would pass CLK while the latch is transparent), so no bench runs on the
wrong level.

## 11. The scan flip-flop sg13g2_sdfbbp_1 (issue 12)

Issue 12 added the sixth cell: its skeleton (cells/sg13g2_sdfbbp_1.lib), the flip-flop benches
(src/char/flipflop.cpp, decks/ff_constraint.sp), the skeleton sensitisation test of architecture
§6.3 (src/char/sensitisation.cpp, `arcdelay skeleton-check`, `make sensitisation`) and the planted
fault scan_when_inverted. This section describes them as the code and its tests read; section 11.9 gives
the runs at typ and at the die corner.

### 11.1 The cell, as its skeleton reads

The skeleton gives the kit's ports as Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS, Q's function
"IQ", Q_N's "IQN", and one ff group:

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

    f(v) = D·!SCE + SCD·SCE                                                              (C15)

and the value the benches expect IQ to hold (`chr::ff_stored_value`) is

    S(v) = var1    where RESET_B = 0 and SET_B = 0   (L: 0, H: 1)
           0       where RESET_B = 0 and SET_B = 1
           1       where RESET_B = 1 and SET_B = 0
           f(v)    where RESET_B = 1 and SET_B = 1   (after a CLK rising edge)             (C16)

A var1 of N, T or X gives IQ no one value, and S is then an error. `chr::ff_of` reads the group.
It refuses a second ff group, a missing clocked_on or next_state, a clocked_on, clear or preset that
is not one pin, a next_state that does not parse or names a pin that is not a data input, a
clear_preset_var that is not one of L H N T X, a clear_preset_var without both clear and preset,
clear and preset without both vars, and any other attribute; each error names the skeleton.

The values H and L come from simulating the kit's netlist, and a SPICE test checks them.
`FlipFlopSpice.BothAsyncAssertedIsWhatTheSkeletonSays` drives RESET_B and SET_B low from t = 0 and
releases them one at a time, at 1 ns and at 2 ns (50 ps edges), at each level of CLK and D
(SCE = SCD = 0), in both orders: four jobs of two points, 8 transients of 3 ns at a 2 ps step
bound, 1 fF on Q and on Q_N. With both pins low (read at 0.9 ns), Q and Q_N must lie within
0.12 V (10 % of 1.20 V) of the rails var1 and var2 name. After the first release (read at 1.9 ns)
the pin still low decides: Q within 0.12 V of 1.20 V where RESET_B was released first, of 0 V
where SET_B was, and Q_N at the other rail. The skeleton's leading comment records the result on
which H and L rest: with both pins low the kit's subcircuit (mos_tt, 25 °C, 1.2 V, ngspice) holds
Q at 1.2 V and Q_N at 0 V, at either level of CLK and D. The test prints its voltages and its
ngspice CPU; no committed file holds that output, so no figure of it is given here.

### 11.2 Delay arcs and their side states

`chr::plan_ff_arcs` plans six arcs from the skeleton:

| arc | timing_type | timing_sense | tables | side states |
|---|---|---|---|---|
| CLK→Q | rising_edge | non_unate | cell_rise, cell_fall, rise_transition, fall_transition | 6 |
| CLK→Q_N | rising_edge | non_unate | as CLK→Q | 6 |
| RESET_B→Q | clear | positive_unate | cell_fall, fall_transition | 16 |
| RESET_B→Q_N | preset | negative_unate | cell_rise, rise_transition | 16 |
| SET_B→Q | preset | negative_unate | cell_rise, rise_transition | 16 |
| SET_B→Q_N | clear | positive_unate | cell_fall, fall_transition | 16 |

The planner checks each arc against the ff group. A clock arc must come from the clocked_on pin,
on its active edge, and be non_unate. A clear or preset arc's timing_type must follow the way the
output moves (IQ to 0 under the clear, to 1 under the preset; Q_N the other way), and its
timing_sense must relate the pin's asserting edge to that move. Any other arc on Q or Q_N is an
error naming the skeleton's line (test `FlipFlopPlan.GarbledArcsOfAFlipFlopFail`).

**Clock arcs** (kind "ff_edge"). A legal side state (architecture §6.3) has RESET_B = SET_B = 1
and leaves out one input of f, the pin the bench moves, where f depends on that pin:

| moved pin | side states (RESET_B = SET_B = 1) |
|---|---|
| D | SCE = 0; SCD = 0 and SCD = 1 |
| SCD | SCE = 1; D = 0 and D = 1 |
| SCE | (D, SCD) = (1, 0) and (0, 1) |

A `when` on a clock arc would keep only the states it holds, and its pins would not be moved; the
skeleton's clock arcs carry none. The bench (decks/cell_tran.sp, `chr::ff_delay_point`) first
stores 0, then measures IQ rising and IQ falling. With t_t the index ramp's 0–100 % time (C1),
C_L the load and

    w = t_t + 0.3 ns + R_s C_L,     R_s = 15 kΩ                                         (C17)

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

The transient ends at t_2 + t_t + w. The operating point of the unforced flip-flop may hold IQ
at 1; then the write edge at 0.20 ns moves the output, which must settle before t_1. So t_1 waits
w − t_t (0.3 ns and R_s C_L) after the write edge ends at 0.25 ns; below 66.7 fF the write phase's
own 1.55 ns is the later (finding CH2 of "The design review table"; test
`FlipFlopDeck.TheFirstMeasuredClockEdgeWaitsForTheWriteEdgeToSettle`). The typ run and the first
die run predate this repair (section 11.9). Each point also reads the output at t_1, t_C, t_2 and 1 ps
before the end, against the rail it must hold there (the "start" and "settle" tolerances of
characterise.cpp).

**Clear and preset arcs** (kind "ff_async"). The side states are every state of CLK, D, SCD and
SCE with the other asynchronous pin off: 16 each. CLK is held at its level. The other pin, low from
t = 0, writes the opposite value and is released at 0.20 ns (50 ps). The measured pin's asserting
(falling) edge starts at t_1 = 0.65 ns with the index ramp, and the transient ends at
t_1 + t_t + w. The output moves one way only, so each arc has one delay and one transition table.

**The slowest side state.** `cell_data_from_store` takes, at each grid point, the largest delay and
the largest transition over the side states, each table on its own: cell_rise and cell_fall may
come from different states. Tests: `FlipFlopPlan.SdfbbpArcsTakeEveryLegalSideState` (the six arcs,
6 and 16 states, two states for each moved pin), `FlipFlopStore.SlowestSideStateIsTakenInBothOrders`,
`FlipFlopStore.ClearAndPresetArcsWriteOneEdge`.

### 11.3 Constraint benches: the write phase and the separation

A flip-flop changes its state only at a clock edge or under its asynchronous pins. So, unlike the
latch benches (section 3.1), every flip-flop constraint bench begins with a write phase that sets
Q to its old value, and every criterion looks at Q only after it, from the time t_w. The deck
template decks/ff_constraint.sp drives every input by an ideal ramp (PWL) source and loads Q and Q_N
with ideal capacitors (mos_tt, 25 °C, `.option reltol=1e-4 method=gear`). The benches observe Q,
the first output that carries IQ.

| bench | write phase | t_w, ns |
|---|---|---|
| setup, hold (D, SCD, SCE) | CLK rises at 0.20 ns and falls at 0.65 ns (50 ps edges); the constrained pin stands at its old level | 1.10 |
| recovery, removal (RESET_B, SET_B), after the write pulse | the pin is low from t = 0, so Q holds the forced value; the same CLK pair runs | 1.10 |
| recovery, removal, from the operating point | the pin is low from t = 0 and CLK stays low until the edge under test | 0.20 |
| CLK high pulse (rise_constraint) | the CLK pair at 0.20 and 0.65 ns stores !f, the moved pin at its other level; the moved pin goes to the side state at 1.10 ns | 1.55 |
| CLK low pulse (fall_constraint) | CLK rises at 0.20 ns and stays high, storing !f; the moved pin goes to the side state at 1.10 ns | 1.55 |
| RESET_B, SET_B low pulse | the other pin is low from t = 0 and released at 0.20 ns, so Q holds the opposite value | 0.65 |

For a CLK pulse the moved pin is the first input of f, in the skeleton's pin order, on which f
depends in the side state: D where SCE = 0, SCD where SCE = 1.

Every recovery and removal point is searched from both histories, and the larger separation is
written (architecture §6.4, review finding K1). The kit's flip-flop has internal nodes between
series transistors that no rail drives while SET_B or RESET_B is asserted. The write pulse leaves
two of them at about 0.82 V, where a start from the operating point leaves them at 1.16 to 1.20 V,
and the edge under test then sees a different cell. `FlipFlopSpice.SetBRemovalFromTheOperatingPointIsDisturbedWhereTheWritePulseKeepsQ`
runs the review's point, SET_B removal_rising at typ with CLK at 18.6 ps, SET_B at 1263 ps, D = 0,
SCD = 1, SCE = 0 and RESET_B = 1, as one trial at −124.9 ps from each history: from the operating
point Q falls to 0.0000 V (disturbed), after the write pulse it stays at 1.1998 V (clean).

The separation σ is that of (C2), with t_c now the 50 % crossing of CLK's rising edge: the
constrained edge at t_c − σ (setup, recovery) or t_c + σ (hold, removal); a pulse leads at t_c and
trails at t_c + σ, its trailing ramp a second source in series (section 4). With T_x and T_r the
0–100 % times of the constrained and the related ramp (C1), each trial at σ has its own window
(section 3.1):

    setup, recovery:  t_c = t_w + max(T_r/2, σ + T_x/2),   t_last = t_c + max(T_r/2, T_x/2 − σ)
    hold, removal:    t_c = t_w + max(T_r/2, T_x/2 − σ),   t_last = t_c + max(T_r/2, σ + T_x/2)
    pulse:            t_c = t_w + T_x/2,                   t_last = t_c + σ + T_x/2               (C18)

    t_stop = t_last + 0.5 ns + R_s C_L                                                          (C19)

so that the first edge of every trial starts at t_w and the last ends by t_last. C_L is the
template's first load, 1 fF, so t_stop − t_last = 0.515 ns. Test
`FlipFlopDeck.EveryEdgeFallsAfterTheWritePhaseAndInsideTheWindow` checks (C18) and (C19) for all
15 constraints, both histories of a recovery or removal, all 16 slew pairs, and trials at the
rule's two ends, its middle and the reference.

The search is that of section 3.3: one ngspice session a job (one constraint, table, side state,
history and row of index_1; a pulse's job holds all its rows), its points seeded one from the
next, each trial printed and re-judged by `chr::decide_search`.

### 11.4 Criteria

With V_DD = 1.20 V, ε = 0.10 and p = 1.10 (`ConstraintSettings`), Q_old and Q_new the rails Q
moves from and to, that is S of (C16) with the constrained pin at its old and at its new level:

| kind | criterion | clean when |
|---|---|---|
| setup, recovery | capture | \|Q(t_stop) − Q_new\| ≤ ε V_DD and d_K(σ) ≤ p · d_K,ref (C20) |
| hold, removal | keep | max over t_w ≤ t ≤ t_stop of \|Q(t) − Q_old\| ≤ ε V_DD (C21) |
| min_pulse_width (CLK, RESET_B, SET_B) | pulse | \|Q(t_stop) − Q_new\| ≤ ε V_DD, as (C5) |

d_K(σ) is the delay from CLK's 50 % to Q's 50 %, both taken after t_w: the clock's delay, as
architecture §6.4 asks for a flip-flop, where the latches take the constrained pin's (section 3.2).
The deck sets d_K = 1 s where Q never crosses 50 %. For a CLK pulse Q_new is f; for a RESET_B
pulse 0 and for a SET_B pulse 1, Q_old being the other rail. A bench whose side state gives
Q_old = Q_new is refused ("the side state does not let D change Q").

The reference d_K,ref is CLK→Q at large separation. Its separation is

    σ_ref = max(σ_hi, T_x/2 + T_r/2 + 0.3 ns)                                             (C22)

at which the constrained edge ends 300 ps before the clock edge starts, rounded up to the grid
(C6). Where an unseeded search's first clean end σ_hi is σ_ref, that trial is the reference, as
for the latches, and the deck prints rn = 0. Otherwise the reference is a run of its own at σ_ref,
before the search; the deck prints rn = 1, and the run counts as one more transient of the point
(the search's 2 + 12 and the reference, at most 15). A reference in which Q does not end within
ε V_DD of Q_new, or never crosses 50 %, ends the point with no search, and `chr::decide_search`
fails it ("the reference at … ps: the output did not reach its new value"). By (C22) and the
bracket rule (C23), the first clean end is the reference only at (0.0186, 0.0186) ns
(σ_hi = 514 ps) and there only unseeded; at the other 15 slew pairs of a capture table the
reference is a run of its own, 746.0 to 4479.0 ps.

Tests: `FlipFlopCriterion.CaptureOnTheClockDelayJustInsideAndJustPastTenPercent` (329.99 and 330.01 ps
against 1.1 × 300 ps; with a reference apart, a clean end of 320 ps judged against 300 ps and the
reference counted as a fourth transient; a deck verdict that disagrees fails; a reference that never
captured, or ended at 1.0799 V, fails the point; end levels 1.0801 and 1.0799 V),
`FlipFlopCriterion.HoldKeepsQWithinTenPercentOfItsOldRail` (0.1199 and 0.1201 V from 0 V, 1.0801
and 1.0799 V from 1.2 V), `FlipFlopDeck.CaptureTimesTheClockAndEveryCriterionLooksOnlyAfterTheWritePhase`
(the meas trigger on CLK and target on Q with td = t_w, the 1.1 × $dref test, the reference at the
first clean end at the fastest slews and apart at 4479.000 ps at the slowest, a hold's extreme
taken from t_w and never from t = 0, the clock and the criterion's start of a removal from each
history, a side state that does not move Q refused).

### 11.5 Brackets and step bound

The bracket of a flip-flop setup, hold, recovery or removal point (`chr::ff_constraint_bracket`)
is 2^12 × 0.25 ps = 1.024 ns wide, so that 12 steps reach 0.25 ps, and follows the two ramps:

    c = sign · (0.10 T_x − 0.05 T_r), rounded to 1 ps;   [σ_lo, σ_hi] = [c − 512 ps, c + 512 ps]     (C23)

with sign = +1 for setup and recovery and −1 for hold and removal. Pulse widths keep (C8). The
centres c on the grid, in ps, for setup and recovery (hold and removal: −c):

| constrained slew \ related slew, ns | 0.0186 | 0.51636 | 1.263 | 2.5074 |
|---|---|---|---|---|
| 0.0186 | 2 | −40 | −102 | −206 |
| 0.51636 | 85 | 43 | −19 | −123 |
| 1.263 | 209 | 167 | 105 | 2 |
| 2.5074 | 416 | 375 | 313 | 209 |

The rule rests on a probe at the grid's corners. The probe itself is not committed; its extremes
stand only in test `FlipFlopBracket.TwelveStepsReachAQuarterPicosecondAndTheProbeValuesLieInside`,
which requires each to lie at least 100 ps inside its bracket (the bracket ends below are (C23)):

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

The latches' fixed bracket (C7), −512 … +512 ps, would not hold the setup of 649.00 ps; the test
checks that too. The comments of `chr::ff_constraint_bracket` and of that test point to this
section for the probe.

The probe did not hold every side state. In the typ run SET_B recovery_rising at (2.5074, 0.0186)
ns, side state D = 0, SCD = 0, SCE = 0, RESET_B = 1, could not prove its clean end of 928 ps:
SET_B stood at about 0.87 V when CLK rose, and CLK→Q was 1.151 times the reference (review
finding K2, section 11.9). The clean end of a setup or recovery may therefore widen to (C29),
T_x/2 + 300 ps, 2389.5 ps at that point, and the reference (C22) lies beyond it. Test
`FlipFlopBracket.TheRecoveryCleanEndPassesTheSlowRampAndTheReferenceLead` (every setup and
recovery of the cell at that point: the rule's bracket −96 … 928 ps, the clean end up to
2389.5 ps, the reference at 2405 ps; at the fastest slews nothing moves; a removal keeps its
bracket).

The step bound is that of the flip-flop's classes in section 3.6, shrunk by 3 % at a time until
none of T_x, T_r, the write phase's 50 ps edge and its 400 ps gap lies within 1 % of a whole
number of steps (`chr::tmax_off_grid`). A reference run apart takes the same bound. The delay
benches of section 11.2 take the bound of the other delay benches, `step_bound(t_t, C_L)`.

### 11.6 Side states of the constraints (§6.3)

A constraint is measured only where its pin changes the stored value. For a data pin P that is the
Boolean difference of f,

    ∂f/∂P (s) = f(s, P = 0) ⊕ f(s, P = 1),                                                (C24)

which from (C15) is !SCE for D, SCE for SCD and D ⊕ SCD for SCE. `chr::plan_ff_constraints` takes:

* setup and hold of an input of f, to CLK rising: clear and preset off, the `when` holds, and
  (C24) is true;
* recovery and removal of RESET_B or SET_B, to CLK rising, on the release (rising) edge: the other
  pin off, and S of (C16) with the pin asserted differs from S with it released, so that the clock
  edge stores the value the pin did not force;
* min_pulse_width of CLK: a high and a low pulse, clear and preset off, every state of D, SCD and
  SCE in which f depends on some input (all eight);
* min_pulse_width of RESET_B or SET_B: the low (asserting) pulse only, the other pin off, every
  state of CLK, D, SCD and SCE.

Anything else (a constraint off the active edge, to a pin other than CLK, on a pin f does not name,
or with no state left) is an error naming the skeleton's line. Where several states qualify, the
table takes the largest value at each point, as in section 3.5. The counts below follow from these
rules; a point is one search, 16 to a CONSTRAINT_4x4 table and 4 to an mpw_CONSTRAINT_4x4 table,
for each side state.

| timing group (pin, timing_type, when) | tables | side states | states | points |
|---|---|---|---|---|
| D setup_rising, "!SCE&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, SCE = 0; SCD = 0, 1 | 2 | 64 |
| D hold_rising, "!SCE&RESET_B&SET_B" | rise, fall | as D setup | 2 | 64 |
| SCD setup_rising, "SCE&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, SCE = 1; D = 0, 1 | 2 | 64 |
| SCD hold_rising, "SCE&RESET_B&SET_B" | rise, fall | as SCD setup | 2 | 64 |
| SCE setup_rising, "D&!SCD&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, D = 1, SCD = 0 | 1 | 32 |
| SCE setup_rising, "!D&SCD&RESET_B&SET_B" | rise, fall | RESET_B = SET_B = 1, D = 0, SCD = 1 | 1 | 32 |
| SCE hold_rising, "D&!SCD&RESET_B&SET_B" | rise, fall | as its setup | 1 | 32 |
| SCE hold_rising, "!D&SCD&RESET_B&SET_B" | rise, fall | as its setup | 1 | 32 |
| RESET_B recovery_rising | rise | SET_B = 1, f = 1: SCE = 0, D = 1, SCD = 0, 1; SCE = 1, SCD = 1, D = 0, 1 | 4 | 64 |
| RESET_B removal_rising | rise | as RESET_B recovery | 4 | 64 |
| SET_B recovery_rising | rise | RESET_B = 1, f = 0: SCE = 0, D = 0, SCD = 0, 1; SCE = 1, SCD = 0, D = 0, 1 | 4 | 64 |
| SET_B removal_rising | rise | as SET_B recovery | 4 | 64 |
| CLK min_pulse_width | rise (high), fall (low) | RESET_B = SET_B = 1; every (D, SCD, SCE) | 8 | 64 |
| RESET_B min_pulse_width | fall (low) | SET_B = 1; every (CLK, D, SCD, SCE) | 16 | 64 |
| SET_B min_pulse_width | fall (low) | RESET_B = 1; every (CLK, D, SCD, SCE) | 16 | 64 |
| 15 groups | | | | 832 |

The two SCE groups of each timing_type are separate tables, kept apart by their `when` (the store's
key holds it). A full run of the cell thus plans 832 constraint points, each at most 14 transients
(15 with a reference apart); architecture §9 budgets 576 constraint points for all six cells
(section 7). Test `FlipFlopPlan.AWhenArcIsMeasuredOnlyInItsState` asserts the D setup, SCD hold,
SCE, RESET_B recovery, SET_B removal, CLK pulse and RESET_B pulse rows (with their edges, and that
each RESET_B recovery state stores 1 and each SET_B removal state 0) and the 15 groups; the other rows
follow from the same rules and are not counted by a test.
`FlipFlopPlan.ConstraintsOffTheActiveEdgeOrOnTheWrongPinFail` holds the errors on a made-up
skeleton.

### 11.7 The sensitisation test and the planted fault scan_when_inverted

Architecture §6.3 asks for a skeleton test of every constraint's `when`. `chr::check_sensitisation`
takes the skeleton's stored next value f and groups the constraint timing groups by (pin P,
related_pin, timing_type): every setup_* and hold_*, and any other that carries a `when`. For an
ff or latch group f is the whole function of the group,

    f = clear ? 0 : preset ? 1 : next,                                                   (C25)

where next is the ff's next_state, or the latch's data_in while its enable is asserted (a closed
latch gives no value), and where clear and preset are both asserted f is clear_preset_var1 (L or
H; anything else gives no value). A statetable gives its own next value. f is taken at some level
of the related pin where it names it. For recovery and removal P is the asynchronous pin itself,
which clear or preset must name. Over the states s of the inputs that f or the whens name, P and
the related pin aside, the test requires

    each when W holds in some s, and (C24) is true in every s where W holds                (C26)
    every s where (C24) is true is held by one of the group's whens (a group without a when
    holds every s)                                                                       (C27)

((C24), (C26) and (C27) are (S1) to (S3) of src/char/sensitisation.h.) A check that cannot run (no
data function, a `when` or statetable that does not parse, a `when` that names the constrained pin,
the related pin or a pin the cell does not have, a recovery or removal on a pin that no clear or
preset names) is a failure, never a pass.

With clear and preset in f, a data pin of sdfbbp_1 changes the stored value only with RESET_B and
SET_B high, so a `when` must say so: "!SCE" on D admits RESET_B = 0, where D cannot change IQ, and
fails; the kit's form "!SCE&RESET_B&SET_B" passes. The skeleton's D, SCD and SCE groups carry
"!SCE&RESET_B&SET_B", "SCE&RESET_B&SET_B", "D&!SCD&RESET_B&SET_B" and "!D&SCD&RESET_B&SET_B", and
dllrq_1's D setup and hold carry "RESET_B" (without a when, the group held RESET_B = 0 as well).
The characteriser measured these groups in exactly those states before (section 11.6, section
3.5), so `make relib` carried every table across unchanged and only the `when` strings of the two
committed libraries changed. Recovery and removal carry no `when` in the committed skeletons and
are then not checked; one with a `when` is judged on the asynchronous pin (for RESET_B of sdfbbp_1,
"SET_B&((D&!SCE)|(SCD&SCE))" passes and "SET_B&!SCE" fails). The pulse widths are not checked. On
the committed skeletons the eight groups of sdfbbp_1's D, SCD and SCE and dllrq_1's two D groups
pass (`Sensitisation.EveryCommittedSkeletonPasses`, which also runs the command on every committed
skeleton and reads "0 failure(s): pass").

`arcdelay skeleton-check [--dir DIR] [--cells CELL,…] [-v]` checks every *.lib of DIR (default
cells/) in name order, or the cells named, and prints

    FAIL CELL pin P, timing group (related_pin R, timing_type T, when "W"): REASON      (each failure)
    pass CELL pin P, timing group (related_pin R, timing_type T, when "W"): REASON      (with -v)
    sensitisation: CELL: N timing group(s) pass, M failure(s)                           (each cell)
    sensitisation: K skeleton(s), N timing group(s) pass, M failure(s): pass            (or FAIL)

It exits 1 on any failure; a skeleton that cannot be read and an empty folder are failures.
`make sensitisation` builds arcdelay in build/relib (remade when configured for another source
tree, as for `make relib`) and runs `arcdelay skeleton-check --dir cells`. It reads skeletons only
and runs no simulation.

tests/faults/scan_when_inverted.patch, whose first lines say it is a deliberate test bug, inverts
the scan select in the `when` of D's and SCD's groups: D's setup and hold say "SCE&RESET_B&SET_B",
SCD's "!SCE&RESET_B&SET_B", states in which f does not depend on the pin. signoff's [[fault]]
scan_when_inverted applies it to a copy, runs `make sensitisation` and requires the output to
contain

    FAIL sg13g2_sdfbbp_1 pin D, timing group (related_pin CLK, timing_type setup_rising, when "SCE&RESET_B&SET_B")

On a copy with the patch applied the command exits 1 with that line first. Test
`Sensitisation.InvertedScanSelectFailsNamingTheGroup` makes the same swap in a temporary folder
(without the patch's comment) and finds that the command exits 1 and prints

    FAIL sg13g2_sdfbbp_1 pin D, timing group (related_pin CLK, timing_type setup_rising, when
    "SCE&RESET_B&SET_B"): the Boolean difference of clear "!RESET_B" ? 0 : preset "!SET_B" ? 1 :
    next_state "(D&!SCE)|(SCD&SCE)" with respect to D is false at RESET_B=1,SCD=0,SCE=1,SET_B=1,
    a state the when holds

(one line of output), and a FAIL line for SCD's hold_rising group with when "!SCE&RESET_B&SET_B".
The four SCE groups still pass; the four swapped groups give 8 failures, since each breaks both
(C26) and (C27). No record of a signoff run of this fault is committed, and signoff/pending still
holds the row project:fault:scan-when-inverted. Architecture §8.6 names a second catch, signoff
arcs on the rewritten Liberty; the committed [[fault]] runs only `make sensitisation`. The
characteriser would refuse the patched skeleton as well: under "SCE&RESET_B&SET_B" no state lets
D change the stored value, and `chr::plan_ff_constraints` stops with "no side state lets D change
the stored value" (the rule held on a made-up skeleton by
`FlipFlopPlan.ConstraintsOffTheActiveEdgeOrOnTheWrongPinFail`).

### 11.8 Tests

| test | what it holds |
|---|---|
| `FlipFlopGroup.SdfbbpClearPresetVarsAreRead` | sdfbbp_1's ff group: CLK rising, RESET_B and SET_B active low, var1 H, var2 L; (C16) with both asserted, each alone, and next_state with SCE 0 and 1 |
| `FlipFlopGroup.ClearPresetVarParsingAndGarbledGroupsFail` | vars read as written (L, H the other way round); X gives IQ no one value; each refusal of `chr::ff_of` |
| `FlipFlopPlan.GarbledArcsOfAFlipFlopFail` | clock arc off the active edge or not non_unate; a combinational arc; clear arc with the wrong timing_type or timing_sense; a clear arc from a data pin |
| `FlipFlopPlan.SdfbbpArcsTakeEveryLegalSideState` | the six arcs, their kinds and which way each output moves; 6 clock side states, two for each moved pin; 16 for each clear and preset arc with the other pin off |
| `FlipFlopPlan.AWhenArcIsMeasuredOnlyInItsState` | a delay arc with a `when` takes only its states; the constraint side states of section 11.6; 15 constraint groups |
| `FlipFlopPlan.ConstraintsOffTheActiveEdgeOrOnTheWrongPinFail` | setup off the active edge, to a pin other than the clock, recovery on a data pin, a `when` that leaves no state, a `when` naming a pin that is no side input |
| `FlipFlopCriterion.CaptureOnTheClockDelayJustInsideAndJustPastTenPercent` | (C20) and (C22): limits just inside and just past, the reference apart and its failures |
| `FlipFlopCriterion.HoldKeepsQWithinTenPercentOfItsOldRail` | (C21) from either rail, just inside and just past |
| `FlipFlopBracket.TwelveStepsReachAQuarterPicosecondAndTheProbeValuesLieInside` | (C23): 0.25 ps after 12 steps at every slew pair and kind; the probe values at least 100 ps inside |
| `FlipFlopBracket.TheRecoveryCleanEndPassesTheSlowRampAndTheReferenceLead` | (C29) and (C22) at the point of review finding K2; nothing moves at the fastest slews; a removal keeps (C23) |
| `FlipFlopDeck.CaptureTimesTheClockAndEveryCriterionLooksOnlyAfterTheWritePhase` | the deck's capture measure CLK→Q after t_w, the reference at the first clean end or apart, the keep extreme from t_w, a removal's clock and criterion from each history, a side state that does not move Q refused |
| `FlipFlopDeck.EveryEdgeFallsAfterTheWritePhaseAndInsideTheWindow` | (C18), (C19) for every constraint, history and slew pair, at the rule's ends, its middle and the reference |
| `FlipFlopStore.SlowestSideStateIsTakenInBothOrders` | the largest delay and transition over side states at each point, points given in either order |
| `FlipFlopStore.ClearAndPresetArcsWriteOneEdge` | a clear or preset arc writes one delay and one transition table |
| `FlipFlopSpice.BothAsyncAssertedIsWhatTheSkeletonSays` | against ngspice: Q and Q_N with RESET_B and SET_B both low, and after one release, as var1 and var2 say (section 11.1) |
| `FlipFlopSpice.OneDSetupPointLiesInItsProvedBracket` | against ngspice: D setup_rising "!SCE&RESET_B&SET_B" rise_constraint, SCD = 0, at (0.0186, 0.0186) ns: the bracket −510 … +514 ps proved, the value inside it, at most 12 steps and 14 transients, resolved to 0.25 ps, a positive CLK→Q reference; its printed figures are not committed |
| `FlipFlopSpice.SetBRemovalFromTheOperatingPointIsDisturbedWhereTheWritePulseKeepsQ` | against ngspice, review finding K1: SET_B removal_rising at CLK 18.6 ps, SET_B 1263 ps, D = 0, SCD = 1, SCE = 0, RESET_B = 1, one trial at −124.9 ps from each history: disturbed from the operating point, clean after the write pulse |
| `Sensitisation.EveryCommittedSkeletonPasses` | (C26), (C27) on every skeleton in cells/; 8 passing groups of sdfbbp_1 |
| `Sensitisation.InvertedScanSelectFailsNamingTheGroup` | the swap of scan_when_inverted: exit 1, the D and SCD lines, 4 passed and 8 failures |
| `Sensitisation.GarbledOrForeignWhenFails` | a `when` that does not parse, names a pin the cell lacks, the constrained pin or the clock, or holds nowhere |
| `Sensitisation.AStateNoWhenHoldsFails` | one SCE setup group removed: the state D = 0, SCD = 1 held by no `when`; D's setup without a `when` |
| `Sensitisation.AWhenThatAdmitsAnAssertedClearOrPresetFails` | D's when "!SCE", "!SCE&SET_B" and "!SCE&RESET_B" fail, naming the state with RESET_B or SET_B low; "!SCE&RESET_B&SET_B" passes; dllrq_1's D without a when fails at RESET_B = 0, with "RESET_B" passes |
| `Sensitisation.RecoveryAndRemovalWhensAreJudgedOnTheAsynchronousPin` | a `when` on RESET_B's recovery of sdfbbp_1 that passes and one that fails; the same passing `when` fails once clear_preset_var1 is L; dllrq_1's RESET_B removal when "D" passes and "!D" fails; a recovery on D cannot be checked and fails |
| `Sensitisation.WhensThatAgreeWhereReleasedShareATable` | `chr::same_when_released` in both ways, a garbled `when` and a delay arc refused; `liberty::fit_to_skeleton` gives each of the SCE pair its old table, and guesses nothing where two library groups agree |
| `Sensitisation.StatetableAndLatchDataFunctions` | the statetable of a precontrolled gate latch and a latch's data_in as f |
| `Sensitisation.NoDataFunctionUnreadableSkeletonOrEmptyFolderFails` | no data function, an unreadable skeleton, an empty folder: each a failure |

### 11.9 The typ and die runs

Typ: `arcdelay characterise --corner typ --cells sg13g2_sdfbbp_1 --workers 6` at commit 7579be9
(liberty/typ/arcdelay_typ.sdfbbp.run.json; 8 cores, 6 workers):

| kind | points | transients | bisection steps | ngspice CPU, s | CPU a transient, s |
|---|---|---|---|---|---|
| delay | 3724 | 3724 | — | 5284.7 | 1.42 |
| capacitance | 192 | 192 | — | 228.4 | 1.19 |
| setup | 192 | 2868 | | 13562.2 | 4.73 |
| hold | 192 | 2688 | | 12885.1 | 4.79 |
| recovery | 128 | 1864 | | 9382.6 | 5.03 |
| removal | 128 | 1792 | | 9084.7 | 5.07 |
| min_pulse_width | 192 | 2688 | | 12796.1 | 4.76 |
| constraint, all | 832 | 11900 | 9936 | 57710.8 | 4.85 |
| whole run | | 15816 | | 63223.9 (wall 11398.4 s) | |

The constraints alone took 962 CPU-min, against the 45 CPU-min that architecture §9 gives the
tables of all six cells at a corner (signoff/pending, `project:budget:constraints`).

One part was not built at typ: SET_B recovery_rising, rise_constraint at (index_1[3], index_2[0])
(SET_B ramp 2.5074 ns, CLK ramp 0.0186 ns), side state s0. Its bracket was not proved: at the long
end, 928 ps, CLK→Q was 269.4 ps against a reference of 234.1 ps at large separation, 1.151 times it
(the criterion allows 1.1). The timing group is left out of both libraries and stands in
signoff/pending as `project:leftout:typ/sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising`. The bracket
rule (C23) is too narrow at this corner of the grid for this side state; its clean end may now
widen to (C29) (section 11.5). A check of that row in side state s0, from both histories, at
commit 013202c (`arcdelay characterise --corner typ --cells sg13g2_sdfbbp_1 --arc
sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising --row 3 --side D=0,RESET_B=1,SCD=0,SCE=0 --no-caps
--workers 4`): at the old clean end, 928 ps, CLK→Q was 269.38 ps against a reference of
234.10 ps at 2405 ps, 1.151 times it as in the typ run; the bracket widened to 960, 1024 and
1152 ps, clean there, and the value is 1104.50 ps from both histories, in 14 transients and the
reference. The row's other points came to 768.50, 555.00 and 355.50 ps from the operating point
and 768.50, 556.00 and 378.25 ps after the write pulse, each resolved to 0.25 ps: at (3, 3) the
write pulse gives the larger value.

The typ run's clock arcs were made before the repair of the delay bench's write phase (finding CH2 of
"The design review table"): at typ the operating point held IQ at 0, and every first measured
edge started within 27.3 mV of its rail (the start check allows 120 mV). Signoff's arcs check
compares sampled entries of these arcs with ngspice (section 11.10).

Die: two runs (doc/die-corner.md §3.2). The first, at commit 7579be9, took the six delay arcs,
the capacitances and the four SCE groups; CLK→Q and CLK→Q_N failed at the largest loads (finding
CH2). The second, at commit da92cbf, re-ran those two arcs with the repaired bench and kept the rest
of the first run's store (`--keep`). The other eleven constraint groups were not run at the die
corner and stand in signoff/pending under `project:leftout:die/`.

### 11.10 signoff on the two libraries

`signoff run signoff/arcdelay.toml` at commit 7070448 (both libraries with six cells, the twins of
`make twins`, the reproduction sample of an earlier `make reproduce`): SIGNOFF PASS. liberty 44 of
44 items (6 of sdfbbp_1: pins, tables, senses at typ and die), logic 14 of 14 (4 of sdfbbp_1: Q and
Q_N at typ and die), arcs 300 of 300 (60 of sdfbbp_1 at typ, 46 at die: delays, slews,
capacitances, and the constraints in the libraries), faults 3 of 3 (602 s), reference 1 of 1
(kit_median_error_typ_plain_pct 1.580, kit_median_error_typ_constraints_pct 12.019;
reports/kit-agreement.md). The liberty check notes the groups that the libraries leave out
(signoff/pending).

An earlier run of the same libraries, before SET_B removal_rising was left out, failed one item:
`sg13g2_sdfbbp_1/typ/removal/CLK-SET_B/rise`: the table gave −133.2 ps at slews CLK 18.6 ps and
SET_B 1263 ps, and in ngspice the cell still failed at −124.9 ps, from CLK=0 D=0 SCD=1 SCE=0
RESET_B=1 SET_B=0 (Q moved by its whole swing). The project's bench had found Q within 10 % of
1.2 V at −133.25 ps in all four side states. The two benches part in their histories: signoff
starts from the operating point with SET_B low, the project's bench started after its write pulse,
which leaves two internal nodes at other voltages (review finding K1, section 11.3). Every recovery
and removal is now searched from both histories and the larger value written; the group stays
left out of the typ library (`arcdelay liberty --leave-out`, Makefile LEAVE_OUT_TYP), with this
error in signoff/pending, until the typ tables are made again.
