# The sensors as built

This document describes the ring oscillator and the retention search as the code builds them
(src/sense/, decks/ring.sp, decks/retention.sp, decks/stage_delay.sp), where they follow the
architecture (§4) and where they depart from it, with the figures that made each choice.

## 1. Ring oscillator

Nineteen sg13g2_inv_1 in a ring (x0 … x18, each loaded by the next), supply V_RO, started by
`.ic v(n0)=0`. With t_a and t_b the N_s-th and (N_s + N_c)-th rising crossings of v(n0)
through V_RO/2,

    F = N_c / (t_b − t_a)                                                                (R1)

| setting | value | reason |
|---|---|---|
| N_s, N_c | 2, 2 | at 0.40 V, N_s = 2 and N_c = 1 gave F within 1.7e-6 of N_s = 3, N_c = 10 (a probe deck outside the repository, 1000 steps a period; not re-run) |
| step bound | T_exp / 1000 | 400 against 800 steps a period differed by 8.6e-4 (probe deck outside the repository, N_s = 3, N_c = 10); 1000 against 2000 by 2.9e-5 (test `Ring.StepHalvingAgrees`, product counts) |
| window | (N_s + N_c + 2) · 1.5 · T_exp | holds t_b for any period up to 2 T_exp, the bound of `ring_result` |
| T_exp | the zero point's ring period | the chain: one stage's t_pd → 2·19·t_pd → a ring run at (0, 0) (`zero_point_period`) |

Hand check (§8.3): at 0.40 V one stage gives t_pd = 5.550 ns, so 2·19·t_pd = 210.9 ns, and
the ring's period is 240.8 ns, 1.14 times that (test `Ring.HandPeriodFromOneStage`, bound 20 %;
the stage bench's driver is an ideal ramp, which switches faster than a ring stage).

## 2. Retention voltage

### 2.1 The test of one supply

A stored value v is written through the pins at 1.20 V (dfrbp_2: CLK low, D = v, then CLK
high; dlhq_1: GATE high, D = v, then GATE low; D then goes low). The supply ramps down to V in
t_ramp, holds for t_hold, and ramps back in t_ramp; every input that is high follows the supply
(B sources v(VDD)·enable), every low input stays at 0 V. The value survives when both storage
nodes end within 10 % of the 1.20 V rail of their pre-ramp values.

### 2.2 The DC fold

The supply is swept down (0.1 mV steps) from the stored state (`.nodeset` on the two nodes,
inputs in the hold state). With v_h the node that is high in the stored state and v_l its
complement, the fold is the first supply where

    s(V) = (v_h − v_l) / V_DD                                                            (R2)

crosses zero: the pair has flipped. A value whose s never crosses zero does not fold. The DC
fold is the first estimate of the search and the second simulation of §4.2.

### 2.3 The search

| step | rule | count |
|---|---|---|
| start | V_f + 2 mV (V_f the fold); a value that does not fold is tried at V_floor = 10 mV | 1 |
| descent | 1 mV steps, then 4 mV steps, until the first failure or V_floor | ≤ 4 + 40 |
| bisection | between the last pass and the first failure, to a bracket of 0.01 mV | ≤ 10 |
| checks | the bracket's upper end + 0.005 mV passes, its lower end − 0.005 mV fails | 2 |
| doubled hold (five fixed points) | from 0.02 mV outside the bracket, bisection with 2 t_hold; the result moves by less than 0.01 mV | ≤ 12 |

The result V_DR,v is the lowest passing supply; it stands only when every pass lies above every
failure, the bracket is at most 0.01 mV, and (where run) the doubled hold agrees. A value that
passes at V_floor is the censored result "V_DR,v < V_floor". V_DR = max(V_DR,0, V_DR,1), a
censored value counting as below V_floor (`sense::combine`).

| setting | value |
|---|---|
| t_ramp | 1 ms each way |
| t_hold | 100 ms |
| step bound | 20 µs (t_ramp / 50) |
| survival tolerance | 10 % of 1.20 V |
| output load | dlhq_1's Q carries 1 fF; dfrbp_2's Q and Q_N are unloaded |

## 3. Where the build departs from the architecture

Each row gives the run that showed it. The design review table holds the same
findings as S1 to S6.

