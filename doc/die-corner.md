# The die corner and the unseen-point gate as built

This document describes the second corner of the libraries, at the default die's estimated
point, and how its tables are held at a point the fit never saw: delay and slew by signoff on
the twins at the die's true offsets, constraints by the project's unseen-point gate (architecture
§6.7, §8.2). Figures name the run that made them.

## 1. The die corner

### 1.1 Location

`make library-die` locates the default die, tests/cases/dies/die_a.toml, on the committed grid
(reports/sensor-grid.csv) through `fit::check_die` and the Newton solve (the same path as
`arcdelay locate`), and characterises every built cell there with DELVTO:

    ΔV_TH,p = p̂,   ΔV_TH,n = n̂   (the estimate of die_a; section 3)                     (D1)

The library's header comment names the die file, the grid and the point; `arcdelay liberty --die`
locates the die again and refuses a store characterised at another point (1e-12 V).

### 1.2 The netlists signoff simulates

signoff cannot `alter` DELVTO, so at both corners it simulates the series-gate twins of
architecture eq. (1), written by `make twins` before signoff:

| corner | library written at | netlist signoff simulates |
|---|---|---|
| typ | (0, 0) | build/typ/CELL.sp: the kit's subcircuit with 0 V gate sources |
| die | (p̂, n̂) of eq. (D1), the estimate | build/die/CELL.sp at die_a's true offsets (p, n) |

signoff/arcdelay.toml names them with `[library] netlist = "build/{corner}/{cell}.sp"`. The die
twins take their offsets from tests/cases/dies/truth.csv (`arcdelay twin --truth
tests/cases/dies/truth.csv --die-name die_a`), which refuses a missing file or row
(`Cli.TwinAtTrueOffsetsRefusesAMissingFileOrRow`). Only this command and the unseen-point gate
read that file.

So signoff's arcs check at the die corner compares the library, made with DELVTO at the
estimate, with direct runs at the truth, on and off the grid, through netlist code apart from
the DELVTO writer. This is the project's check of delay and slew at unseen points, and we write
no comparison of our own beside it. The location error of die_a, (+0.055, −0.098) mV, moves a
delay by far less than the 5 % bound, so the check sees the tables, their interpolation and the
DELVTO characterisation, not the location; the inversion gate holds that. The twin and DELVTO
writers are the same function of the offsets (`SpiceFacts.DelvtoMatchesTwin*`).

### 1.3 Brackets

The constraint points of the die corner use the characteriser's own bracket, proved at both ends
("The characteriser as built", section 6.5), as at typ. The seeded bracket of architecture §6.4
was tried and dropped (the design review table, finding CH1).

### 1.4 Structure

The typ and die libraries differ only in their tables, pin capacitances and the library's name:
`Corners.TypAndDieLibrariesHaveTheSameStructure` compares every group, argument and non-numeric
attribute of the two committed files; `Corners.SignatureSeesStructureNotNumbers` shows that the
comparison sees a lost timing group, a changed timing_type and a changed `when`, and not a table
value.

## 2. The unseen-point gate

### 2.1 Sample and bound

`make unseen-gate` (`arcdelay unseen-gate`, src/char/unseen_run.cpp) holds the constraint tables
of each written die library. It takes die=library pairs (`make unseen-gate` gives
`--library die_a=liberty/die/arcdelay_die.lib --library die_b=liberty/die_b/arcdelay_die_b.lib`)
and a fixed sample. die_b's library carries only the groups of the timed paths, which its leading
comment lists (`liberty::carried_groups`); the groups it does not carry are not sampled, so die_b
gives the setups of sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_lgcp_1 and sg13g2_slgcp_1 (SCE's group,
where a whole library gives GATE's):

| part | rule |
|---|---|
| timing groups | for each cell and each constraint class of its skeleton (setup, hold, recovery, removal, pulse width), the group with the fewest side states, ties in skeleton order; a group that signoff/pending lists as left out of that library (`project:leftout:die/...`, or `project:leftout:typ/...`, which is absent at every corner) is not taken |
| table | the group's rise_constraint, or its fall_constraint where it has none (a low pulse) |
| G, on the grid | (index_1[1], index_2[1]) of CONSTRAINT_4x4 = (0.51636, 0.51636) ns; a pulse: index_1[1] |
| O, off the grid | the centre of (index_1[0..1], index_2[0..1]) = (0.26748, 0.26748) ns; a pulse: 0.26748 ns |
| estimate | read from the written library file (src/liberty/read_tables.h): the entry at G, which must lie on the table's own index, and the bilinear interpolation of eq. (L1) at O |
| truth | the characteriser's search (its bench, criteria, bracket and search) in every side state of the group, and for a recovery or removal from both histories, the larger value taken as the table takes it, on the twin at the die's true offsets |
| bound | \|estimate − truth\| ≤ 5 ps |

Every value is judged before the verdict. A group or table missing from the written library, a
grid point that is not on the table's index, a die without a row in the truth file, a failed or
missing side state of a twin run and an empty sample are all misses, never skips (`Unseen.*`). A
miss fails CI and names the die, group, table, point, both values and the error. The gate never
stands on the pending list.

### 2.2 The two arms

The two arms share no table code. The estimate never passes through the characteriser: it is the
number in the library file. The truth runs on the twin netlist: the characteriser's decks take a
subcircuit of the same name and ports in place of the kit's `.include`
(`CharOptions::netlist`, `spice::cell_netlist`), and such a bench carries no DELVTO alter and
refuses a shift (`TwinBench.HasNoAlterAndRefusesAShift`). A fault of the DELVTO writer (swapped
signs, a shift not applied) therefore moves the library and not the truth.

What the arms do share is the bench's criteria and search. Those are held apart by signoff's
arcs check, which requires each constraint to work at its table value and fail 30 % short of it.

Two SPICE tests hold the netlist switch on sg13g2_dlhq_1 D setup_falling (rise_constraint) at
(0.0186, 0.0186) ns, on a narrow bracket of the characteriser's 0.25 ps lattice (9 transients a
search):

