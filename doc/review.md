# Design review: the project's table

## 1. Purpose

This table holds each finding of the design review of the architecture (first round: findings
O, L and B) and each case of the second review of the plan, with the test or run that holds it,
or the part of `signoff/pending` where it will be built, and its state. States: **held** (a test
or CI step holds it), **open** (not built yet; its pending row is named), **rule** (a rule of a
part not built yet, written here and in the pending row).

## 2. First round

| id | finding (short) | held by | state |
|---|---|---|---|
| O1, L1 | a latch's preferred value cannot be bracketed; V_floor = 10 mV and the censored result | V_floor and the censored result in `sense::decide_trials`: tests `RetentionDecide.SurvivesExactlyAtFloorIsCensored`, `RetentionDecide.FailsJustAboveFloorIsNotCensored`, `RetentionDecide.NoFailureBelowTheLowestPassIsNoBracket`; at (0, 0) both latches' stored 0 does not fold, its one search trial at V_floor passes, and a second trial at 0.30 V (`sense::trial_job`) must keep it (`RetentionSpice.FoldAgreesWithTransientAtZeroPoint`; see R7) | held |
| L2 | dlhq_1's governing value switches inside the square | the grid stores V_DR,0, V_DR,1 and the governing value at every point (reports/sensor-grid.csv; `Grid.CsvRoundTripAndComparisonJustPastEachLimit`); dlhq_1 is governed by stored 1 at (0, 0) and by stored 0 at (+20, +20) and (−20, +20); `fit::fit_pair` fits each branch where it is bracketed and solves on the die's governing branch (`Fit.BranchMaxPicksTheLargerInBothOrders`, `Newton.BranchWiseSolvesOnTheGoverningBranch`); the dlhq_1 pair's held-out figures are in reports/fit.md section 6 | held; dlhq_1 misses 54 of 56 held-out points (finding S6) |
| O4 | the two retention rows list storage nodes in opposite polarity | (node holding D, complement) = (net4, net6), (qint, qint_b) in `sense::dfrbp2_master`, `sense::dlhq1`; survival compares each node with its own pre-ramp value; test `RetentionSpice.StorageNodePolarity` (writing 1 leaves 1.2000 V on the D node and 0.0000 V on its complement, in both latches) | held |
| L3 | held-out points on the edge land outside the square | `fit::solve` accepts a root up to 2 mV outside as "at edge, outside by x mV" and fails further out: tests `Newton.RootUpToTwoMillivoltsOutsideIsAtEdge` (1.9 mV), `Newton.RootMoreThanTwoMillivoltsOutsideFails` (2.1 mV); the held-out table of reports/fit.md shows which edge points landed outside | held |
| L5 | miss rule against accuracy gates | `fit::heldout_gate` inverts all 56 held-out points and counts a failed solve or a failed sensor as a miss (`Gate.FailedSensorIsAMissNotLeftOut`); a point just over 1 mV fails the gate (`Gate.ErrorJustOverOneMillivoltFails`, `Gate.PlantedCopyOfTheCommittedGridFails`); CI runs it (`make fit-gate`) | held |
| O2 | a falling ICG enable has no output edge | ICG criteria on GCLK (doc/characterisation.md §10): enable rising, setup: GCLK pulses with CLK→GCLK ≤ 1.1 × its clean-end value; enable falling, setup: GCLK stays within 10 % of VSS through the CLK-high phase; hold: the GCLK pulse is neither cut short nor glitched; tests `IcgCriterion.*` (each just inside and just past its limit); lgcp_1 and slgcp_1 setup and hold at typ and die pass signoff's arcs check | held |
| O3, L4 | constraint side states where the pin does nothing; `when` on SCE | Boolean difference of next_state: `chr::sensitive` and its test `CharLogic.ExpressionsAndBooleanDifference` (SCE sensitive only where D ≠ SCD); every flip-flop constraint is measured only in side states where its pin changes the stored value (`chr::plan_ff_constraints`, test `FlipFlopPlan.AWhenArcIsMeasuredOnlyInItsState`; doc/characterisation.md §11.6); the skeleton sensitisation test of §6.3 (`make sensitisation`, tests `Sensitisation.*`) checks every constraint's `when` of the six skeletons; the planted fault scan_when_inverted is caught by it in signoff's faults check; sg13g2_sdfbbp_1's SCE groups when "D&!SCD" and "!D&SCD" are in both libraries | held |
| O5 | the SDC front end rejects ordinary SDC | the calculator's SDC commands (§7.1); pending `project:calculator` | open |
| B1 | CI overruns once every corner is counted | two tiers: `make library` writes the committed library and its sample (liberty/typ/arcdelay_typ_sample.lib: one arc a cell, every table in full) with a run record; CI runs `make reproduce`, which re-simulates the sample into build/reproduce/typ/, and signoff's `[[rebuilt]]` check compares the two (1 % or 0.5 ps); the grid's five fixed points are re-simulated by `make sense-check` (see B3) | held |
| B2 | a constraint point counted as one transient | a constraint point is one bisection inside the .control loop of one session: the clean end, the disturbed end, then at most 12 steps (2 + 12 transients; doc/characterisation.md §3.3); a bracket that is not proved fails the point (`ConstraintSearch.ABracketThatCannotBeProvedFailsThePoint`), more than 12 steps fail it (`ConstraintSearch.NotMonotonicOrTooManyStepsFails`); the run record counts transients and CPU per constraint table (liberty/typ/arcdelay_typ.run.json: 184 points, 2576 transients, 4660 s; sg13g2_sdfbbp_1: 832 points, 11900 transients, 57711 s, liberty/typ/arcdelay_typ.sdfbbp.run.json) | held (budget over the §9 target, pending `project:budget:constraints`) |
| B3 | the 81-point grid cannot fit in 20 CPU-min | the DC fold seeds each search; the grid is made by `make library` outside CI and CI re-simulates the five fixed points (`make sense-check`, 0.01 mV, 1e-4 relative; comparison test `Grid.CsvRoundTripAndComparisonJustPastEachLimit`); the grid's measured CPU time is in reports/sensor-grid.run.json and over the §9 target of 60 CPU-min (section 4) | held (budget over target, stated) |
| B4 | fault builds that re-characterise | a fault's build rewrites only what its catching check reads: `make relib` rewrites the committed libraries from themselves with the current skeletons (`arcdelay liberty --from-lib`, no simulation; `IcgFromLib.TheCommittedTypLibraryRewritesToItself`), the build of the fault lgcp_wrong_level; delvto_sign_swap builds only the SPICE fact tests (`make spice-facts`); the scan-when fault scan_when_inverted runs the skeleton sensitisation test (`make sensitisation`), which reads skeletons only; signoff's faults check catches all three (CI run at commit d1d9fab: 3 of 3, 972 s on 2 cores). Architecture §8.6 also names signoff arcs on the rewritten Liberty for this fault: with the store keyed by `when` (case 2) a skeleton whose `when` is inverted finds no committed table, so the rewritten Liberty leaves the group out and there is nothing for the arcs check to fail on; that second catch is not built | held (the arcs-check catch of scan_when_inverted not built) |
| B5 | direct runs, RO study and SPICE tests had no budget line | the unseen-point direct runs are a fixed sample counted by the gate (`make unseen-gate`: transients and CPU in its report; doc/die-corner.md §2); SPICE tests counted in CI (section 5) | held |

