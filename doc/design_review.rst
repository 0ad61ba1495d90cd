The design review table
=======================

Every finding of the design reviews of the architecture has a row below, with the test or run
that covers it. The first round read the plan three times, looking for failures in ordinary
operation (O), at limits and mode changes (L) and against the budgets (B). The second review
worked four cases through the plan (case 1 to case 4). The review of the first landed work found
R1 to R7, and the third review, of the calculator and timed-path design and of the landed
characterisation, found C1 to C5 and K1 to K8. The fourth review took the library's input edge,
the calculator's SDC, SDF and the cost levers (D1 to D5), read the code and tried Yosys on a
written library (E1 to E5), and went through the planned wide window and kit corners (W1 to W4).
We add the findings of our own runs, S1 to S6 from the sensors and CH1 to CH5 from the
characteriser. The failing cases are given in short here. The first round, R1 to R7, the third
and the fourth review are given in full in "Design review of the architecture, first round", and
the sensors' rows have more figures in "The sensors as built", section 3.

Severity is one word: critical where a wrong number can reach a user, major where a part cannot
be built or a gate or check cannot see a fault, and minor for cost, wording or a rare case.

A finding is held when a test, a gate or a CI step covers it. Where a part of it is not built
yet, the row says open and names its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 18 22 7 24 23

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - O1, L1
     - The retention search cannot bracket a latch's preferred value.
     - dlhq_1 at (0, 0): stored 1 never reads as flipped down to 5 mV, so the descent never ends
       and every grid point fails.
     - major
     - A floor V_floor = 10 mV. A value that survives there is the censored result
       V_DR < V_floor, not a failure (``sense::decide_trials``).
     - ``RetentionDecide.SurvivesExactlyAtFloorIsCensored``,
       ``RetentionDecide.FailsJustAboveFloorIsNotCensored``,
       ``RetentionDecide.NoFailureBelowTheLowestPassIsNoBracket``. At (0, 0) both latches'
       stored 0 does not fold, its one trial at V_floor passes, and a second trial at 0.30 V
       (``sense::trial_job``) must keep it: ``RetentionSpice.FoldAgreesWithTransientAtZeroPoint``
       (see R7). Held.
   * - L2
     - dlhq_1's governing stored value switches inside the square, so V_DR is V-shaped and one
       biquadratic is fitted across a kink.
     - dlhq_1 (probe): at (+20, −20) V_DR,0 = 24.9 mV and V_DR,1 = 87.3 mV. A biquadratic
       cannot follow the valley, and two roots can share one (V_DR, F).
     - critical
     - The grid stores V_DR,0, V_DR,1 and the governing value at every point. ``fit::fit_pair``
       fits each branch where it is bracketed and solves on the die's governing branch. The
       default sensor is the dfrbp_2 master.
     - reports/sensor-grid.csv (dlhq_1 is governed by stored 1 at (0, 0) and by stored 0 at
       (+20, +20) and (−20, +20)), ``Grid.CsvRoundTripAndComparisonJustPastEachLimit``,
       ``Fit.BranchMaxPicksTheLargerInBothOrders``,
       ``Newton.BranchWiseSolvesOnTheGoverningBranch``, reports/fit.md section 6. Held. The
       dlhq_1 pair still misses 54 of 56 held-out points (S6).
   * - O4
     - The two retention rows list the storage nodes in opposite polarity.
     - Reading net6 of the dfrbp_2 master as the stored value fails every point at 1.20 V.
     - major
     - Node pairs given as (node holding D, complement): (net4, net6) in
       ``sense::dfrbp2_master`` and (qint, qint_b) in ``sense::dlhq1``. Survival compares each
       node with its own pre-ramp value.
     - ``RetentionSpice.StorageNodePolarity``: writing 1 leaves 1.2000 V on the D node and
       0.0000 V on its complement, in both latches. Held.
   * - L3
     - Held-out points on the edge of the square land outside it and fail the solve.
     - (+20, +5): any fit error of positive sign puts the root at 20 mV + ε. 16 of the 56
       held-out points lie on the edge.
     - major
     - ``fit::solve`` accepts a root up to 2 mV outside as "at edge, outside by x mV" and fails
       further out.
     - ``Newton.RootUpToTwoMillivoltsOutsideIsAtEdge`` (1.9 mV),
       ``Newton.RootMoreThanTwoMillivoltsOutsideFails`` (2.1 mV). The held-out table of
       reports/fit.md shows which edge points landed outside. Held.
   * - L5
     - The miss rule and the accuracy gates contradict each other.
     - A held-out point inverting with a 1.3 mV error is left out and listed, and the gate
       passes on the 55 that remain.
     - major
     - A gate's figures are computed on every point before anything is left out, and a failed
       solve or a failed sensor counts as a miss. An accuracy gate never stands on the pending
       list.
     - ``fit::heldout_gate`` over all 56 points, run in CI by ``make fit-gate``:
       ``Gate.FailedSensorIsAMissNotLeftOut``, ``Gate.ErrorJustOverOneMillivoltFails``,
       ``Gate.PlantedCopyOfTheCommittedGridFails``. scripts/check-pending-gates.sh runs in CI
       (``Scripts.PendingGateRowsMayOnlySayNotBuiltYet``). Held.
   * - O2
     - A falling ICG enable has no output edge, so the pushout criterion cannot be applied.
     - lgcp_1 GATE setup_rising, fall_constraint: GCLK stays at 0 V and every point fails.
     - major
     - Criteria on GCLK ("The characteriser as built", section 5.2). Enable rising, setup:
       GCLK pulses with CLK→GCLK at most 1.1 times its reference. Enable falling, setup: GCLK
       stays within 10 % of VSS through the CLK-high phase. Hold: the GCLK pulse is neither cut
       short nor glitched.
     - ``IcgCriterion.*``, each limit just inside and just past. The setup and hold groups of
       lgcp_1 and slgcp_1 in both libraries pass signoff's arcs check. Held.
   * - O3, L4
     - Constraint side states include states where the constrained pin does nothing, and a
       ``when`` on SCE for SCE's own arcs cannot hold.
     - sdfbbp_1 SCE with D = SCD: Q never moves and the bisection has no passing side. The
       planted when inversion on D leaves an arc that simply fails and is dropped.
     - major
     - A constraint is measured only where the Boolean difference of the stored next value with
       respect to its pin is true (``chr::sensitive``, ``chr::plan_ff_constraints``). SCE's
       groups are split by ``when`` into "D&!SCD" and "!D&SCD" (with RESET_B&SET_B since K5). A
       skeleton test checks every constraint's ``when`` and is the planted fault's catching
       command.
     - ``CharLogic.ExpressionsAndBooleanDifference`` (SCE sensitive only where D ≠ SCD),
       ``FlipFlopPlan.AWhenArcIsMeasuredOnlyInItsState``, ``Sensitisation.*`` (``make
       sensitisation``), which catches scan_when_inverted in signoff's faults check. The four SCE
       groups of sdfbbp_1 are in both libraries. Held.
   * - O5
     - The SDC front end rejects ordinary SDC.
     - ``create_clock -period 10 [get_ports CLK]`` calls get_ports, which was outside the
       command list.
     - major
     - get_ports, get_pins, get_clocks, all_inputs, all_outputs and all_clocks are defined in
       the calculator's safe Tcl interpreter and fail on a name that matches nothing. One SDC
       file feeds the calculator and OpenSTA ("The calculator as built", section 1).
     - ``StaSdc.OrdinarySdcAsOpenStaTakesIt``, ``StaSdc.PinsAndBareNames``,
       ``StaSdc.AnUnknownObjectFailsAtItsLineInsideABody``,
       ``StaSdc.AnyOtherCommandFailsAtItsLine``. The OpenSTA comparisons read the same SDC
       files. Held.
   * - B1
     - The CI lines of architecture §9 overrun once every corner is counted.
     - 5 corners × 15 CPU-min and 20 for the grid make 95 of 120 CPU-min on 2 cores, before the
       build, tests, signoff and faults.
     - minor
     - Two tiers. ``make library`` regenerates the committed data outside CI, with a run record,
       and refuses uncommitted changes under src/, decks/ and cells/. CI re-simulates fixed
       samples.
     - ``make reproduce`` re-simulates the sample into build/reproduce/typ/, and signoff's
       ``[[rebuilt]]`` compares it with liberty/typ/arcdelay_typ_sample.lib (1 % or 0.5 ps).
       ``make sense-check`` re-simulates the grid's five fixed points (B3).
       ``Scripts.RequireCommittedRefusesADirtyTree``. Held. The sample holds a table group of
       every cell (Makefile SAMPLE_ARCS); its cost is in the CI run of the closing commit
       ("The characteriser as built", section 11).
   * - B2
     - A constraint point was counted as one transient.
     - 576 constraint points a corner × 25 transients at 3.6 s each is about 580 CPU-min a
       corner.
     - minor
     - A constraint point is one search inside the .control loop of one ngspice session: its
       bracket proved at both ends, then narrowed, in at most 2 + 12 transients and one more for
       a capture reference run apart. Each constraint class has its own step bound ("The
       characteriser as built", sections 6 and 7).
     - ``ConstraintSearch.ABracketThatCannotBeProvedFailsThePoint``,
       ``ConstraintSearch.MoreThanTwelveStepsFail``. The run record counts transients and CPU
       for every constraint table: 184 points, 2576 transients and 4660 s for the typ latches
       (liberty/typ/arcdelay_typ.run.json), 832 points, 11900 transients and 57711 s for
       sg13g2_sdfbbp_1 (liberty/typ/arcdelay_typ.sdfbbp.run.json), both with the search before
       the current one. ``make bench`` measures the current search on a fixed sample. With the
       current search on the 6 × 6 grid the constraints of a corner took 419 CPU-min at typ and
       447 at die_a, 10.7 transients a search ("The characteriser as built", section 11.2). Held.
       The cost is over the line of §9: open, project:budget:constraints.
   * - B3
     - The 81-point sensor grid cannot fit in 20 CPU-min.
     - 81 points × 2 latches × 2 values × about 41 transients is about 13,300 transients, or
       210 CPU-min.
     - minor
     - The DC fold seeds each transient search. The grid is made by ``make library`` outside CI,
       and CI re-simulates five fixed points.
     - ``make sense-check`` (0.01 mV, 1e-4 relative;
       ``Grid.CsvRoundTripAndComparisonJustPastEachLimit``). The grid's own cost is in
       reports/sensor-grid.run.json: 189 CPU-min against the 60 of §9. Held. The budget is
       open: project:budget:sensor-grid.
   * - B4
     - Planted-fault builds that re-characterise break signoff's time-out or CI's budget.
     - The sdfbbp_1 when fault, re-characterised at typ and die, needs 13,192 transients.
     - minor
     - A fault's build rewrites only what its catching check reads: ``make relib`` (``arcdelay
       liberty --from-lib``, no simulation) for lgcp_wrong_level, ``make spice-facts`` for
       delvto_sign_swap, ``make sensitisation`` (skeletons only) for scan_when_inverted and
       ``make sta-facts`` for borrow_closing_edge. The second catch of scan_when_inverted named in
       architecture §8.6, signoff arcs on the rewritten Liberty, is not built. The store is keyed
       by ``when`` (case 2), so the rewritten Liberty leaves the inverted groups out and the arcs
       check has nothing to fail on.
     - ``IcgFromLib.TheCommittedTypLibraryRewritesToItself``. signoff's faults check caught the
       three faults of that time in the CI run at commit d1d9fab (3 of 3, 972 s on 2 cores).
       Held. The second catch is open: project:fault:scan-when-inverted-arcs.
   * - B5
     - The unseen-point direct runs, the ring supply study and the SPICE tests had no budget
       line.
     - Direct runs at every table of a die come to about 1,800 transients.
     - minor
     - A fixed sample of direct-run points, counted by the gate. The ring supply study runs
       outside CI with a committed report. The SPICE tests are counted in CI.
     - ``make unseen-gate`` reports its transients and CPU ("The die corner and the unseen-point
       gate as built", sections 2 and 3.6). reports/ring-supply.md. Held. On the die library of
       the current constraint search the gate ran 1258 transients in 533 s of ngspice CPU,
       over the 400 transients of §9 and under its 10 CPU-min: open,
       project:budget:unseen-gate.
   * - case 1
     - Architecture §7.3, eqs. (5) and (6): data arriving just after the opening edge gives
       a_Q = a_D + d(D→Q), which can be earlier than t_o + d(EN→Q).
     - A latch whose D arrives just after opening, with d(D→Q) shorter than d(EN→Q).
     - critical
     - a_Q = max(t_o + d(EN→Q), a_D + d(D→Q)) for t_o < a_D ≤ t_c − t_su, and t_o + d(EN→Q) for
       data that arrives before opening, as in OpenSTA ("The calculator as built", section 4.2).
     - ``StaFacts.QTakesTheLaterOfTheEnableAndDataPaths``: data 10 ps after opening gives
       Q = t_o + 150 ps, data 10 ps before gives t_o + 150 ps. With the delays reversed
       (EN→Q 100 ps, D→Q 150 ps) they give t_o + 160 ps and t_o + 100 ps. Held.
   * - case 2
     - Architecture §6.6 with §6.5: a store keyed without ``when`` merges the two SCE setup
       groups of sdfbbp_1.
     - SCE setup_rising when "D&!SCD" and when "!D&SCD" share one key and so one table.
     - critical
     - ``liberty::ArcKey`` holds cell, pin, related_pin, timing_type and ``when``. A skeleton or
       library with two equal keys is an error.
     - ``LibertySkeleton.WhenPairIsTwoArcsAndEqualKeysFail``,
       ``LibertyWriter.RoundTripKeepsEveryNumberAndWhen``. The four SCE groups have tables of
       their own in both libraries (liberty/typ/arcdelay_typ.sdfbbp.run.json,
       liberty/die/arcdelay_die.sdfbbp.run.json). Held.
   * - case 3
     - Architecture §5.5 against §5.2: a die file without the governing stored value lets
       dlhq_1's inversion take the wrong branch.
     - A dlhq_1 die file without the governing value: the solve cannot tell which branch the
       die follows.
     - critical
     - The die file carries ``governing`` (0 or 1), required for every latch. The held-out
       points are inverted through the same die record (``fit::locate_die``), used by
       ``arcdelay locate`` and by the gate.
     - ``Die.EveryGarbledCaseFailsNamingFileAndLine`` (tests/cases/dies/bad/missing_governing.toml,
       governing_2.toml), ``Newton.BranchWiseSolvesOnTheGoverningBranch``. Held.
   * - case 4
     - Architecture §6.5 and §7.4: no recovery or removal arcs for RESET_B and SET_B of dllrq_1
       and sdfbbp_1.
     - An asynchronous pin released just before the closing or clock edge is never checked.
     - major
     - dllrq_1: RESET_B recovery_rising and removal_rising to GATE_N. sdfbbp_1: RESET_B and SET_B
       recovery_rising and removal_rising to CLK, measured where the release changes the stored
       value. The calculator checks recovery and removal with the relations of setup and hold
       ("The calculator as built", section 5).
     - dllrq_1's tables at typ and die; sdfbbp_1's RESET_B tables at typ;
       ``FlipFlopPlan.AWhenArcIsMeasuredOnlyInItsState``. Held for these. Open for sdfbbp_1's SET_B
       groups at typ (project:leftout:typ/sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising and
       .../removal_rising) and its four groups at the die corner
       (project:leftout:die/sg13g2_sdfbbp_1/RESET_B/CLK/recovery_rising and the three rows after
       it). No test design of the calculator drives RESET_B or SET_B yet.
   * - R1
     - The reproduction sample was compared by the project's own copy of signoff's rebuilt
       check.
     - ``chr::compare_arc`` and the tests ``Reproduce.*``, within 1 % or 0.5 ps.
     - minor
     - The copy is removed. ``make library`` writes liberty/typ/arcdelay_typ_sample.lib, ``make
       reproduce`` writes build/reproduce/typ/arcdelay_typ_sample.lib, and signoff compares the
       two.
     - signoff/arcdelay.toml's ``[[rebuilt]]`` on every CI run. Held.
   * - R2
     - A unit test ran OpenSTA and Yosys on a written library, a copy of signoff's liberty check.
     - ``LibertyTools.StaAndYosysReadASampleWithoutWarnings`` failed on a warning.
     - minor
     - The test is removed, and signoff's liberty check reads every committed library.
     - The writer's own tests: ``LibertyWriter.RoundTripKeepsEveryNumberAndWhen``,
       ``LibertyWriter.MissingTablesAndDataAreLeftOutAndListed``. Held.
   * - R3
     - ``arcdelay locate`` answered through the uncalibrated dlhq_1 pair without a word.
     - A dlhq_1 die file was located 5.6 mV from its true offset with no warning (the dfrbp_2
       pair of the same die within 0.09 mV).
     - critical
     - ``fit::check_die`` refuses a pair whose held-out gate misses on the grid in use, naming
       the pair, its misses of 56 and its largest error.
     - ``Cli.LocateAnswersOnlyThroughACalibratedPair`` (die_a locates, die_a-dlhq1.toml is
       refused), ``CheckDie.UncalibratedPairIsRefusedNamingItsHeldOutResult`` (one planted miss of
       1.02 mV refuses, 0.98 mV does not). Held.
   * - R4
     - The unseen-point gate cannot see a location error.
     - ±20 mV moves delays by a few per cent (die_a: +1.5 % rise and −2.5 % fall on inv_1's
       slowest entry), under the 5 % bound.
     - major
     - The gate is said to hold tables, interpolation and characterisation, not location. Its
       report gives the most sensitive sampled table's change per mV of each axis (eq. (D3)) and
       the location error at which it would reach its bound.
     - "The die corner and the unseen-point gate as built", section 2.3;
       ``Unseen.SensitivityPlaneRecoversAHandPlane``. Held.
   * - R5
     - ``arcdelay run --die`` skipped the checks of ``locate``, and both compared with a constant
       0.45 V because the grid's V_RO stood only in a comment.
     - die_a with v_ro = 0.40: ``locate`` refused, ``run`` located it at (+7.355, −12.198) mV and
       went on.
     - critical
     - V_RO is a column of reports/sensor-grid.csv. ``fit::check_die`` holds every check of a
       die against a grid, and ``locate``, ``run``, ``sense check`` and ``sense die`` call it or
       take V_RO from the grid.
     - ``Grid.VroIsReadAsDataAndMustBeOneValue``, ``Grid.GarbledCsvFailsNamingTheLine``,
       ``Cli.RunAndLocateRefuseTheSameDies`` (the same message from both on seven refused or
       garbled dies, and ``run`` writes nothing), ``CheckDie.EachCheckFailsJustPastItsLimit``.
       Held.
   * - R6
     - A dfrbp_2 die governed by stored 0 was located as if governed by 1.
     - die_a with governing = 0: the same point, exit 0, though the master is governed by 1 at
       all 81 grid points.
     - critical
     - ``fit::check_die`` refuses a governing value with no fitted surface, naming it.
     - tests/cases/dies/refused/dfrbp2_governing_0.toml in ``Cli.RunAndLocateRefuseTheSameDies``;
       ``CheckDie.EachCheckFailsJustPastItsLimit``. Held.
   * - R7
     - A SPICE test cited as holding L1 and S1 could not fail.
     - ``RetentionSpice.FoldAgreesWithTransientAtZeroPoint``: with no DC fold the deck tries one
       transient at V_floor, so "censored" follows from "ok".
     - major
     - The test requires the search's one trial to lie at V_floor and pass, and runs a second
       trial at 0.30 V (``sense::trial_job``) that must keep the value.
     - ``RetentionSpice.FoldAgreesWithTransientAtZeroPoint``. Held.
   * - C1
     - The plan's latch capture edge was a period late whenever a latch opens on the edge type
       that launched its data.
     - A rise-launched sg13g2_sdfbbp_1 through 2 × inv_1 into sg13g2_dlhq_1 on the same clock,
       T = 2 ns: OpenSTA opens at 0 (borrow 0.3303 ns), the plan at 2.0 ns. On a gated clock the
       plan hides a −1.404 ns violation.
     - critical
     - ``sta::latch_relation``: the first closing edge after the launch, and the opening edge
       before it, possibly the launch. A latch's hold is taken on the closing edge one period
       earlier.
     - ``StaLatchRelations.OpeningAndClosingEdgesAfterTheLaunch``,
       ``StaLatchRelations.RiseLaunchedFlipFlopIntoDlhqOpensAtTheLaunch`` (t_o = 0, borrow
       0.3303, largest 0.9044), ``StaLatchRelations.ClockFallInputIntoDllrqOpensAtTheSameFall``
       (t_o = 1.0, borrow 0.3500),
       ``StaLatchRelations.LateDataOnAGatedClockIsAViolationNotABorrowAPeriodLater`` (slack
       −0.4141). Each is checked against ``sta`` run in the test and by t_o, a borrow above zero
       or a violation. Held.
   * - C2
     - A 5 ps borrow bound against SPICE measures the NLDM error accumulated along the segment,
       not the borrow rule.
     - 40 × inv_1 with a 50 ps input at typ: the Liberty is 0.53 ps a stage early (21.7 ps at
       stage 40). p1 at T = 2 ns needs about 31 stages to l2, about 16 ps of borrow error.
     - major
     - Architecture §7.6: segments of at most 8 stages end at a latch, with T about 0.8 ns.
       Borrow is held against OpenSTA and SPICE within 5 ps, long chains by the 10 % row.
     - ``make path-gate`` (src/paths, tests ``Paths*``) at typ, die_a and die_b. Ten of 36
       borrows miss SPICE by 5.06 to 6.67 ps, nine late: a stage driven by the inputs' straight
       ramp is 3 ps late in Liberty, and a real edge's tail makes a deep stage 3 to 4 ps slower
       than the straight ramp of its slew ("Timed paths as built", section 6). Open until the
       gate passes in CI: project:gate:timed-paths, project:gate:borrow.
   * - C3
     - The OpenSTA report as planned did not print several of the compared figures.
     - ``-format full`` prints no GCLK line and no GCLK fall. An ICG GATE is a clock-gating
       endpoint of its own. Only the worst edge is printed (l2/D rise 1.5275 ns against fall
       1.4972 ns).
     - major
     - sta/latch_checks.tcl: ``-rise_to`` and ``-fall_to`` each latch D, ``-to`` each ICG enable
       and test pin (max and min), ``-format full_clock_expanded``. The reader
       ``read_opensta_latch_checks`` must understand every line. The latch table is given per
       edge of D. The timed paths use sta/timed_paths.tcl for GCLK and ``-through``.
     - ``OpenStaLatchReport.*``;
       ``OpenStaComparison.EveryLatchAndClockGateOfTheThreeLatchDesignsWithinHalfAPicosecond``
       (16 rows and 6 checks, within 0.05 ps). Held.
   * - C4
     - "Arrival from the launching edge" lets SDC constants dilute the 10 % bound, so a doubled
       cell delay passes.
     - With a 1.2 ns input delay, doubling three inverters moves l1/D by 6.8 %. OpenSTA prints q
       as 0.1951 from l2's opening edge, where one time axis gives 2.1951.
     - major
     - Architecture §7.6: segment delays (the endpoint's arrival less the segment's start) and
       the whole path's sum are compared, not arrivals. The stimulus maps OpenSTA's first period
       to SPICE's cycle.
     - ``make path-gate`` (src/paths, tests ``Paths*``). Open until the gate passes in CI:
       project:gate:timed-paths, project:gate:borrow.
   * - C5
     - Two smaller points of the plan: the slew rule, and which rows catch the closing-edge
       borrow fault.
     - OpenSTA keeps one slew a pin and edge (l1/Q: 0.0311 ns on both the D and the GATE_N
       path). Eq. (6) does not use the borrow, so the arrival rows cannot catch the fault.
     - minor
     - OpenSTA's slew rule, in which a latch Q's slew takes both the D and the GATE arc. The
       fault borrow_closing_edge is caught by ``make sta-facts``. In this calculator, as in
       OpenSTA, data reaches Q only when it borrows, so the fault also moves arrivals.
     - ``StaSlew.*``; ``StaFacts.TwoLatchFirstBorrowsSecondDoesNot`` in signoff's faults check.
       Held.
   * - K1
     - Recovery and removal of the flip-flop were measured from one history, the write pulse,
       which leaves two internal nodes (net1 and net10 of sg13g2_sdfbbp_1) at 0.82 V instead of
       1.16 to 1.20 V.
     - SET_B removal_rising at typ, CLK 18.6 ps, SET_B 1263 ps, D=0 SCD=1 SCE=0 RESET_B=1:
       clean at −124.9 ps after the write pulse, disturbed there from the operating point. The
       table's −133.2 ps is 9 to 13 ps short.
     - critical
     - Every recovery and removal point is searched from the operating point and after the
       write pulse, and the larger separation is written ("The characteriser as built",
       section 6.4).
     - ``FlipFlopSpice.SetBRemovalFromTheOperatingPointIsDisturbedWhereTheWritePulseKeepsQ``
       (0.0000 V against 1.1998 V), ``ConstraintStore.LargerHistoryIsWrittenInBothOrders``,
       ``Unseen.TruthTakesTheLargerHistoryInBothOrdersAndNeedsBoth``. The typ re-run
       with both histories (liberty/typ/arcdelay_typ.constraints.sdfbbp.run.json): the operating
       point is the larger at every removal point (by 3.00 to 6.50 ps for RESET_B, 2.00 to 16.75 ps
       for SET_B), the write pulse at every recovery point; SET_B removal_rising at the review's
       point is −121.50 ps, and the group is back in the typ library ("The characteriser as
       built", section 6.4). Held.
   * - K2
     - The flip-flop's recovery bracket is too narrow for slow pin ramps.
     - SET_B recovery at a 2.5074 ns ramp: at the clean end, 928 ps, SET_B stands at about
       0.87 V when CLK rises, CLK→Q is 1.151 times its reference, and the bracket is never
       proved.
     - major
     - The clean end of a setup or recovery may widen to T_x/2 + 300 ps and is proved as
       before ("The characteriser as built", section 6.5).
     - ``ConstraintBracketRule.TheCleanEndOfASetupOrRecoveryPassesTheConstrainedRampAndTheReferenceLead``,
       ``FlipFlopBracket.TheRecoveryCleanEndPassesTheSlowRampAndTheReferenceLead``. The check run at
       commit 013202c proves the point at 1104.50 ps from both histories. Held.
   * - K3
     - The kit's index points do not hold a delay between them.
     - inv_1 at typ: every centre of the 1 to 23.4 fF load interval misses (−5.4 % to −14.1 % on
       delay, up to −11.6 % on slew); every other centre is within 2.6 %.
     - critical
     - Index points added between the kit's (cells/index_points.toml) by the rounds of the
       between-point sweep, until every interval centre of every delay and slew table is within
       2.5 % or 1 ps ("The characteriser as built", section 2).
     - reports/between-points.md on the libraries of commit 79bb219: 5060 centres at typ and
       1320 at the die corner (sg13g2_inv_1 and sg13g2_dlhq_1), 0 misses, largest use 0.966 at
       typ and 0.969 at the die corner. ``Between.*``,
       ``BetweenSpice.Inv1SweepOfTwoIntervals``, ``Lookup.HandValuesOnAGridWithAddedPoints``.
       Held.
   * - K4
     - The unseen-point gate compared the characteriser with itself.
     - Both arms called the characteriser with DELVTO (die_a, sg13g2_inv_1: grid-point errors of
       +0.019 to −0.028 ps against 6 to 10 ps allowed), so a fault shared by both arms, such as
       swapped DELVTO signs, cancels.
     - major
     - Delay and slew at unseen points are signoff's arcs check on the twins at die_a's and
       die_b's true offsets (``make twins`` reads truth.csv). The gate keeps constraints only,
       reads the estimate from each written die library and runs the truth on the twin.
     - ``Cli.TwinAtTrueOffsetsRefusesAMissingFileOrRow``, ``Unseen.*``, ``UnseenSpice.*``,
       ``TwinBench.HasNoAlterAndRefusesAShift``. A scratch run with the sign swap failed
       sg13g2_inv_1/die/delay/A-Y/rise/between by −8.8 % against 20.1 ps allowed. The gate's
       first run found 8 misses at the first interval's centre, which the constraint index
       points (0.056 and 0.17 ns) answer. Held.
   * - K5
     - The sensitisation rule ignored clear and preset.
     - ``when "!SCE"`` on sg13g2_sdfbbp_1 D passed though it admits RESET_B = 0, and the kit's
       "!SCE&RESET_B&SET_B" and any ``when`` on recovery or removal were rejected.
     - major
     - ``chr::check_sensitisation`` on the stored value clear ? 0 : preset ? 1 : next_state (a
       latch's data_in gated by its enable, clear_preset_var1 where both are asserted), and on
       the asynchronous pin for recovery and removal. The skeletons carry the new whens, and
       ``make relib`` changed only those strings in both libraries (``chr::same_when_released``).
       The patch and expected line of scan_when_inverted follow the new whens.
     - ``Sensitisation.AWhenThatAdmitsAnAssertedClearOrPresetFails`` ("!SCE" on sdfbbp_1 D fails
       at RESET_B = 0, "!SCE&RESET_B&SET_B" passes; dllrq_1 D without a ``when`` fails,
       "RESET_B" passes), ``Sensitisation.RecoveryAndRemovalWhensAreJudgedOnTheAsynchronousPin``,
       ``Sensitisation.WhensThatAgreeWhereReleasedShareATable``. Held.
   * - K6
     - The capacitance cross-check never touched the product path.
     - ``CapCompare.DllrqDChargeOverSwingAgreesWithAFixedDriver`` measured its own charge over
       swing. Halving the swing in the characteriser doubles the written value and the test
       still passed.
     - major
     - The test characterises dllrq_1 through ``chr::characterise_cell`` (capacitances only) and
       reads D from ``chr::cell_data_from_store``. The deck's own charge over swing is removed.
     - ``CapCompare.DllrqDChargeOverSwingAgreesWithAFixedDriver``: 2.7976 fF against the 2 µA
       driver, ratios 0.999 and 0.999 within 0.9 to 1.1. A build dividing by half the swing
       writes 5.5952 fF and fails. Held.
   * - K7
     - The header reader never checked a template's axes, nor the temperature.
     - A copy of the kit's header with variable_1 and variable_2 of TIMING_DELAY_7x7ds1 swapped
       was accepted, and ``nom_temperature : 125`` was accepted over tables simulated at 25 °C.
     - major
     - ``liberty::read_header`` matches the variables of TIMING_DELAY_7x7ds1, CONSTRAINT_4x4 and
       mpw_CONSTRAINT_4x4 exactly and refuses a variable_3. nom_temperature must be 25. A
       repeated attribute fails at its line.
     - ``LibertyHeader.TemplateAxesTemperatureAndRepeatedUnitsFail``. Held.
   * - K8
     - The store-to-table tests could not see a transposed table.
     - Their 2×2 tables had equal off-diagonal entries, so a copy of the characteriser writing
       da[j][i] passed every CharStore test.
     - major
     - Tables on 2×3 grids whose entries all differ, with both off-diagonal entries asserted for
       delay, slew and constraint tables.
     - ``CharStore.SlowestSideStateIsTakenInBothOrders``,
       ``ConstraintStore.LargestSideStateIsWrittenInBothOrders``. A transposing copy of the
       builder fails both. Held.
   * - S1
     - The fold criterion v(node)/V_DD = 0.5 misreads both latches.
     - Below the bistability limit both nodes sit high (dlhq_1 at (0, 0): 0.65 and 0.78 of
       V_DD). The 0.5 rule makes stored 0 fold (dlhq_1 90.56 mV, dfrbp_2 56.58 mV) where the
       transient keeps it to V_floor, and misses dlhq_1's stored 1, lost below 83.76 mV.
     - major
     - The fold is where v_h − v_l changes sign ("The sensors as built", eq. (R2)).
     - ``RetentionSpice.FoldAgreesWithTransientAtZeroPoint``. Held.
   * - S2
     - The transient V_DR depends on the ramp, the hold and the step bound.
     - 100 ns ramps and a 20 µs hold: dlhq_1 stored 1 fails at 84.5 mV and passes at 84.0 mV. A
       20 ms hold: dlhq_1 stored 0 at (+20, +20) moved by more than 0.01 mV when the hold was
       doubled. A 100 µs step bound: dfrbp_2's V_DR,1 read 135.551 mV against 135.474 mV.
     - critical
     - 1 ms ramps, a 100 ms hold and a 20 µs step bound, with the doubled-hold check on the five
       fixed points.
     - ``RetentionDecide.DoubledHoldMustNotMoveTheResult``; ``make sense-check`` on the five
       fixed points. Held.
   * - S3
     - A descent of four 1 mV steps cannot reach a failure where the DC fold misleads.
     - dlhq_1 at (−20, +20), stored 1: fold 87.59 mV, transient 77.80 mV.
     - major
     - After the first four steps, 4 mV steps until a failure or V_floor.
     - ``RetentionDecide.NoFailureBelowTheLowestPassIsNoBracket``: a short descent fails rather
       than passes. Held.
   * - S4
     - The probe figures of architecture §4.5 for V_DR,0 are the 0.5-rule readings of S1.
     - Stored 0 at (0, 0) is censored in both latches.
     - minor
     - The grid stores the transient results and the folds side by side.
     - reports/sensor-grid.csv. Held.
   * - S5
     - dlhq_1's Q node, unloaded, stops ngspice at the corner of the ramp.
     - "timestep too small" on node q at (−10, +10) and (+5, +20) in the first grid run.
     - minor
     - Q carries 1 fF, and the dlhq_1 column was run again.
     - reports/sensor-grid.dlhq1.run.json: no ngspice failure in 81 points. Held.
   * - S6
     - dlhq_1 is not a usable retention sensor on this kit.
     - Stored-1 survival is not monotonic at 10 of 81 points, V_DR,0 is bracketed at only 8 of
       the 25 fit-set points, and the pair misses 54 of 56 held-out points (reports/fit.md).
     - major
     - None yet. The default pair (the dfrbp_2 master and the ring) carries the gate, and
       ``locate`` refuses the dlhq_1 pair (R3).
     - ``RetentionDecide.NonMonotonicSurvivalFails``: a non-monotonic search gets no number.
       Open: project:sensors:dlhq1/... and project:fit:dlhq1/..., each failure and miss by name.
   * - CH1
     - The seeded bracket of architecture §6.4 (typ's value widened by 10 % and 20 ps) does not
       hold the die corner's constraints, and it spoils the capture reference.
     - ``arcdelay characterise --corner die --seed-corner typ`` at commit de05ecc: 7 of 184
       points failed to prove their bracket. dlhq_1 D hold_falling moved from −20.25 ps to above
       +1.8 ps at (index_1[0], index_2[3]). Where the seeded clean end lies near the
       constraint, the reference D→Q delay is itself pushed out (177.5 ps at dlhq_1's setup at
       (index_1[0], index_2[2])), which loosens the criterion.
     - critical
     - No bracket is seeded from typ. Every corner uses the characteriser's own bracket rule,
       seeded only from the previous point of the same job and proved at both ends, and a
       seeded capture runs its reference apart at large separation.
     - ``ConstraintSearch.CaptureTakesItsReferenceFromTheCleanEndOrApart``,
       ``ConstraintSearch.EachPointIsSeededFromTheJobsPreviousPoint``; the die library's run
       records, every point with its proved bracket. Held.
   * - CH2
     - The flip-flop delay bench measured its first clock edge before the write edge had
       settled at large loads.
     - Die corner at commit 7579be9: the operating point held IQ at 1, and the write edge at
       0.2 ns moved the output. CLK→Q at (index_1[0], index_2[6]) started at 0.2572 V and
       CLK→Q_N at (index_1[0], index_2[5]) at 1.057 V, against 0.12 V allowed.
     - major
     - The first measured edge starts no earlier than 0.3 ns and 15 kΩ × C_L after the write
       edge ends. Below 66.7 fF the write phase's own 1.55 ns is the later ("The characteriser as
       built", section 1.3).
     - ``FlipFlopDeck.TheFirstMeasuredClockEdgeWaitsForTheWriteEdgeToSettle``, and the
       start-level check of every delay point (10 % of the supply), which caught it. The delay
       tables of both corners were made again with the repaired bench
       (liberty/typ/arcdelay_typ.delay.run.json, liberty/die/arcdelay_die.delay.run.json). Held.
   * - CH3
     - Holds were searched without push-out.
     - sdfbbp_1 D hold_rising, 0.035 ns slews, typ: table −106.2 ps, push-out hold −90.2 ps.
     - critical
     - Flip-flop holds also from the opposite value; falling-enable clock-gate holds also time
       CLK→GCLK.
     - ``HoldPushOut.*``; the hold run records. Held.
   * - CH4
     - The flip-flop's setup bench saw one history of its side pins.
     - sdfbbp_1 SCE setup_rising "!D&SCD", 1.263 ns slews, typ: table 324.5 ps; with SCD moved
       after the write phase the direct setup is 332.5 ps.
     - critical
     - Setup and hold also searched with the idle side pin moved after the write phase.
     - ``SetupHistory.*``; the setup-hold run records. Held.
   * - CH5
     - No constraint index point between 0.51636 and 2.5074 ns.
     - sdfbbp_1 SET_B recovery, 1.8 ns slews, typ: table 252.41 ps, direct 235.53 ps; die_a at
       (0.88968, 0.34318) ns: 192.69 against 164.09 ps.
     - critical
     - Points added where interval centres missed; at die, tables made again on them, or left
       out where they miss.
     - ``ConstraintGrid.*``; the die sweeps. Open: project:grid:constraints-round2,
       project:leftout:die/....
   * - D1
     - The borrow error against SPICE adds up across borrowing latches, so the 8-stage segment
       rule does not bound it.
     - Input → 8 × inv_1 → dllrq_1 D (borrows) → 8 × inv_1 → dlhq_1 D. At −3.9 ps an 8-stage
       chain, the second latch collects about −7.8 ps plus the first latch's D→Q error, against
       5 ps.
     - major
     - Architecture §7.6: the 5 ps row against SPICE gates the latches whose D lies at most 8
       stages from the last exact time, latch D→Q counted. Deeper latches are reported with their
       stage count and listed where they pass 5 ps, and every design keeps a gated latch at each
       point. The study still counts cells within one segment only (``paths::segments_of``, at
       most 8 in a segment ending at a latch).
     - None yet. Open: project:paths:exact-time-stages. The borrow gate is not in CI
       (project:gate:borrow).
   * - D2
     - signoff takes one input waveform, and the plan had a rise and a fall shape.
     - ``signoff validate`` on ``waveform = {rise = [...], fall = [...]}`` answers "models.waveform
       must be a list". The two shapes' 90 % points differ by 0.30 of the 20–80 % time.
     - major
     - One shape for both edges, a falling edge its mirror, in every bench, in ``[models]
       waveform`` and in the chain study that chooses the pin-capacitance rule (architecture
       §6.2). Not built: every bench and the timed paths' SPICE drive straight ramps of
       slew / 0.6, and a pin's capacitance is its charge over the full swing.
     - None yet. Open: project:input-edge:waveform, project:input-edge:timed-paths,
       project:input-edge:pin-capacitance.
   * - D3
     - OpenSTA matches an SDF COND against sdf_cond, not against ``when``.
     - A toy cell with a ``when`` and no sdf_cond: ``(COND S (IOPATH A Y ...))`` gives warning
       191 "IOPATH A -> Y not found" and ``(SETUP (COND !SCE D) ...)`` warning 192. Nothing is
       annotated, report_checks falls back to the Liberty, and a 0.5 ps comparison of delays
       passes.
     - major
     - Every group with a ``when`` carries sdf_cond with exactly the writer's COND string, and the
       SDF test requires no unannotated arc or check (architecture §7.7). SDF out is not built.
       ``arcdelay time`` has no ``--sdf`` and no skeleton or library carries sdf_cond.
     - None yet. Open: project:release:sdf.
   * - D4
     - The latch-loop rule (time it as OpenSTA does) cannot be met within latches + 1 passes.
     - A two-latch loop, D→Q 0.1 ns plus 0.35 ns a half, T = 0.8 ns, setup 0.05 ns. OpenSTA gives
       both latches the largest borrow, 0.35 ns, and −0.05 ns slack. Borrow grows 0.05 ns a pass,
       so three passes leave 0.25 and 0.30 ns, still moving.
     - major
     - After latches + 1 passes every latch whose D still moves takes its largest borrow, its Q
       starts from there, one more pass confirms the arrivals and the negative slack is reported
       (architecture §7.3). Not built: ``sta::propagate_arrivals`` still refuses a loop that has
       not settled, naming its latches.
     - ``StaLatchLoop.ALoopThatSettles`` holds a loop that settles, and
       ``StaLatchLoop.ALoopThatDoesNotSettleNamesItsLatch`` holds the refusal that the fix
       replaces. Open: project:sta:latch-loop.
   * - D5
     - A shared compiler cache as first planned would not hit across signoff's copies.
     - ccache is not installed. With its default base directory CMake's absolute paths make every
       copy in another folder miss, and a copied CMake tree keeps the original's paths. Seven
       builds stay at about 12 CPU-min each, and CI takes about 86 min on 2 cores.
     - minor
     - ccache installed by ``make deps`` with its base directory above the checkout and the
       copies, the build directory out of its hash, each copy configured afresh and the hit
       counts printed. A fault that patches only data read at run time builds nothing
       (architecture §9). Not built: scripts/install-deps.sh installs no ccache, and the two
       skeleton faults still build ``arcdelay`` in their copies (``make relib``, ``make
       sensitisation``).
     - None yet. Open: project:build:ccache. The CI cost stands in project:budget:ci.
   * - E1
     - A latch's setup and recovery reference delay is taken at 512 ps, which is not a large
       separation when the ramps are slow, so 1.1 times it passes too early.
     - dlhq_1 D setup_falling rise_constraint, typ, at (2.5074, 2.5074) ns: table 337.25 ps,
       direct setup against a reference at 4479 ps 353.5 to 353.7 ps.
     - critical
     - The latches take their reference at σ_ref of "The characteriser as built", (C20), as the
       clock gates and the flip-flop do.
     - ``LatchReference.*``; the latch-capture run records. Held.
   * - E2
     - The unseen-point gate samples only the diagonal of the square constraint tables, so
       swapped slew axes pass.
     - CONSTRAINT_4x4 has index_1 = index_2, and both sample points lie on the diagonal.
       sg13g2_dlhq_1 setup rise_constraint with its axes swapped gives exactly the written values
       there, while at (18.6 ps, 2.5074 ns) the two orders differ, 187.25 against 342.75 ps.
     - major
     - Sample points off the diagonal, g2 = index_2[2] and o2 between index_2[1] and index_2[2].
       Not built: ``chr::unseen_points`` takes index_2[1] and the centre of index_2[0..1].
     - ``Unseen.PointsOnAndOffTheGrid`` pins the diagonal points. Open:
       project:unseen:off-diagonal.
   * - E3
     - A constraint table is written from whatever side states the store holds.
     - ``characterise --arc G --side S`` stores one side state. The table takes the largest over
       those present and reports nothing missing, while the unseen gate's truth requires every
       side state.
     - critical
     - Every listed side state is required at every point, as every history already is. Not
       built: ``chr::cell_data_from_store`` checks the histories only, and a store holding one of
       its two listed side states is written as a table with nothing missing (a scratch program
       linked against this commit's core library).
     - ``ConstraintStore.LargerHistoryIsWrittenInBothOrders`` holds the histories, and
       ``Unseen.FailedTwinRunFails`` the truth's side states. Open: project:char:every-side-state.
   * - E4
     - Two smaller points, an empty sample and the timed paths' measurement windows.
     - A library whose unseen-point sample is empty adds no values, and the verdict can still pass
       on the others. SPICE's windows in the timed paths are placed by the calculator's own times,
       so a whole-period error of the calculator would be matched by SPICE one cycle later, and
       only the OpenSTA row would see it.
     - major
     - At least one value a library, and windows placed from the stimulus file's cycle. Not
       built: ``chr::judge_unseen`` asks for one value over all libraries, and
       ``paths::probes_of`` opens each window half a period before the calculator's time.
     - None yet. Open: project:unseen:every-library, project:paths:stimulus-windows.
   * - E5
     - ABC cannot read the written libraries, so no Yosys flow can map with them.
     - ``abc -liberty liberty/typ/arcdelay_typ.lib`` (Yosys 0.69) fails the assertion
       ``Vec_FltSize(vIndex1) == Vec_FltSize(vInd1)`` in Scl_LibertyScanTable. The tables carry
       12 × 11, 14 × 12 and 10 × 11 indices under the kit's 7 × 7 and 4 × 4 templates.
     - major
     - The library's own templates, one a grid, every table naming the template whose indices it
       has, and a Yosys mapping test of every written library in CI. Neither is built, and ABC
       stops on the same assertion with this commit's typ library.
     - None yet. Open: project:liberty:templates, project:yosys:mapping.
   * - W1
     - The sensor pair is not one-to-one beyond the square, so a die outside it can be located
       inside it without a word.
     - Along p = −n the master's V_DR,1 reads 354.4 mV at (−120, +120), 135.3 mV at (0, 0) and
       208.1 mV at (+120, −120), and det J changes sign. With the project's sensors a die at
       (+45, −99) mV reads 12.28863 MHz and 126.987 mV and is located at (+4.913, −6.712) mV with
       zero residual (commit 179b649, whose sensor and fit code this commit keeps).
     - critical
     - Architecture §4.6: the alias written as a die and listed until ``locate`` refuses it, a
       third sensor (the ring at a second supply first), and every root checked for a second root
       across the window and against the third sensor. None of it is built.
     - None yet. Open: project:window:alias-die, project:window:grid, project:window:fit,
       project:window:root-check.
   * - W2
     - Constraint brackets seeded from typ fail at the kit's corners.
     - sg13g2_dlhq_1 D setup_falling at (2.5074, 2.5074) ns: typ 324.7 ps and a seeded bracket of
       [272, 377] ps, against 534.2 ps in the kit's slow_1p08V_125C and 94.4 ps in its
       fast_1p65V_m40C tables. 25 % to 80 % of the kit's constraint entries lie outside such a
       bracket at every corner.
     - major
     - The seed is scaled by the corner's measured delay ratio and widened to 25 % and 20 ps, and
       widening under a count is part of the search (architecture §6.7). The kit corners are not
       built. No corner is seeded from typ today (CH1), so the failure cannot occur yet.
     - None yet. Open: project:release:kit-corners.
   * - W3
     - Every table at typ, two dies, five kit corners and four card dies does not fit one 3-hour
       session.
     - 8 full sets at the 90 CPU-min constraint target are 2424 CPU-min (5.1 h on 8 cores), and
       12 with the card dies 3636 CPU-min (7.6 h). Architecture §9 booked 25 CPU-min for a seeded
       corner.
     - minor
     - The 3-hour rule holds for typ and the two dies, each kit corner is its own run, and the
       card dies run only the arcs their comparison uses (architecture §6.7, §4.6). The three
       points' tables have not been re-made in one session, and the kit corners and card dies
       are not built.
     - None yet. Open: project:budget:session, project:release:kit-corners,
       project:window:card-dies.
   * - W4
     - The card dies' tables would sit beside shipped tables made at other supplies and
       temperatures.
     - The ss card at 1.2 V and 25 °C gives sg13g2_inv_1 136.7/120.8 ps at (96.6 ps, 23.4 fF),
       the same card at 1.08 V and 125 °C 160.2/144.7 ps, and the shipped slow table
       172.2/162.2 ps. No sf or fs library is shipped.
     - major
     - The card dies are compared with the project's own direct runs of each card at 1.2 V and
       25 °C only (architecture §4.6). Not built.
     - None yet. Open: project:window:card-dies.
