# zerooffset-arcdelay: make run (the main job on its embedded default), make test (the tests),
# make library (regenerates the committed samples, outside CI), make reproduce (CI's
# reproduction sample, compared with the committed one by signoff's [[rebuilt]] check),
# make relib (the committed libraries rewritten with the current skeletons), make signoff. Every target installs what is missing first.
BUILD    ?= build/cmake
ARCDELAY := $(BUILD)/arcdelay
CELLS    := sg13g2_inv_1,sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_lgcp_1,sg13g2_slgcp_1,sg13g2_sdfbbp_1
WORKERS  ?= $(shell nproc)

# The reproduction sample of architecture §9: one table group a cell, every table of it in full,
# with the cells' pins, groups and capacitances: inv_1's delay arc, dlhq_1's enable arc and its
# GATE min_pulse_width, and a pulse width of each other cell (the cheapest group of each, so that
# every constraint bench is re-simulated). `make library` writes it from the full stores into
# liberty/typ/arcdelay_typ_sample.lib; `make reproduce` re-simulates it into
# build/reproduce/typ/arcdelay_typ_sample.lib; signoff's [[rebuilt]] compares the two.
SAMPLE_CELLS := $(CELLS)
SAMPLE_ARCS  := --arc sg13g2_inv_1/Y/A/combinational --arc sg13g2_dlhq_1/Q/GATE/rising_edge \
                --arc sg13g2_dlhq_1/GATE/GATE/min_pulse_width --arc sg13g2_dllrq_1/RESET_B/RESET_B/min_pulse_width \
                --arc sg13g2_lgcp_1/CLK/CLK/min_pulse_width --arc sg13g2_slgcp_1/CLK/CLK/min_pulse_width \
                --arc sg13g2_sdfbbp_1/RESET_B/RESET_B/min_pulse_width
SAMPLE_LIB   := arcdelay_typ_sample

.PHONY: deps build test run library library-sensors library-typ library-die library-paths between-points between-constraints twins unseen-gate \
        path-gate timed-paths-report reproduce relib sense-check fit-gate bench bench-calculator step-study signoff spice-facts sta-facts \
        committed-sources kit-agreement sensitisation clean

deps:
	@scripts/install-deps.sh

build: deps
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build $(BUILD) -j$(WORKERS)

test: build
	cd $(BUILD) && ctest --output-on-failure -j$(WORKERS)

# The main job on its embedded default: locate the default die (tests/cases/dies/die_a.toml)
# on the committed sensor grid, characterise the built cells at its estimated point, write their
# Liberty to build/main/liberty/, and time the default design (tests/cases/paths/p1_two_latch)
# with it.
run: build
	$(ARCDELAY) run --workers $(WORKERS) --build build/main

# Targets that write committed data refuse a work tree whose src/, decks/ or cells/ differ from
# the commit, so that every run record names a commit that holds the code that made it.
committed-sources:
	@scripts/require-committed.sh src decks cells

# Regenerates the committed reports and samples with their run records (commit them with the
# sources): the ring-supply study, the 81-point sensor grid, the Liberty at typ and its sample,
# the die corner, die_b's point of the timed paths and their report.
library: library-sensors library-typ library-die between-points library-paths timed-paths-report

# The sensors: the ring-supply study, the 81-point grid and the fit report.
library-sensors: committed-sources build
	$(ARCDELAY) sense supply --out reports/ring-supply.md --workers $(WORKERS) --build build
	$(ARCDELAY) sense grid --out reports/sensor-grid.csv --record reports/sensor-grid.run.json \
	  --workers $(WORKERS) --build build
	$(ARCDELAY) fit --grid reports/sensor-grid.csv --out reports/fit.md --misses build/fit-dlhq1-misses.txt

# Timing groups whose model misses a check (architecture §8.5): left out of the written Liberty
# and listed by name, with the measured error, in signoff/pending.
# None at present: each entry is `--leave-out CELL/PIN/RELATED/TYPE[/WHEN]`.
LEAVE_OUT_TYP :=

# The typ corner: the Liberty and its reproduction sample, from the same stores and writer.
library-typ: committed-sources build
	$(ARCDELAY) characterise --corner typ --cells $(CELLS) --workers $(WORKERS) --build build \
	  --record liberty/typ/arcdelay_typ.run.json
	$(ARCDELAY) liberty --corner typ --cells $(CELLS) --build build --name arcdelay_typ $(LEAVE_OUT_TYP) \
	  --record liberty/typ/arcdelay_typ.run.json --out liberty/typ/arcdelay_typ.lib
	$(ARCDELAY) liberty --corner typ --cells $(SAMPLE_CELLS) $(SAMPLE_ARCS) --build build \
	  --name $(SAMPLE_LIB) --record liberty/typ/arcdelay_typ.run.json \
	  --out liberty/typ/$(SAMPLE_LIB).lib