## 3. Second review

Each case was read against the plan and, where a part is built, against the code. The result of
each case is given in the state column.

| case | where | what it says, in short | held by | state |
|---|---|---|---|---|
| 1 | §7.3, eqs. (5), (6) | data arriving just after the opening edge gives a_Q = a_D + d(D→Q), earlier than t_o + d(EN→Q) | the rule a_Q = max(t_o + d(EN→Q), a_D + d(D→Q)) for every a_D ≤ t_c − t_su, with hand cases just before and just after opening, unequal delays in both orders; pending `project:calculator:latch-arrival` | rule (calculator not built) |
| 2 | §6.6 with §6.5 | a store keyed without `when` merges sdfbbp_1's two SCE setup groups | `liberty::ArcKey` holds cell, pin, related_pin, timing_type and `when`; a skeleton or library with two equal keys is an error. Tests: `LibertySkeleton.WhenPairIsTwoArcsAndEqualKeysFail`, `LibertyWriter.RoundTripKeepsEveryNumberAndWhen`. sg13g2_sdfbbp_1's SCE setup_rising and hold_rising when "D&!SCD" and when "!D&SCD" are four timing groups with their own tables in liberty/typ/arcdelay_typ.lib and liberty/die/arcdelay_die.lib (run records liberty/typ/arcdelay_typ.sdfbbp.run.json, liberty/die/arcdelay_die.sdfbbp.run.json) | held |
| 3 | §5.5 against §5.2 | a die file without the governing stored value lets dlhq_1's inversion take the wrong branch | the die file carries `governing` (0 or 1), required for every latch: a file without it, or with another value, fails (`Die.EveryGarbledCaseFailsNamingFileAndLine`; cases tests/cases/dies/bad/missing_governing.toml, governing_2.toml); the branch-wise solve takes the die's governing branch (`Newton.BranchWiseSolvesOnTheGoverningBranch`). The held-out points are inverted through the same die record (`fit::locate_die`, used by `arcdelay locate` and by the gate), built from each grid row with its governing value | fixed |
| 4 | §6.5, §7.4 | no recovery or removal arcs for RESET_B and SET_B of dllrq_1 and sdfbbp_1 | sg13g2_dllrq_1: RESET_B recovery_rising and removal_rising to GATE_N in its skeleton, benches with the capture and keep criteria (doc/characterisation.md §3.2), tables at typ and die. sg13g2_sdfbbp_1: RESET_B and SET_B recovery_rising and removal_rising to CLK, measured in the side states where the release changes the stored value (doc/characterisation.md §11.6), tables at typ in liberty/typ/arcdelay_typ.lib; at the die corner not run (pending rows `project:leftout:die/sg13g2_sdfbbp_1/{RESET_B,SET_B}/CLK/*`). The calculator's checks: pending `project:calculator` | held for dllrq_1 and for sdfbbp_1 at typ; open for sdfbbp_1 at die and the calculator |

