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
| O1, L1 | a latch's preferred value cannot be bracketed; V_floor = 10 mV and the censored result | retention search (§4.2); pending `project:sensors:retention` | open |
| L2 | dlhq_1's governing value switches inside the square | branch-wise store and fit (§4.2, §5.1); pending `project:sensors:grid`, `project:fit:surfaces` | open |
| O4 | the two retention rows list storage nodes in opposite polarity | storage-node polarity test with the retention search; pending `project:sensors:retention` | open |
| L3 | held-out points on the edge land outside the square | Newton solve's 2 mV edge margin (§5.2); pending `project:fit:newton` | open |
| L5 | miss rule against accuracy gates | gate figures on every point before anything is left out (§8.2); pending `project:gate:held-out-inversion` | open |
| O2 | a falling ICG enable has no output edge | ICG criteria on GCLK (§6.4); pending `arcdelay:liberty:sg13g2_lgcp_1/typ/present` | open |
| O3, L4 | constraint side states where the pin does nothing; `when` on SCE | Boolean difference of next_state: `chr::sensitive` and its test `CharLogic.ExpressionsAndBooleanDifference` (SCE sensitive only where D ≠ SCD); skeleton sensitisation test with the scan cells; pending `arcdelay:liberty:sg13g2_sdfbbp_1/typ/present` | open (the Boolean difference is held; the cells are not built) |
| O5 | the SDC front end rejects ordinary SDC | the calculator's SDC commands (§7.1); pending `project:calculator` | open |
| B1 | CI overruns once every corner is counted | two tiers: `make library` writes the committed sample with a run record; CI runs `make reproduce` (one arc a cell, every table in full, 1 % or 0.5 ps) and signoff on the committed sample. Test of the comparison: `Reproduce.PassesWithinOnePercentOrHalfAPicosecond` | held for the Liberty at typ; the grid's reproduction is open (`project:sensors:grid`) |
| B2 | a constraint point counted as one transient | constraint benches (§6.4); pending `project:arcs:sg13g2_dlhq_1/D/setup_falling` | open |
| B3 | the 81-point grid cannot fit in 20 CPU-min | DC-fold seeding and `make library`; pending `project:sensors:grid` | open |
| B4 | fault builds that re-characterise | faults rewrite from committed tables: `arcdelay liberty` reads only stores, and `read_library_tables` reads a committed Liberty back (`LibertyWriter.RoundTripKeepsEveryNumberAndWhen`); the faults themselves are pending `project:fault:*` | open |
| B5 | direct runs, RO study and SPICE tests had no budget line | SPICE tests counted in CI (section 4); unseen-point runs pending `project:gate:unseen-points` | open |

## 3. Second review

Each case was read against the plan and, where a part is built, against the code. The result of
each case is given in the state column.

| case | where | what it says, in short | held by | state |
|---|---|---|---|---|
| 1 | §7.3, eqs. (5), (6) | data arriving just after the opening edge gives a_Q = a_D + d(D→Q), earlier than t_o + d(EN→Q) | the rule a_Q = max(t_o + d(EN→Q), a_D + d(D→Q)) for every a_D ≤ t_c − t_su, with hand cases just before and just after opening, unequal delays in both orders; pending `project:calculator:latch-arrival` | rule (calculator not built) |
| 2 | §6.6 with §6.5 | a store keyed without `when` merges sdfbbp_1's two SCE setup groups | `liberty::ArcKey` holds cell, pin, related_pin, timing_type and `when`; a skeleton or library with two equal keys is an error. Tests: `LibertySkeleton.WhenPairIsTwoArcsAndEqualKeysFail`, `LibertyWriter.RoundTripKeepsEveryNumberAndWhen` | held |
| 3 | §5.5 against §5.2 | a die file without the governing stored value lets dlhq_1's inversion take the wrong branch | the die file carries the governing value; it is required for branch-wise sensors and the held-out points are inverted through the same file format; pending `project:die:governing-value` | rule (die format not built) |
| 4 | §6.5, §7.4 | no recovery or removal arcs for RESET_B and SET_B of dllrq_1 and sdfbbp_1 | recovery and removal arcs in the skeletons, benches and calculator checks; pending rows `project:arcs:sg13g2_dllrq_1/RESET_B/*` and `project:arcs:sg13g2_sdfbbp_1/{RESET_B,SET_B}/*` | rule (cells not built) |

Keying the store by `when` (case 2) bears on the planted fault "scan select inverted in the when
strings" (§8.6, B4): a skeleton whose `when` is inverted no longer finds its committed tables,
so the arc is left out of the rewritten Liberty rather than written with the wrong state. The
fault's catching command is the skeleton sensitisation test (§6.3), which does not depend on the
store; the choice between a `when` key and a fixed group name is to be made with sdfbbp_1.

## 4. CI budget of the tests built so far

Measured on the session's machine (8 cores) by `make test` and `make reproduce`; the figures
are in the closing note of the issue that built them.