| test | result |
|---|---|
| `UnseenSpice.TwinAtZeroOffsetsAgreesWithTheKitCell` | 96.500 ps through the kit's cell and on the twin at (0, 0) |
| `UnseenSpice.TwinAtAnOffsetMovesTheValueAsDelvtoDoes` | 96.500 ps at (0, 0); 98.250 ps at (+20, −20) mV both by DELVTO and on the twin (bound 0.5 ps; 98.000 ps with the 0.75 ps step bound before the step-halving study) |

The offsets of the second test differ in sign, so it also sees a DELVTO writer that swaps them:
in a copy with the planted patch delvto_sign_swap (commit 9005282) DELVTO gave 95.250 ps against
the twin's 98.000 ps, and the test failed.

### 2.3 Sensitivity

A threshold shift of a few mV moves a constraint by a few ps, so the bound says little about
location. The report therefore picks the sampled table whose value at G moves most between the
typ library and the die library, per mV of the die's estimated point, and fits the plane

    v(p, n) = v0 + a·p + b·n                                                              (D3)

through the typ library at (0, 0), the die library at the estimate, the judged twin run at
die_a's truth and twin runs at die_b's and die_c's true offsets (run for this figure alone, not
judged, where no judged twin gives the table). It gives a and b in ps per mV, and the location error, in each axis alone and along the
gradient, at which the table's own change would reach 5 ps.

## 3. Figures

### 3.1 The default die's point

| die | located (p̂, n̂) (mV) | true (p, n) (mV) | run |
|---|---|---|---|
| die_a | (+7.355, −12.198) | (+7.300, −12.100) | `arcdelay locate tests/cases/dies/die_a.toml` on reports/sensor-grid.csv |

### 3.2 Characterisation at the die corner

The die library holds every timing group of the six cells but nine of sg13g2_sdfbbp_1's, which
miss between index points on the 6 × 6 grid and are left out ("The characteriser as built",
section 2.2; signoff/pending, project:leftout:die/...). Its tables come from ten runs, the newest
of a group standing:

| run record | what it made | points | transients | ngspice CPU (s) | wall (s), workers |
|---|---|---|---|---|---|
| arcdelay_die.delay.run.json (commit d718bd4, tree marked dirty) | every delay, slew and capacitance table of the six cells, on the added grid | 11880 delay, 225 capacitance | 12105 | 13827 | 3593, 8 |
| arcdelay_die.constraints.run.json (named commit 00887c2, see below) | every constraint table of the five sequential cells on the 6 × 6 constraint grid, with the current search | 3264 | 34515 | 26800 | 3730, 8 |
| arcdelay_die.constraints.ramps.run.json (programme of commit 00887c2, named 9d5edff) | sdfbbp_1 D setup_rising "!SCE&RESET_B&SET_B" and SCE hold_rising "!D&SCD&RESET_B&SET_B" again, with the times on the 1 fs grid | 216 | 2284 | 2431 | 1609, 2 |
| arcdelay_die.hold.run.json (commit 9477053) | the hold tables of the two clock gates ("The characteriser as built", section 5.2), and sdfbbp_1's from two histories, since made again | 1080 | 11035 | 8731 | 1377, 7 |
| arcdelay_die.setup-hold.run.json (commit 68811de) | the setup and hold tables of sdfbbp_1, every history of "The characteriser as built", section 6.4 | 2592 | 26794 | 24895 | 3213, 8 |
| arcdelay_die.latch-capture.run.json (commit 70eb64c) | the setup tables of both latches and dllrq_1's recovery, with the reference of "The characteriser as built", section 5.1 | 216 | 2402 | 570 | 102, 8 |
| arcdelay_die.constraints.grid14x12.latches-gates.run.json (commit 38e0d55, tree marked dirty) | every constraint table of the latches and clock gates on the 14 × 12 grid of "The characteriser as built", section 2.2 | 4144 | 37366 | 10100 | 1366, 8 |
| .grid14x12.sdfbbp-set-recovery (the same) | sdfbbp_1 SET_B recovery_rising on that grid | 1344 | 12134 | 17436 | 2364, 8 |
| .grid14x12.sdfbbp-pulse (the same) | sdfbbp_1's CLK and RESET_B pulse widths on its 7 points | 224 | 2235 | 593 | 79, 8 |
| .grid14x12.sdfbbp-sce-setup-d (the same) | sdfbbp_1 SCE setup_rising "D&!SCD&RESET_B&SET_B" on the 14 × 12 grid | 672 | 5776 | 6236 | 862, 8 |

The last four ran at commit 38e0d55 with die_b's new library and record copied into the tree,
which no die_a run reads. At the points of the 6 × 6 grid that both hold (6 for a pulse width),
each of their tables equals the one it replaced to the last digit.

The constraint run started at commit 7d05de1 and wrote its record after commit 00887c2, whose
name it carries; the two differ only in the 1 fs grid of the ramps' times ("The characteriser
as built", section 6.3). Three points of that run failed, each with "Timestep too small; time =
1.1e-09, timestep = 3.75e-24": rise_constraint (index_1[1], index_2[2]) of the two groups named
in the last row, in two and one side states. At that point T_c = 93.33 ps and T_r = 283.33 ps,
and the trial at sep = 95 ps = (T_r − T_c)/2 starts both ramps at the same time, which the
deck's arithmetic put a few ulps apart. The third run made both groups again with the times on
the 1 fs grid. The record of the second run reads "parts_not_built": 0 with its points_without_count
at 3: under `--arc` the count passed over constraint groups, which commit 3539355 repairs
(`CharacteriseRecord.AMissingPartCountsWhereItWasAsked`).

By class, the constraint run:

| class | searches | transients a search | ngspice CPU a transient (s) | ngspice CPU (s) |
|---|---|---|---|---|
| latch setup, hold | 288 | 10.2 | 0.35 | 1034 |
| latch recovery, removal (two histories) | 144 | 10.8 | 0.35 | 541 |
| latch pulse | 36 | 10.1 | 0.14 | 52 |
| clock gate setup, hold | 432 | 9.4 | 0.42 | 1697 |
| clock gate pulse | 60 | 9.9 | 0.15 | 90 |
| flip-flop setup, hold | 864 | 10.5 | 1.00 | 9094 |
| flip-flop recovery (two histories) | 576 | 11.8 | 1.56 | 10542 |
| flip-flop removal (two histories) | 576 | 10.8 | 0.49 | 3056 |
| flip-flop pulse | 288 | 10.1 | 0.24 | 695 |
| all | 3264 | 10.6 | 0.78 | 26800 |

That is 447 CPU-min for a corner's constraints against the 45 CPU-min line of architecture §9
(signoff/pending, project:budget:constraints), of which the flip-flop takes 390.

### 3.3 signoff at the die corner, twins at the estimate

These two runs simulated the die twins at the estimated point, as `make twins` wrote them then.
`signoff run signoff/arcdelay.toml --only liberty,logic,arcs,reference` on the five cells, at
79fdb42: liberty passed every item of the five
cells at both corners (the sdfbbp_1 presence items stand in pending); logic 10 of 10; arcs 194 of
194 (delays, slews, constraints, pulse widths and capacitances at typ and die). The reference
check does not compare the die corner with the kit (`unlike_kit`).

With sg13g2_sdfbbp_1 in both libraries, `signoff run signoff/arcdelay.toml` at commit 7070448:
SIGNOFF PASS; logic 14 of 14, arcs 300 of 300 (46 items of sdfbbp_1 at die: its six delay arcs,
slews, capacitances and the four SCE groups), liberty 44 of 44 ("The characteriser as built",
section 12).

### 3.4 The sign-swap fault at the die