# The die corner (architecture §6.7): every built cell characterised with DELVTO at the default
# die's estimated point on the committed grid; signoff simulates the series-gate twins at the
# die's true offsets (make twins).
DIE ?= tests/cases/dies/die_a.toml
library-die: committed-sources build
	$(ARCDELAY) characterise --corner die --die $(DIE) --cells $(CELLS) --workers $(WORKERS) \
	  --build build --record liberty/die/arcdelay_die.run.json
	$(ARCDELAY) liberty --corner die --die $(DIE) --cells $(CELLS) --build build --name arcdelay_die \
	  --record liberty/die/arcdelay_die.run.json --out liberty/die/arcdelay_die.lib

# die_b's point of the timed paths (architecture §7.6): at die_b's estimated point on the committed
# grid, only the arcs and constraints that the gate's figures use (the delay arcs on the three
# designs' paths and clock paths, the latches' setup, which sets the largest allowed borrow, and
# the clock gates' enable setup), so the cells carry some of their groups.
DIE_B     ?= tests/cases/dies/die_b.toml
PATH_ARCS ?= --arc sg13g2_inv_1/Y/A/combinational \
  --arc sg13g2_dlhq_1/Q/D/combinational --arc sg13g2_dlhq_1/Q/GATE/rising_edge \
  --arc sg13g2_dlhq_1/D/GATE/setup_falling \
  --arc sg13g2_dllrq_1/Q/D/combinational --arc sg13g2_dllrq_1/Q/GATE_N/falling_edge \
  --arc sg13g2_dllrq_1/D/GATE_N/setup_rising/RESET_B \
  --arc sg13g2_lgcp_1/GCLK/CLK/combinational --arc sg13g2_lgcp_1/GATE/CLK/setup_rising \
  --arc sg13g2_slgcp_1/GCLK/CLK/combinational --arc 'sg13g2_slgcp_1/SCE/CLK/setup_rising/!GATE' \
  --arc sg13g2_sdfbbp_1/Q/CLK/rising_edge
PATH_CELLS ?= $(CELLS)
PATH_LIB   ?= liberty/die_b
library-paths: committed-sources build
	$(ARCDELAY) characterise --corner die_b --die $(DIE_B) --cells $(PATH_CELLS) $(PATH_ARCS) --workers $(WORKERS) \
	  --build build --record $(PATH_LIB)/arcdelay_die_b.run.json
	$(ARCDELAY) liberty --corner die_b --die $(DIE_B) --cells $(PATH_CELLS) $(PATH_ARCS) --build build \
	  --name arcdelay_die_b --record $(PATH_LIB)/arcdelay_die_b.run.json --out $(PATH_LIB)/arcdelay_die_b.lib

# The timed-path gate (architecture §7.6, §8.2): the three latch-and-gate designs at typ, die_a's
# and die_b's points, each by the calculator and OpenSTA with the point's Liberty and by one
# ngspice job a design at the die's true offsets. Fails on a segment delay or whole path beyond
# 10 %, a borrow beyond 5 ps, a latch outside 30-70 % of its largest allowed borrow, and on any
# run that fails. CI writes its report to build/paths/; `make timed-paths-report` writes the
# committed one from a committed tree.
PATH_DESIGNS := tests/cases/paths/p1_two_latch tests/cases/paths/p2_gated_latch tests/cases/paths/p3_scan_gate
PATH_POINTS  ?= typ=liberty/typ/arcdelay_typ.lib die_a=liberty/die/arcdelay_die.lib \
                die_b=liberty/die_b/arcdelay_die_b.lib
PATH_REPORT  ?= build/paths/timed-paths.md
path-gate: build
	$(ARCDELAY) paths $(addprefix --design ,$(PATH_DESIGNS)) $(addprefix --point ,$(PATH_POINTS)) --truth $(TRUTH) \
	  --workers $(WORKERS) --build build --report $(PATH_REPORT)

timed-paths-report: committed-sources
	$(MAKE) path-gate PATH_REPORT=reports/timed-paths.md

# The between-point sweep (architecture §6.1): every delay and slew table of the committed
# libraries run at the centre of each interval and compared with the table (2.5 % or 1 ps);
# reports/between-points.md. Exits 1 on a miss or a failed run.
BETWEEN_DIE_CELLS ?= sg13g2_inv_1,sg13g2_dlhq_1
between-points: build
	$(ARCDELAY) between-points --sweep typ:liberty/typ/arcdelay_typ.lib:$(CELLS) \
	  --sweep die:liberty/die/arcdelay_die.lib:$(BETWEEN_DIE_CELLS) --die $(DIE) \
	  --workers $(WORKERS) --build build --report reports/between-points.md

