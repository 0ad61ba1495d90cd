# The die corner and the unseen-point gate as built

This document describes the second corner of the libraries, at the default die's estimated
point, and the accuracy gate that holds tables at an estimated point against transistor runs at
the die's true offsets (architecture §6.7, §8.2; issue 10). Figures name the run that made them.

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

| corner | offsets | netlist |
|---|---|---|
| typ | (0, 0) | build/typ/CELL.sp: the kit's subcircuit with 0 V gate sources |
| die | (p̂, n̂) of eq. (D1) | build/die/CELL.sp |

signoff/arcdelay.toml names them with `[library] netlist = "build/{corner}/{cell}.sp"`. The twin
writer is separate code from the DELVTO alter writer; both are the same function of the offsets
(`SpiceFacts.DelvtoMatchesTwin*`).

### 1.3 Brackets

The constraint points of the die corner use the characteriser's own bracket, proved at both ends
(docs/characterisation.md §3.4), as at typ. The seeded bracket of architecture §6.4 was tried and
dropped (project review table, finding C1).

### 1.4 Structure

The typ and die libraries differ only in their tables, pin capacitances and the library's name:
`Corners.TypAndDieLibrariesHaveTheSameStructure` compares every group, argument and non-numeric
attribute of the two committed files; `Corners.SignatureSeesStructureNotNumbers` shows that the
comparison sees a lost timing group, a changed timing_type and a changed `when`, and not a table
value.

## 2. The unseen-point gate

### 2.1 Sample and bounds

`make unseen-gate` (`arcdelay unseen-gate`, src/char/unseen_run.cpp) locates each default die
(die_a, die_b, die_c) on the committed grid, reads its true offsets from
tests/cases/dies/truth.csv (read by this gate only), and simulates a fixed sample at both:

| part | at the estimate | at the true offsets |
|---|---|---|
| delay arcs: for each kind (combinational, edge, clear or preset) the arc of the library with the fewest side states; then, for each cell without one, its arc with the fewest | the grid point G = (index_1[2], index_2[2]) and the four grid points around O | G and O = the centre of (index_1[1..2], index_2[1..2]) |
| constraints: one point a class, the classes in order of scarcity (recovery, removal, setup, hold, pulse), each from a cell that has not given one where there is one, then the fewest side states | the bisection of the rise_constraint at (index_1[1], index_2[0]) (a pulse: index_1[1]) | the same bisection |

The rule is fixed in the code (`chr::unseen_sample`, test `Unseen.SampleRuleInBothOrdersOfTheCells`).
It was sized to the count of architecture §9, at most 800 transients on the three dies, with five
cells (672 transients). With sg13g2_sdfbbp_1 the same rule takes its CLK→Q arc (6 side states) and
its RESET_B removal_rising (4 side states), and the gate takes 1146 transients (section 3.5); the
excess stands in signoff/pending as `project:budget:unseen-gate`. It takes every kind of delay arc
and every constraint class, and at least one table from each cell, but not every table of every
cell: the count does not allow it.

At the estimate, O is the bilinear interpolation of eq. (L1) (src/liberty/lookup.h, as OpenSTA's
table model). A value passes when

    |v_est − v_true| ≤ max(0.05 |v_true|, 2 ps)    (delay, slew)
    |v_est − v_true| ≤ 5 ps                         (setup, hold, recovery, removal, pulse width)   (D2)

Every value is judged before the verdict; a missing table value at the estimate, a failed direct
run and an empty sample are misses (`Unseen.*`). A miss fails CI and names the die, cell, arc,
table, point, both values and the error. The gate never stands on the pending list.

### 2.2 What it can see

A threshold shift over ±20 mV moves a delay by a few per cent, so the 5 % bound of eq. (D2)
cannot detect a location error; the held-out inversion gate does (architecture §5.4). The gate
holds the tables, their interpolation and the DELVTO characterisation against direct runs. Its
report gives, for the most sensitive sampled tables, the plane

    v(p, n) = v0 (1 + a p + b n)                                                          (D3)

fitted to the committed typ table at (0, 0) and the three estimates (a, b in % per mV), and the
location error in one axis at which the table's own change would reach its bound.

## 3. Figures

### 3.1 The default die's point

| die | located (p̂, n̂) (mV) | true (p, n) (mV) | run |
|---|---|---|---|
| die_a | (+7.355, −12.198) | (+7.300, −12.100) | `arcdelay locate tests/cases/dies/die_a.toml` on reports/sensor-grid.csv |

### 3.2 Characterisation at the die corner