| # | architecture | what the runs showed | as built |
|---|---|---|---|
| 1 | §4.2: the fold is where v(node)/V_DD crosses 0.5 | below its bistability limit each latch has one state with both nodes high: dlhq_1 at (0, 0) qint/V_DD ≈ 0.65, qint_b/V_DD ≈ 0.78; dfrbp_2 net4/V_DD ≈ 0.76, net6/V_DD ≈ 0.93 (DC-sweep probe decks at the zero point, outside the repository; not re-run). By the 0.5 rule dlhq_1 stored 0 "folds" at 90.56 mV and dfrbp_2 stored 0 at 56.58 mV, yet both survive in transient down to V_floor; dlhq_1 stored 1 never crosses 0.5 yet is lost below 83.76 mV | fold by the sign of v_h − v_l, eq. (R2); at (0, 0): dfrbp_2 stored 1 folds at 135.466 mV (transient 135.474 mV), dlhq_1 stored 1 at 83.741 mV (transient 83.764 mV with t_hold = 20 ms), stored 0 of both does not fold and is censored (test `RetentionSpice.FoldAgreesWithTransientAtZeroPoint`) |
| 2 | §4.2: t_hold not set | dlhq_1 stored 1 at (0, 0) with 100 ns ramps and 20 µs hold: fails at 84.5 mV, passes at 84.0 and 83.5 mV, fails at 83.0 mV (not monotonic); with 1 µs holds it survives down to 80 mV. With 1 ms ramps and 20 ms hold, V_DR,0 of dlhq_1 at (+20, +20) moved by more than 0.01 mV when the hold was doubled | 1 ms ramps, 100 ms hold, and the step bound set by the ramp (20 µs): with the bound at t_hold/1000 = 100 µs, dfrbp_2's V_DR,1 at (0, 0) read 135.551 mV instead of 135.474 mV (`arcdelay retention`, both settings) |
| 3 | §4.2: the descent from V_f + 2 mV in fixed steps; §9 counts ≤ 4 descent transients | dlhq_1 at (−20, +20), stored 1: DC fold 87.59 mV, transient V_DR,1 77.80 mV; four 1 mV steps never reached a failure | after four 1 mV steps, 4 mV steps until a failure or V_floor (at most 40) |
| 4 | §4.5: probe columns dfrbp_2 V_DR,0 and dlhq_1 V_DR,0 | these are the 0.5-rule readings of row 1; at (0, 0) both stored-0 values are censored in transient | the grid stores V_DR,0, V_DR,1, the governing value and the fold of each (reports/sensor-grid.csv) |
| 6 | §4.2: no output load given | with dlhq_1's Q unloaded, ngspice stopped with "timestep too small" on node q at the start of the ramp back up at (−10, +10) and (+5, +20) (first grid run) | Q carries 1 fF; the dlhq_1 column was re-run with it (reports/sensor-grid.dlhq1.run.json): no ngspice failure |
| 7 | §4.2, §5.1: dlhq_1 inverted branch-wise | in the re-run, dlhq_1 stored 1 fails at 10 of 81 points because survival is not monotonic at the 0.005 mV scale near its result (e.g. (−20, −15): fails at 83.98450 mV, passes at 83.97950 mV); V_DR,0 is bracketed at only 8 of the 25 fit-set points, too few for eq. (3) | the points stand failed, with no number (signoff/pending, project:sensors:dlhq1/...); the dlhq_1 pair misses 54 of 56 held-out points (reports/fit.md section 6) |
| 5 | §3.1: one ngspice job a grid point | one job a grid point and sensor (ring, dfrbp_2, dlhq_1): each transient then simulates only its own sensor's devices | three jobs a point, merged by point (`sense::assemble_rows`) |

## 4. Cost

| run | ngspice CPU | wall | record |
|---|---|---|---|
| 81-point grid, all three sensors (first run, dlhq_1 unloaded) | 11,358 s (189 min) | 27.6 min, 8 workers | reports/sensor-grid.run.json |
| dlhq_1 column re-run with the 1 fF load | 5,092 s (85 min) | 12.2 min, 8 workers | reports/sensor-grid.dlhq1.run.json |
| ring-supply study | about 12 s a ring run at every supply | 3.4 min, 8 workers | reports/ring-supply.md |
| five fixed points with the doubled-hold search (`make bench`, commit 466536ca937f) | 1,057 s: dfrbp_2 570 s, dlhq_1 424 s, ring 63 s | 3.3 min, 8 workers | build/bench/fixed.run.json (not committed) |
| CI's `make sense-check` (the same five points) | 944 s | within `.ci/run`'s 11.3 min wall, 8 cores | the CI log |

The §9 target for the grid is 60 CPU-min; the grid is about three times over it (it stands in
signoff/pending as project:budget:sensor-grid). At the zero point one retention search of
dfrbp_2 took 69 s and of dlhq_1 41 s of ngspice CPU with the 100 ms hold (`arcdelay retention`).
