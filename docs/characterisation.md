# The characteriser as built

This document describes the arc, capacitance and constraint benches as the code builds them
(src/char/, decks/cell_tran.sp, decks/cell_constraint.sp, decks/cap_compare.sp, cells/), where
they follow the architecture (§6) and where they depart from it, with the figures that made each
choice. Issue 9 added the constraint benches, the clear arc, edge arcs with side inputs,
sg13g2_dllrq_1 and the second capacitance run; sections 3 to 6 are new with it.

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

| bench | deck | points a job | what a point measures |
|---|---|---|---|
| combinational | cell_tran.sp | the 7 loads of one slew row and side state | rise and fall delay and slew |
| edge (latch enable) | cell_tran.sp | as above | the opening edge with data 1, then with data 0 |
| clear | cell_tran.sp | as above | the clear's active edge after a stored 1 |
| capacitance | cell_tran.sp | 1 (slew 18.6 ps, load 1 fF) | charge over swing, rising and falling |
| constraint | cell_constraint.sp | the 4 related slews of one constrained slew (a pulse: its 4 slews) | one bisection (section 3) |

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

### 3.2 Criteria

With V_DD = 1.20 V, ε = 0.10 and p = 1.10 (`ConstraintSettings`), Q_new and Q_old the rails Q
moves to and from:

| kind | criterion | clean when |
|---|---|---|
| setup, recovery | capture | \|Q(t_stop) − Q_new\| ≤ ε V_DD and d(σ) ≤ p · d_ref (C3) |
| hold, removal | keep | max over the window of \|Q(t) − Q_old\| ≤ ε V_DD (C4) |
| min_pulse_width | pulse | \|Q(t_stop) − Q_new\| ≤ ε V_DD (C5) |

