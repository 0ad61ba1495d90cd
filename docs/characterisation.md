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
| 2 | §9: 45 CPU-min for the tables of one corner, six cells | 77.7 CPU-min for the two latches' constraints alone, and 108.3 CPU-min for the two clock gates' | sections 7 and 10.7 |
| 3 | §6.5: dllrq_1 RESET_B→Q clear | the clear arc only (Q falls) | the kit also lists RESET_B rising → Q rising (the release of an open latch with D = 1) as a preset arc; the skeleton leaves it out, and signoff's liberty check notes "arcs that the library leaves out: sg13g2_dllrq_1 (RESET_B rise to Q rise)" |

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

The search is that of section 3.3 unchanged: one session a job, the bracket (C7) proved at both
ends, then at most 12 steps to 0.25 ps. SPICE test `IcgSpice.OneGateSetupPointOfLgcpLiesInItsProvedBracket`:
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
70.483 ps, 14.2 s of ngspice CPU (the typ table holds 0.095 ns there).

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
one group of that pin, related_pin and timing_type, if each side holds exactly one); its leading
comment stands. `make relib` rewrites liberty/typ/arcdelay_typ.lib, and liberty/die/arcdelay_die.lib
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