Keying the store by `when` (case 2) bears on the planted fault "scan select inverted in the when
strings" (§8.6, B4): a skeleton whose `when` is inverted no longer finds its committed tables,
so the arc is left out of the rewritten Liberty rather than written with the wrong state. The
fault's catching command is the skeleton sensitisation test (§6.3), which does not depend on the
store; the choice between a `when` key and a fixed group name is to be made with sdfbbp_1.

## 4. Review of the first landed work

| id | finding (short) | held by | state |
|---|---|---|---|
| R1 | the reproduction sample was compared by the project's own copy of signoff's rebuilt check | `chr::compare_arc`, `arcdelay reproduce` and the tests `Reproduce.*` are gone; `make library` writes liberty/typ/arcdelay_typ_sample.lib, `make reproduce` writes build/reproduce/typ/arcdelay_typ_sample.lib, and signoff/arcdelay.toml's `[[rebuilt]]` compares them on every CI run | held |
| R2 | a unit test ran OpenSTA and Yosys on a written library: a copy of signoff's liberty check | `LibertyTools.StaAndYosysReadASampleWithoutWarnings` removed; signoff's liberty check reads the committed libraries; the writer's own tests stay (`LibertyWriter.RoundTripKeepsEveryNumberAndWhen`, `LibertyWriter.MissingTablesAndDataAreLeftOutAndListed`) | held |
| R3 | `arcdelay locate` answered through the uncalibrated dlhq_1 pair without a word | `fit::check_die` refuses a pair whose held-out gate misses on the grid in use, naming the pair, its misses of 56 and its largest error: `Cli.LocateAnswersOnlyThroughACalibratedPair` (die_a locates; die_a-dlhq1.toml is refused), `CheckDie.UncalibratedPairIsRefusedNamingItsHeldOutResult` (one planted miss of 1.02 mV refuses, 0.98 mV does not) | held |
| R4 | the unseen-point gate cannot see a location error | the gate is said to hold tables, interpolation and characterisation, not location; its report gives the most sensitive sampled tables' change in % per mV of each axis (eq. D3) and the location error at which each would reach its bound (doc/die-corner.md §2.2; `Unseen.SensitivityPlaneRecoversAHandPlane`) | held |
| R5 | `arcdelay run --die` skipped the checks of `locate`; both compared with a constant 0.45 V | V_RO is a column of reports/sensor-grid.csv (`Grid.VroIsReadAsDataAndMustBeOneValue`, `Grid.GarbledCsvFailsNamingTheLine`); `fit::check_die` holds every check of a die against a grid and `locate` and `run` call it: `Cli.RunAndLocateRefuseTheSameDies` (the same message from both on seven refused or garbled dies, and `run` writes nothing), `CheckDie.EachCheckFailsJustPastItsLimit`; `sense check` and `sense die` take V_RO from the grid | held |
| R6 | a dfrbp_2 die governed by stored 0 was located as if governed by 1 | `fit::check_die` refuses a governing value with no fitted surface, naming it: tests/cases/dies/refused/dfrbp2_governing_0.toml in `Cli.RunAndLocateRefuseTheSameDies`, and `CheckDie.EachCheckFailsJustPastItsLimit` | held |
| R7 | `RetentionSpice.FoldAgreesWithTransientAtZeroPoint` could not fail on a censored value | the test now requires the search's one trial to lie at V_floor and pass, and runs a second trial at 0.30 V (`sense::trial_job`) that must keep the value | held |