# The between-point sweep of the constraint tables: every setup, hold, recovery, removal and
# pulse-width table of the committed typ library searched at the centre of each interval and
# compared with the table (5 ps), with the points to add proposed where a centre misses;
# reports/between-constraints.md and its run record. It takes hours of ngspice CPU, so neither CI
# nor `make library` runs it. BETWEEN_CONSTRAINT_ARGS narrows it (--arc KEY, --interval I,J).
BETWEEN_CONSTRAINT_CELLS ?= sg13g2_dlhq_1,sg13g2_dllrq_1,sg13g2_lgcp_1,sg13g2_slgcp_1,sg13g2_sdfbbp_1
BETWEEN_CONSTRAINT_ARGS  ?=
between-constraints: committed-sources build
	$(ARCDELAY) between-points --constraints --propose \
	  --sweep typ:liberty/typ/arcdelay_typ.lib:$(BETWEEN_CONSTRAINT_CELLS) $(BETWEEN_CONSTRAINT_ARGS) \
	  --workers $(WORKERS) --build build --report reports/between-constraints.md \
	  --record reports/between-constraints.run.json

# The netlists that signoff simulates (signoff/arcdelay.toml, [library] netlist): the
# series-gate twins of eq. (1), at zero offsets for typ, at the default die's true offsets for
# die and at die_b's for die_b, so that signoff's arcs check at an offset corner runs at a point
# the fit never saw.
TRUTH    ?= tests/cases/dies/truth.csv
DIE_NAME ?= die_a
twins: build
	$(ARCDELAY) twin --corner typ --cells $(CELLS) --build build
	$(ARCDELAY) twin --corner die --truth $(TRUTH) --die-name $(DIE_NAME) --cells $(CELLS) --build build
	$(ARCDELAY) twin --corner die_b --truth $(TRUTH) --die-name die_b --cells $(CELLS) --build build

# The unseen-point gate for constraints (architecture §8.2): the written die libraries' tables on
# a fixed sample against the characteriser's bisection on the twins at the die's true offsets
# (die_b's library carries the setups of the timed paths only); fails CI on a miss. Report in
# build/unseen/report.md.
UNSEEN_LIBRARIES ?= --library die_a=liberty/die/arcdelay_die.lib --library die_b=liberty/die_b/arcdelay_die_b.lib
unseen-gate: build
	$(ARCDELAY) unseen-gate --cells $(CELLS) $(UNSEEN_LIBRARIES) --truth $(TRUTH) --workers $(WORKERS) \
	  --build build --report build/unseen/report.md

# CI's reproduction sample (architecture §9): the sample arcs and their cells' capacitances
# re-simulated at typ and written by the same writer; signoff's [[rebuilt]] check compares the
# result with liberty/typ/arcdelay_typ_sample.lib (1 % or 0.5 ps).
reproduce: build
	rm -rf build/reproduce
	$(ARCDELAY) characterise --corner typ --cells $(SAMPLE_CELLS) $(SAMPLE_ARCS) \
	  --workers $(WORKERS) --build build/reproduce
	$(ARCDELAY) liberty --corner typ --cells $(SAMPLE_CELLS) $(SAMPLE_ARCS) --build build/reproduce \
	  --name $(SAMPLE_LIB) --out build/reproduce/typ/$(SAMPLE_LIB).lib

# The committed libraries rewritten from themselves with the current skeletons (architecture §6.6):
# each library's tables stand for the stores, so no simulation runs (the build of the planted fault
# lgcp_wrong_level). On an unchanged tree both files come out byte for byte as they were. Its own
# build folder, remade when it was configured for another source tree (a copy of the project).
RELIB_BUILD := build/relib
define own_build
	@if [ -f $(RELIB_BUILD)/CMakeCache.txt ] && \
	  ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(RELIB_BUILD)/CMakeCache.txt; then rm -rf $(RELIB_BUILD); fi
	cmake -S . -B $(RELIB_BUILD) -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build $(RELIB_BUILD) -j$(WORKERS) --target arcdelay
endef
relib: deps
	$(own_build)
	$(RELIB_BUILD)/arcdelay liberty --from-lib liberty/typ/arcdelay_typ.lib --cells $(CELLS) \
	  --out liberty/typ/arcdelay_typ.lib
	if [ -f liberty/die/arcdelay_die.lib ]; then \
	  $(RELIB_BUILD)/arcdelay liberty --from-lib liberty/die/arcdelay_die.lib --cells $(CELLS) \
	    --out liberty/die/arcdelay_die.lib; fi

