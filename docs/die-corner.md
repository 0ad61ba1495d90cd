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
| delay arcs: the first of each kind (combinational, edge, clear or preset) of each cell | the grid point G = (index_1[2], index_2[2]) and the four grid points around O | G and O = the centre of (index_1[1..2], index_2[1..2]) |
| constraints: one point a class, each class from a cell that has not given one where possible | the bisection at (index_1[1], index_2[0]) | the same bisection |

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