An accuracy gate never stands on the pending list with a reason other than "not built yet":
`scripts/check-pending-gates.sh` runs in CI (`Scripts.PendingGateRowsMayOnlySayNotBuiltYet`).
`make library` refuses a work tree with uncommitted changes under src/, decks/ or cells/
(`scripts/require-committed.sh`, `Scripts.RequireCommittedRefusesADirtyTree`).

## 5. Findings from the runs of the sensors

The runs that built the sensors found faults in the plan that neither review had. Each row has
its run and its fix; "The sensors as built", section 3, gives the same rows with more figures.

| id | finding | failing case (run) | fix | held by | state |
|---|---|---|---|---|---|
| S1 | the fold criterion v(node)/V_DD = 0.5 misreads both latches | below the bistability limit both nodes sit high (dlhq_1 at (0, 0): 0.65 and 0.78 of V_DD); the 0.5 rule makes stored 0 fold (dlhq_1 90.56 mV, dfrbp_2 56.58 mV) where the transient keeps it to V_floor, and misses dlhq_1 stored 1, lost below 83.76 mV (DC-sweep probe decks outside the repository, not re-run, and `arcdelay retention`, zero point) | fold where v_h − v_l changes sign, doc/sensors.md eq. (R2) | `RetentionSpice.FoldAgreesWithTransientAtZeroPoint` | held |
| S2 | the transient V_DR depends on ramp, hold and step bound | 100 ns ramps and 20 µs hold: dlhq_1 stored 1 fails at 84.5 mV and passes at 84.0 mV; 20 ms hold: (+20, +20) dlhq_1 stored 0 moved more than 0.01 mV when the hold was doubled; step bound 100 µs: dfrbp_2 V_DR,1 read 135.551 mV against 135.474 mV | 1 ms ramps, 100 ms hold, 20 µs step bound; the doubled-hold check on the five fixed points | `RetentionDecide.DoubledHoldMustNotMoveTheResult`; `make sense-check` on the five fixed points | held |
| S3 | a descent of four 1 mV steps cannot reach a failure where the DC fold misleads | dlhq_1 at (−20, +20) stored 1: fold 87.59 mV, transient 77.80 mV | 4 mV steps after the first four, until a failure or V_floor | `RetentionDecide.NoFailureBelowTheLowestPassIsNoBracket` (the rule that makes a short descent fail rather than pass) | held |
| S5 | dlhq_1's Q node, unloaded, stops ngspice at the ramp's corner | "timestep too small" on node q at (−10, +10) and (+5, +20) (first grid run) | Q carries 1 fF; the dlhq_1 column re-run | reports/sensor-grid.dlhq1.run.json (no ngspice failure in 81 points) | held |
| S6 | dlhq_1 is not a usable retention sensor on this kit | stored-1 survival not monotonic at 10 of 81 points; V_DR,0 bracketed at 8 of 25 fit-set points; the pair misses 54 of 56 held-out points (reports/fit.md) | none yet: the default pair (dfrbp_2 master and ring) carries the gate; dlhq_1's failures and misses stand in signoff/pending by name | `RetentionDecide.NonMonotonicSurvivalFails` (a non-monotonic search gets no number) | open |
| S4 | the architecture's §4.5 V_DR,0 probe figures are the 0.5-rule readings of S1 | stored 0 at (0, 0) is censored in both latches | the grid stores the transient results and the folds side by side | reports/sensor-grid.csv | held |