d(σ) is the delay from the constrained pin's 50 % to Q's 50 %; the deck sets d = 1 s when Q never
crosses 50 % (so that a meas cannot fail). d_ref is d at the bracket's clean end, the first trial
of each search: the reference run is one of the two bracket runs, not a third. For recovery the
constrained pin is RESET_B and D is held at 1, so d is the delay from the release to Q: the latch,
still open, takes D. Removal keeps Q within 10 % of its cleared rail. The setup and recovery
references at the clean end were 79.3 to 461.3 ps (the typ run's stores).

Tests, each just inside and just past its limit: `ConstraintCriterion.CaptureDelayJustInsideAndJustPastTenPercent`
(219.99 and 220.01 ps against 1.1 × 200 ps), `ConstraintCriterion.CaptureEndLevelWithinTenPercentOfTheNewRail`,
`ConstraintCriterion.KeepStaysWithinTenPercentOfTheOldRail`, `ConstraintCriterion.PulseDoesItsWork`
(0.1199 and 0.1201 V from a rail).

### 3.3 The search, inside the .control loop

Each point runs, in one session: the clean end, the disturbed end, then at most 12 bisection
steps. The separation is an integer grid,

    σ_k = σ_lo + k (σ_hi − σ_lo) / 2^12,      k = 0 … 4096                                  (C6)

and the deck bisects on k (`let mid = floor(($khi + $klo) / 2)`). A bracket that is not clean at
k = 4096 and disturbed at k = 0 is not bisected: the point fails with no value.

The bisection is in the loop, not in rounds, for three reasons: one session and one model load a
point (rounds would reload the models, or hold a session open across rounds); the count is
fixed by the deck (2 + 12 transients), not by a driver; and the search needs no exchange between
ngspice and the programme. The integer grid is needed because ngspice prints and substitutes
variables with six significant digits (`$&x` of 1.23456789e-10 gives 1.23457E-10, a probe deck):
a separation carried as text would lose 0.01 ps at a few ns, while k is exact, and the netlist
forms σ = s0 + k·ds itself from parameters the programme writes in full.

The deck prints every trial (k, its verdict, the metric, Q's end level). `chr::decide_search`
re-judges each trial by (C3)–(C5) and fails the point when a verdict disagrees, when the ends are
not the first two trials, when a passing k lies below a failing one, or when there are more than 12
steps; the value is the least passing σ, the clean end of the final bracket. Tests:
`ConstraintSearch.TwelveStepsReachAQuarterPicosecondInsideTheProvedBracket`,
`ConstraintSearch.ABracketThatCannotBeProvedFailsThePoint`,
`ConstraintSearch.ADeckVerdictThatDisagreesWithTheCriterionFails`,
`ConstraintSearch.NotMonotonicOrTooManyStepsFails`, `ConstraintSearch.CaptureTakesItsReferenceFromTheCleanEnd`,
`ConstraintDeckOutput.GarbledOrMissingResultsFailThePoint`; against ngspice,
`ConstraintSpice.OneSetupPointOfDlhqLiesInItsProvedBracket` (section 7).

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

### 3.5 Side states of a constraint (§6.3)

A constraint is measured where its pin changes the stored value: with S the value the latch holds
after closing (0 where clear is on, else data_in), the side states (the inputs other than the
constrained and the related pin) where S(pin = 0) ≠ S(pin = 1) (`chr::stored_value`). Where
several qualify, the table takes the largest value at each point.

| constraint | side states |
|---|---|
| dllrq_1 D setup, hold | RESET_B = 1 |
| dllrq_1 RESET_B recovery, removal | D = 1 |
| enable pulse (GATE, GATE_N) | clear off; D = 0 and D = 1 (Q moves to D from the other value, written first) |
| clear pulse (RESET_B) | the latch closed (GATE_N = 1), D = 0 and D = 1; a stored 1 is written first |

Tests: `ConstraintPlanTest.DllrqSideStatesAreWhereThePinChangesTheStoredValue`,
`ConstraintStore.LargestSideStateIsWrittenInBothOrders` (unequal values, each side larger at
one point, the points given in both orders, negative values too).

### 3.6 Step bound

The step bound is that of the delay benches, a twentieth of the faster of the two ramps and of a
15 ps output edge at 1 fF (0.75 ps), shrunk by 3 % at a time until no ramp is within 1 % of a whole
number of steps (`chr::tmax_off_grid`). In the probe, dlhq_1's setup at (2.5074, 0.0186) ns stopped
at k = 1736 with "Timestep too small; time = 8.98837e-09, timestep = 9.375e-25": the 4.179 ns
ramp was exactly 5572 steps of 0.75 ps, and the end of the ramp was that trial's failure time. A
deck holding that one trial failed the same way with trap integration, abstol 1e-11, vntol 1e-5,
maxord 2 and rshunt 1e12, and ran with a 0.70 ps bound. With the rule, the same point gave
376.75 ps at bounds of 0.7275, 0.3638 and 0.1819 ps (a second throw-away probe at commit
dc953c5cc6c4; references 451.302, 451.297 and 451.295 ps). Test: `ConstraintStepBound.RampsStayOffTheStepGrid`.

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

## 5. Capacitance, a second way (issue 9 §4)

The characteriser's input capacitance is the charge an ideal ramp (18.6 ps slew) delivers over
the swing, divided by the swing, in each side state and edge; Liberty takes the largest. signoff
compares it only within a factor of 1.35. decks/cap_compare.sp measures dllrq_1's D (GATE_N = 0,
RESET_B = 1) three ways in one session: the charge over swing; a constant 2 µA into the pin, whose
time to the far rail is matched against the same current into ideal capacitors swept from 1 to
5 fF; and an ideal 5 ps ramp through 20 kΩ, matched the same way at 50 %.

| figure (test `CapCompare.DllrqDChargeOverSwingAgreesWithAFixedDriver`) | rise | fall |
|---|---|---|
| charge over swing, fF | 2.7951 | 2.7968 |
| 2 µA to the far rail: time, ps / equal capacitor, fF | 1682.76 / 2.7954 | 1682.37 / 2.7947 |
| ratio to charge over swing (bound 0.9 … 1.1) | 1.000 | 0.999 |
| 20 kΩ to 50 %: delay, ps / equal capacitor, fF | 27.846 / 2.0070 | 27.248 / 1.9636 |
| ratio to charge over swing (bound 0.5 … 1.0) | 0.718 | 0.702 |
| the test's cost | 9 transients, 38.4 s ngspice CPU | |

The current drive counts the whole swing, as charge over swing does, and agrees to 0.1 %; the
bound of 10 % catches a factor of 2 either way. The resistor's 50 % point sees only the lower half
of the swing, where the gate's capacitance is smaller, and gives 0.70 of it. The first version
of the current bench fixed the pin's DC level by 1e12 Ω and read 1.46 fF: the gate's leakage held
the pin near 0.6 V before the current started, so the current moved half the swing; with 1e9 Ω the
pin sat at 13 mV; the deck uses 1e8 Ω and fails a run whose pins start more than 10 mV from
their rails. signoff's arcs check at typ read 2.797 to 2.799 fF by charge over swing for this pin
against the table's 2.798 fF.

## 6. Store and run record

build/char/CORNER/CELL.json keeps, for each constraint, its key, kind, criterion, template and
indices, the tables it should have, its side states and settings, and every point: job, point id,
table, (i, j), side state, bracket, steps planned, the trials (separation, verdict, metric, Q's
end level), transients and bisection steps, and either the value with its final bracket and width
(and the reference delay of a capture) or the error. `cell_data_from_store` builds
rise_constraint / fall_constraint on CONSTRAINT_4x4 or mpw_CONSTRAINT_4x4; a table with a failed
or missing point is not built, it is named with the reason, and its constraint is left out whole
(`ConstraintStore.AFailedPointLeavesTheConstraintOutAndNamesIt`). A point whose final bracket is
wider than 0.25 ps is written with its width and listed as a note (none in the typ run).

`arcdelay characterise --record` writes, beside commit, command, cores and times, the cost by
kind (points, transients, bisection steps, CPU) and the transients, steps and CPU of every
constraint table, counted from the trials each deck printed.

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
CPU (the typ table holds 0.096 ns there).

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
| 1 | §6.4: the bracket of a later corner seeded from typ's value | not built | only typ is characterised |
| 2 | §9: 45 CPU-min for the tables of one corner, six cells | 77.7 CPU-min for the two latches' constraints alone | section 7 |
| 3 | §6.5: dllrq_1 RESET_B→Q clear | the clear arc only (Q falls) | the kit also lists RESET_B rising → Q rising (the release of an open latch with D = 1) as a preset arc; the skeleton leaves it out, and signoff's liberty check notes "arcs that the library leaves out: sg13g2_dllrq_1 (RESET_B rise to Q rise)" |