| cells | transients by kind | ngspice CPU (s) | wall (s), workers | parts not built | run record |
|---|---|---|---|---|---|
| inv_1, dlhq_1, dllrq_1 | see the record | 5064.2 | 1432.7, 4 | 0 | liberty/die/arcdelay_die.run.json (commit 01f1b7b) |
| lgcp_1, slgcp_1 | see the record | 6863.0 | 2442.5, 3 | 1 | liberty/die/arcdelay_die.icg.run.json (commit 363012a) |
| sdfbbp_1: its six delay arcs, capacitances and the four SCE groups | delay 3724, capacitance 192, constraint 1852 | 13899.9 | 7756.4, 2 | 2 | liberty/die/arcdelay_die.sdfbbp.run.json (commit 7579be9) |
| sdfbbp_1: CLK→Q and CLK→Q_N again, the rest kept (`--keep`) | delay 588 | 1718.8 | 881.0, 2 | 0 | liberty/die/arcdelay_die.sdfbbp-clk.run.json (commit da92cbf) |

The two parts not built in the first sdfbbp_1 run are CLK→Q and CLK→Q_N: at the largest loads
the output did not start at its rail at the first measured clock edge (review finding C2). The
bench was repaired and the two arcs run again; the second run's store keeps every other part of
the first (`arcdelay characterise --keep`, `chr::keep_store_parts`). Of sg13g2_sdfbbp_1's 15
constraint groups, the die corner holds the four SCE groups; the other eleven were not run (the
whole cell's constraints cost about 16 CPU-h a corner at typ) and stand in signoff/pending as
`project:leftout:die/sg13g2_sdfbbp_1/...`.

The other part not built is one rise_constraint point of sg13g2_slgcp_1 GATE hold_rising (when "!SCE")
at (index_1[3], index_2[1]): ngspice stopped with "Timestep too small" at 5.987 ns. The timing
group is left out of the die library and stands in signoff/pending as
`project:leftout:die/sg13g2_slgcp_1/GATE/CLK/hold_rising/!SCE`.

### 3.3 signoff at the die corner

`signoff run signoff/arcdelay.toml --only liberty,logic,arcs,reference` on the five cells, with
the twins of `make twins` (issue-10 branch at 79fdb42): liberty passed every item of the five
cells at both corners (the sdfbbp_1 presence items stand in pending); logic 10 of 10; arcs 194 of
194 (delays, slews, constraints, pulse widths and capacitances at typ and die). The reference
check does not compare the die corner with the kit (`unlike_kit`).

With sg13g2_sdfbbp_1 in both libraries, `signoff run signoff/arcdelay.toml` at commit 7070448:
SIGNOFF PASS; logic 14 of 14, arcs 300 of 300 (46 items of sdfbbp_1 at die: its six delay arcs,
slews, capacitances and the four SCE groups), liberty 44 of 44 (docs/characterisation.md §11.10).

### 3.4 The sign-swap fault at the die

A scratch run, not a [[fault]] entry (a fault's build must not re-characterise): with the planted
patch delvto_sign_swap applied to a copy, sg13g2_inv_1 was characterised at die_a's estimated
point and signed off against the correct twins (`signoff run` of a scratch configuration,
`--only arcs`). One item of inv_1's nine at die failed: the rise delay between grid points (slew
951.9 ps, load 31.2 fF) gave 366.7 ps in the table against 402.2 ps in ngspice, −8.8 % (20.1 ps
allowed); the other delay and slew items differed from ngspice by −3.2 % to +4.0 %. The same
items pass on the committed die library.

### 3.5 The unseen-point gate on six cells

`make unseen-gate` in a CI run of a clean clone at commit d1d9fab (2 cores, `taskset -c 0,1`, while
other characterisation runs shared the machine), log of `.ci/run`:

| dies | values | misses | largest use of a bound | transients | ngspice CPU (s) | wall (s), workers |
|---|---|---|---|---|---|---|
| die_a, die_b, die_c | 147 | 0 | 0.341 (die_b inv_1 fall_transition off the grid: 103.479 ps in the table, 101.742 ps direct) | 1146 | 1986 | 1838, 2 |

The sdfbbp_1 values: CLK→Q cell_rise, cell_fall and both transitions at G and O on each die, the
largest error −1.059 ps (die_a cell_fall off the grid, 343.095 ps against 344.154 ps, 17.208 ps
allowed); RESET_B removal_rising at (index_1[1], index_2[0]): −185.250, −193.250 and −202.500 ps in
the tables at the three estimates, the direct runs within 0.250 ps of them.