## 6. Findings from the runs of the characteriser

| id | finding | failing case (run) | fix | held by | state |
|---|---|---|---|---|---|
| C1 | the seeded bracket of architecture §6.4 (a corner after typ: typ's value widened by 10 % and 20 ps) does not hold the die corner's constraints, and it spoils the capture reference | `arcdelay characterise --corner die --die tests/cases/dies/die_a.toml --seed-corner typ` at commit de05ecc (2933.5 s of ngspice CPU, 2 workers): 7 of 184 constraint points failed to prove their seeded bracket. dlhq_1 D hold_falling rise_constraint moved from −41.75 ps (typ) to −27.58 ps at (index_1[0], index_2[2]) and from −20.25 ps to above +1.8 ps at (index_1[0], index_2[3]): with a 2.5 ns related slew a few mV of threshold shift move the closing point by tens of ps. And where the seeded clean end lies near the constraint, its D→Q delay, the reference of the 1.1 × pushout criterion, is itself pushed out (dlhq_1 setup at (index_1[0], index_2[2]): 177.5 ps at the seeded clean end), which loosens the criterion | the die corner uses the characteriser's own bracket, proved at both ends, like typ; no seeding (the seeded bracket saved 2 to 4 of 14 transients a point) | the die library's run record (every point with its 12-step bracket) | held |
| C2 | the flip-flop delay bench measured its first clock edge before the write edge had settled at large loads: the operating point of the unforced flip-flop may hold IQ at 1, and the write edge at 0.2 ns then moves the output, which at 0.3 pF needs several ns | `arcdelay characterise --corner die --die tests/cases/dies/die_a.toml --cells sg13g2_sdfbbp_1` at commit 7579be9 (liberty/die/arcdelay_die.sdfbbp.run.json): CLK→Q at (index_1[0], index_2[6]) started at 0.2572 V and CLK→Q_N at (index_1[0], index_2[5]) at 1.057 V (side states where SCE moves), against 0.12 V allowed; both arcs not built. At typ the operating point held IQ at 0 and every start lay within 27.3 mV of its rail | the first measured edge starts no earlier than 0.3 ns and 15 kΩ × C_L after the write edge ends (commit 5c92a22; below 66.7 fF unchanged); the die corner's two clock arcs re-run with it at commit da92cbf (`--keep`, liberty/die/arcdelay_die.sdfbbp-clk.run.json: 588 points, 0 not built) | `FlipFlopDeck.TheFirstMeasuredClockEdgeWaitsForTheWriteEdgeToSettle`; the start-level check of every delay point (10 % of the supply), which caught it | held |