# CI's grid reproduction (architecture §9): the five fixed points, all three sensors,
# re-simulated against reports/sensor-grid.csv (0.01 mV, 1e-4 relative).
sense-check: build
	$(ARCDELAY) sense check --grid reports/sensor-grid.csv --workers $(WORKERS) --build build

# The held-out gate of architecture §5.4 on the committed grid: fit on the 25, invert the 56;
# any error beyond 1 mV, or any failed solve, fails.
fit-gate: build
	$(ARCDELAY) fit --grid reports/sensor-grid.csv --gate

# The measured cost (architecture §9): the calculator's wall time and peak memory on its test
# designs (at most 1 s and 200 MB each), the sensors by count of runs (the five fixed points with
# their CPU time per sensor, beside the committed grid's run record), then the cost of a
# constraint point by class (transients a search, ngspice CPU a transient) on a fixed sample at
# typ, row 2 of four timing groups (the recovery or removal from both histories).
BENCH_CONSTRAINT_CELLS := sg13g2_dlhq_1,sg13g2_lgcp_1,sg13g2_sdfbbp_1
BENCH_CONSTRAINTS := --arc sg13g2_dlhq_1/D/GATE/setup_falling --arc sg13g2_lgcp_1/GATE/CLK/setup_rising \
                     --arc 'sg13g2_sdfbbp_1/D/CLK/setup_rising/!SCE&RESET_B&SET_B' \
                     --arc sg13g2_sdfbbp_1/SET_B/CLK/removal_rising --row 2
bench: bench-calculator
	$(ARCDELAY) sense grid --fixed --out build/bench/fixed.csv --record build/bench/fixed.run.json \
	  --workers $(WORKERS) --build build/bench
	@echo "five fixed points (this run):"; cat build/bench/fixed.run.json
	@echo "81-point grid (committed run record):"; cat reports/sensor-grid.run.json
	$(ARCDELAY) characterise --corner typ --cells $(BENCH_CONSTRAINT_CELLS) $(BENCH_CONSTRAINTS) --no-caps \
	  --workers $(WORKERS) --build build/bench --record build/bench/constraints.run.json

# The step-halving study of the constraint benches ("The characteriser as built", section 7): each class
# at the grid's corners (0, 0), (3, 3) and (3, 0) and step bounds from 0.375 to 24 ps; the class
# bounds in src/char/constraint.cpp come from it.
step-study: build
	$(ARCDELAY) step-study --workers $(WORKERS) --build build --out build/step-study.md

bench-calculator: build
	python3 scripts/bench_calculator.py $(ARCDELAY)

signoff:
	signoff run signoff/arcdelay.toml

# The kit-agreement report (architecture §8.2) from signoff's reference CSV: run
# `make signoff` first and name that run in KIT_RUN.
KIT_RUN ?= the last signoff run in build/signoff/arcdelay
kit-agreement:
	python3 scripts/kit_agreement.py build/signoff/arcdelay/models/reference.typ.csv \
	  reports/kit-agreement.md reports/kit-agreement.png --run "$(KIT_RUN)"

# The DELVTO-against-twin tests alone, in a build folder of their own (the catching command of
# the planted fault delvto_sign_swap; signoff runs it in a copy of the project).
spice-facts: deps
	rm -rf build/spice-facts
	cmake -S . -B build/spice-facts -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build build/spice-facts -j$(WORKERS) --target spice_facts
	ARCDELAY_BUILD=$(CURDIR)/build/spice-facts build/spice-facts/spice_facts \
	  --gtest_filter='SpiceFacts.DelvtoMatchesTwin*'

# The calculator's latch hand cases alone, in a build folder of their own: no simulation and no
# OpenSTA (the catching command of the planted fault borrow_closing_edge; signoff runs it in a
# copy of the project).
sta-facts: deps
	rm -rf build/sta-facts
	cmake -S . -B build/sta-facts -DCMAKE_BUILD_TYPE=RelWithDebInfo >/dev/null
	cmake --build build/sta-facts -j$(WORKERS) --target sta_facts
	build/sta-facts/sta_facts --gtest_filter='StaFacts.*'

# The skeleton sensitisation test of architecture §6.3 on every skeleton in cells/: for each
# constraint's when, the Boolean difference of the stored value (clear ? 0 : preset ? 1 : next
# state, or the statetable) with respect to the constrained pin, the asynchronous pin for recovery
# and removal, is true in that state and false in the states it leaves out. It reads skeletons
# only; the catching command of the planted fault scan_when_inverted. It builds in relib's folder,
# remade in a copy of the project.
sensitisation: deps
	$(own_build)
	$(RELIB_BUILD)/arcdelay skeleton-check --dir cells

clean:
	rm -rf build