A scratch run, not a [[fault]] entry (a fault's build must not re-characterise). In a copy of
the project at commit 9005282 with the planted patch delvto_sign_swap applied, sg13g2_inv_1 was
characterised at die_a's estimated point and written as a die library; the same was done with
the unpatched code for a control. Both were signed off on the twin at die_a's true offsets, by a
scratch configuration of that one cell at the die corner (`signoff run ... --only arcs`):

| library | arcs items | the item that moved |
|---|---|---|
| control | 9 of 9 pass | sg13g2_inv_1/die/delay/A-Y/rise/between: 392.7 ps in the table, 402.1 ps in ngspice (−2.3 %) |
| sign swap | 8 of 9 pass | the same item: 366.7 ps in the table, 402.1 ps in ngspice (−8.8 %, 20.1 ps allowed) |

The other items of the swapped library differed from ngspice by −3.2 % to +4.0 %. The earlier
scratch run, with the twins at the estimate, failed the same item by the same −8.8 %.

### 3.5 signoff at the die corner on the twins at the true offsets

`signoff run signoff/arcdelay.toml --only arcs -j 3` with the twins of `make twins` (die at
die_a's true offsets), commit 9005282: arcs 300 of 300, of which 142 at the die corner. Of the
92 die delay and slew items the largest use of its bound was 0.53
(sg13g2_sdfbbp_1/die/delay/RESET_B-Q_N/rise/between: 411.1 ps in the table, 422.2 ps in ngspice).

The full `signoff run signoff/arcdelay.toml` on the libraries of commit 297ae8f, with the twins
of `make twins`, passed arcs 320 of 320 at both corners, sg13g2_sdfbbp_1 whole at the die corner
among them ("The characteriser as built", section 12).

### 3.6 The unseen-point gate

`make unseen-gate WORKERS=2` (both libraries) at commit acacc3e (tree marked dirty: the libraries
of section 3.2 and die_b's on the 14 × 12 grid, being committed with this figure), with the
other six cores busy with a sweep. die_a's library gives 18 timing groups of five cells, its nine
left-out groups not sampled, so sdfbbp_1 has no removal group in the sample; die_b's gives 4:

| die | values | misses | largest use of the bound | transients |
|---|---|---|---|---|
| die_a | 36 | 0 | 0.220 | 1252, both dies |
| die_b | 8 | 0 | 0.060 | |
| sensitivity | | | | 28 |
| the gate | 44 | 0 | 0.220 | 1280, 545 s of ngspice CPU, 347 s wall |

Every grid point G agrees within 0.25 ps, one step of the search grid. At O, the centre of the
kit's first constraint interval, now between the added points 0.17 and 0.3 ns, the errors run
from −0.45 to +1.10 ps. The largest:

| die | group | table | library at O (ps) | twin at O (ps) | error (ps) |
|---|---|---|---|---|---|
| die_a | sg13g2_dllrq_1/GATE_N/GATE_N/min_pulse_width | fall_constraint | 270.101 | 269.000 | +1.101 |
| die_a | sg13g2_slgcp_1/GATE/CLK/hold_rising/!SCE | rise_constraint | −110.699 | −111.250 | +0.551 |
| die_a | sg13g2_dlhq_1/D/GATE/hold_falling | rise_constraint | −134.216 | −134.750 | +0.534 |
| die_a | sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising | rise_constraint | 25.000 | 24.500 | +0.500 |
| die_a | sg13g2_sdfbbp_1/SCE/CLK/hold_rising/D&!SCD&RESET_B&SET_B | rise_constraint | −131.202 | −130.750 | −0.452 |

On the 6 × 6 grid the same gate (commit e8b6ddc) found up to +3.22 ps at O (die_a's dlhq_1 D hold), and on the
kit's 4 × 4 grid 8 misses, up to +16.1 ps (section 2.2 of "The characteriser as built" gives the
study behind the added points).

The most sensitive table was sg13g2_dlhq_1 D hold_falling rise_constraint at G:

| source | (ΔV_TH,p, ΔV_TH,n) (mV) | value (ps) |
|---|---|---|
| typ library | (0, 0) | −171.750 |
| die_a library, at the estimate | (+7.355, −12.198) | −159.250 |
| die_a twin, at the truth | (+7.300, −12.100) | −159.250 |
| die_b twin, at the truth | (−16.400, +3.700) | −179.500 |
| die_c twin, at the truth | (+11.800, +17.200) | −183.500 |

| v0 (ps) | a (ps per mV) | b (ps per mV) | location error to miss 5 ps: p alone, n alone, along the gradient (mV) |
|---|---|---|---|
| −171.790 | +0.2735 | −0.8679 | 18.3, 5.8, 5.5 |

The gate took 1280 transients against the 400 of architecture §9 (signoff/pending,
project:budget:unseen-gate). It keeps the sample the architecture asks for.
