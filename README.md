# zerooffset-arcdelay

A C++17 tool for sign-off engineers who do not trust the shipped IHP SG13G2 tables. From a
19-stage ring oscillator and latch retention voltages it is to locate a die in threshold space
(ΔV_TH,p, ΔV_TH,n), characterise the latch, clock-gate and scan cells there into Liberty, and
time latch-based and clock-gated paths with time borrowing. Every number comes from the
project's own ngspice runs on the kit's transistor netlists.

What is built now, and what is not, is listed row by row in `signoff/pending`. Built:
the job runner and deck writer (DELVTO alters and the series-gate twin), the Liberty reader and
writer, sg13g2_inv_1, sg13g2_dlhq_1 and sg13g2_dllrq_1 and the clock gates sg13g2_lgcp_1 and
sg13g2_slgcp_1 and the scan flip-flop sg13g2_sdfbbp_1 characterised at the zero-offset corner
with their delay arcs, setup, hold, recovery, removal and pulse widths
(`liberty/typ/arcdelay_typ.lib`; the characteriser as built is described in
`doc/characterisation.md`), the same cells at the default die's estimated point
(`liberty/die/arcdelay_die.lib`, signed off on the series-gate twins at the die's true offsets),
the timed paths' groups at die_b's estimated point (`liberty/die_b/arcdelay_die_b.lib`, signed off
the same way),
the between-point sweeps that hold every delay and slew table (`make between-points`,
`reports/between-points.md`), and the between-point sweep of the typ library's constraint tables
(`make between-constraints`), which holds sg13g2_sdfbbp_1 SET_B recovery_rising
on the 14 × 12 grid and has not yet swept the other tables' new intervals, while sg13g2_sdfbbp_1's
hold tables are still on the 10 × 11 grid (signoff/pending,
project:grid:constraints-round2); the same sweep holds every constraint table of the die
libraries within 5 ps at every centre (`reports/between-constraints.die/`), die_b's and most of
die_a's on the 14 × 12 grid, while nine groups of sg13g2_sdfbbp_1 that miss on die_a's 6 × 6 grid
are left out of its library (signoff/pending, project:leftout:die/...); the skeleton sensitisation
test of every constraint's `when` (`make sensitisation`), with the unseen-point gate that holds the die libraries' constraint tables
against the characteriser's constraint search on the twins at the true offsets (both described in
`doc/die-corner.md`), the kit-agreement report (`reports/kit-agreement.md`), and the
sensors: the 19-stage ring, the retention search on
the master latch of sg13g2_dfrbp_2 and on sg13g2_dlhq_1, the ring-supply study
(`reports/ring-supply.md`) and the 81-point sensor grid (`reports/sensor-grid.csv`), the
surfaces and the Newton solve that locate a die (`arcdelay locate DIE`, `reports/fit.md`); the
sensors as built are described in `doc/sensors.md`. The calculator times flip-flops, latches
with time borrowing, clock gates and outputs (`arcdelay time --lib L --verilog V --top T --sdc S`,
described in `doc/calculator.md`). The timed-path study compares it with SPICE and OpenSTA on
three latch-and-gate designs (`make path-gate`, described in `doc/timed-paths.md`; its report is
`reports/timed-paths.md`); it is not yet a gate of CI, because borrow misses SPICE by more than
5 ps on some latches (`signoff/pending`, project:gate:borrow).

## 1. Commands

    make run     installs what is missing, builds, and runs the main job on its embedded
                 default: locates the default die (tests/cases/dies/die_a.toml) on the
                 committed sensor grid, characterises sg13g2_inv_1, sg13g2_dlhq_1 and
                 sg13g2_dllrq_1 (its default; `build/cmake/arcdelay run --cells` takes others)
                 at its estimated point, writes their Liberty to build/main/liberty/, and
                 prints the timing report of tests/cases/paths/p1_two_latch with it
    make test    installs what is missing, builds, and runs the tests (ctest)

Both start from a fresh machine of this project's kind: `scripts/install-deps.sh` installs the
Debian packages (g++, cmake, libeigen3-dev, libgtest-dev, libcli11-dev, libfmt-dev,
nlohmann-json3-dev, libtomlplusplus-dev, tcl-dev) where they are missing, and fails if the
machine's own tools are absent.

Other targets: `make library` regenerates the committed reports, the Liberty at typ and its
reproduction sample (liberty/typ/arcdelay_typ_sample.lib) and the Liberty at the die corner
(liberty/die/arcdelay_die.lib) and at die_b's point (liberty/die_b/arcdelay_die_b.lib) with their run records (outside CI; it refuses uncommitted changes
under src/, decks/ and cells/); `make between-points` runs the between-point sweep of the committed libraries, and `make between-constraints` that of the typ library's constraint tables (hours of ngspice CPU, outside CI); `make twins`
writes the series-gate netlists that signoff simulates (build/typ/, build/die/, build/die_b/); `make unseen-gate` runs the unseen-point gate (CI); `make reproduce` re-simulates the
sample into build/reproduce/typ/, and signoff's `[[rebuilt]]` check compares it with the
committed sample (1 % or 0.5 ps); `make relib` rewrites the committed libraries from
themselves with the current skeletons, with no simulation (`arcdelay liberty --from-lib`);
`make sense-check` re-simulates the five
fixed grid points (centre and corners, all three sensors) against `reports/sensor-grid.csv`
(0.01 mV, 1e-4 relative); `make fit-gate` runs the held-out inversion gate on the committed grid; `make bench` measures
the calculator's time and memory on its test designs, the sensors' CPU time on the five fixed
points and the cost of a constraint point by class on a fixed sample; `make step-study` runs the
step-halving study behind the constraint benches' step bounds;
`make sensitisation` runs the skeleton sensitisation test of architecture §6.3 on cells/ (the
catching command of the planted fault scan_when_inverted); `make sta-facts` runs the
calculator's latch hand cases alone (the catching command of the planted fault
borrow_closing_edge); `make path-gate` runs the timed-path gate at typ, die_a's and die_b's points
(`make timed-paths-report` writes the committed report from a committed tree); `make
library-paths` characterises die_b's point of the timed paths into liberty/die_b/; `make signoff`
runs the sign-off.

## 2. Tools the project needs

| tool | use |
|---|---|
| ngspice 45 (the machine's, not Debian's libngspice0-dev, which is ngspice 44) | every simulation |
| the kit ihp-sg13g2 under `$PDK_ROOT` | models (cornerMOSlv.lib mos_tt), sg13g2_stdcell.spice, the typical Liberty's header, the LEF |
| OpenSTA (`sta`) and Yosys | read the written Liberty (through signoff's liberty check); Yosys reads the calculator's netlists, OpenSTA times the same designs as its second calculation (`make test`) |
| `signoff` | the project's sign-off |

`signoff run signoff/arcdelay.toml` is the project's sign-off. Its last line is the verdict:
only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`; CI accepts it and prints that list.

## 3. Layout

| folder | holds |
|---|---|
| src/spice | kit reader, deck templates, DELVTO alters, series-gate twin, job runner, output parser |
| src/char | benches, characterisation, measurement store |
| src/sense | ring oscillator, retention search, sensor grid, ring-supply study |
| src/fit | surfaces, Newton solve, die files, the held-out gate, the checks of a die against a grid |
| src/liberty | Liberty parser, kit header, skeletons, LEF area, writer, table reader, the calculator's library reader, expressions |
| src/sta | the calculator: netlist and SDC front ends, graph, delays, arrivals, latches and borrowing, checks, report, OpenSTA's reports read back |
| src/paths | the timed-path study: segments, whole-design decks, OpenSTA's path reports, the gate and its report |
| src/cli | the `arcdelay` command |
| decks | SPICE deck templates with `{{name}}` placeholders |
| cells | Liberty skeletons of the characterised cells |
| sta | Tcl for the OpenSTA cross-checks |
| liberty | committed Liberty samples (generated; each names its generator and run record) |
| signoff | arcdelay.toml, arcdelay.limits.toml (the locked specification) and pending |
| doc | the characteriser (doc/characterisation.md), the die corner and the unseen-point gate (doc/die-corner.md), the sensors (doc/sensors.md), the calculator (doc/calculator.md), the timed paths (doc/timed-paths.md), the design review table (doc/design_review.rst) |
| reports | short committed reports, each naming its generator and run |
| tests | unit tests, cases the project writes, planted faults |

## 4. The method

The design is described in the project's architecture document; the method is that of
"Process variation estimation utilizing retention characteristics of flip-flop circuits"
(Nishizawa, Konno and Ito).
