// Characterisation of a cell's arcs and input capacitances at one point of threshold space
// (architecture §6.2, §6.3, §6.6): benches from the cell's skeleton, jobs through the runner,
// every measured point kept in the measurement store build/char/CORNER/CELL.json.
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/constraint.h"
#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace arcdelay::chr {

struct FlipFlopInfo;  // char/flipflop.h

struct CharOptions {
  std::string corner = "typ";
  spice::Shift shift;
  int workers = 0;                 // 0: the machine's cores
  std::string build_dir = "build";
  std::vector<int> rows;           // index_1 rows to simulate; empty: all
  // The delay arcs' axes (slews in ns, loads in pF; empty: the template's) and the (i, j) of the
  // delay points to simulate (empty: all).
  std::vector<double> index_1_ns, index_2_pf;
  std::vector<std::pair<int, int>> points;
  // A sample of constraint points (the unseen-point gate, architecture §8.2): the constraint
  // tables' axes (constrained and related slews, ns; empty: the templates'; a pulse takes
  // index_1 alone), the (i, j) to simulate (empty: all; a pulse takes row i where any point
  // names i), and the one table to simulate of each constraint named here (ArcKey::str() ->
  // rise_constraint or fall_constraint; a constraint not named: every table).
  std::vector<double> constraint_index_1_ns, constraint_index_2_ns;
  std::vector<double> pulse_index_1_ns;  // a pulse table's axis; empty: as above
  std::vector<std::pair<int, int>> cpoints;
  std::map<std::string, std::string> constraint_table;
  std::vector<std::string> arcs;   // ArcKey::str() of the arcs to simulate; empty: all
  // Constraint side states (as the store names them, "D=0,SCD=1") and histories ("op", "write")
  // to simulate; empty: all. A step bound for every constraint point in place of the class
  // bounds (the step-halving study); 0: the class bounds.
  std::vector<std::string> side_states, histories;
  double constraint_step_s = 0;
  // The cell's subcircuit text in place of the kit's (a series-gate twin: same name and ports).
  // Its benches then carry no DELVTO alter, and `shift` must be zero.
  std::string netlist;
  bool caps = true;                // input pin capacitances
  bool constraints = true;         // constraint tables (setup, hold, recovery, removal, pulse width)
  std::string run_tag;             // run folder under build/run/; default: char-CORNER
  bool progress = true;
  // Keep what this run does not measure from the cell's store as it stands (a re-run of some
  // arcs): see keep_store_parts. The store must exist.
  bool keep = false;
};

// A store of a re-run (`fresh`) with what it did not measure taken from the store it replaces
// (`old`): every arc and constraint group that fresh lacks or holds with no points (not
// simulated by it), and every pin capacitance fresh lacks. Both must be of one cell, corner, supply, template, axes and offsets, or an Error names
// the field that differs. fresh's cost stays its own; "kept" lists what came from old, with old's
// job count and ngspice CPU.
nlohmann::json keep_store_parts(const nlohmann::json& fresh, const nlohmann::json& old);

// One planned arc measurement: how a timing group of the skeleton is sensitised.
struct ArcPlan {
  liberty::ArcKey key;
  std::string kind;        // "combinational", "edge", "clear" or "gate" (a clock gate's clock to GCLK)
  std::string in_pin;      // related_pin
  std::string out_pin;
  // Output edge opposite to the input (comb), to the data (edge), or falling with the clear's
  // active edge for an IQN output (clear).
  bool inverting = false;
  // comb: input values held; edge: values of the inputs other than in_pin and the data, held;
  // clear: values of every other input after the write phase (the slowest is written);
  // gate: values of the latch inputs at the clock's second edge, the latch holding 1.
  std::vector<std::map<std::string, bool>> side_states;
  // gate: for each side state, the values of the latch inputs at the clock's first edge: the side
  // state itself where the latch takes 1 there, else the first state where it does (the inputs
  // then move to the side state while the latch holds).
  std::vector<std::map<std::string, bool>> first_states;
  std::string clock_pin;          // gate: the clock
  bool clock_first_rise = true;   // gate: the clock's first edge (away from the transparent level)
  std::string data_pin;    // edge, clear: the latch's data_in
  std::string enable_pin;  // edge, clear: the latch's enable
  bool enable_active_high = true;  // edge, clear: level of the enable that opens the latch
  bool clear_active_high = false;  // clear: level of in_pin that clears
  // A flip-flop's arc (kinds "ff_edge", "ff_async"): its ff group, set by plan_ff_arcs.
  std::shared_ptr<const FlipFlopInfo> ff;
};

// Plans every delay arc of the skeleton; an arc whose sensitisation is not known is an Error.
std::vector<ArcPlan> plan_arcs(const liberty::Skeleton& sk);

// Side states (values of the other inputs) for an input pin's capacitance bench.
std::vector<std::map<std::string, bool>> cap_side_states(const liberty::Skeleton& sk,
                                                         const std::string& pin);

// One planned constraint job of a cell: a constraint, table (edge), side state, history and row
// of index_1, its points the related pin's slews in order so that each point is seeded from the
// one before (min_pulse_width: one job a side state and history, its points the rows).
struct ConstraintJob {
  std::string arc, table, side, history;
  std::vector<ConstraintPoint> pts;
  std::vector<std::pair<int, int>> ij;
  spice::Job job;
};

// The constraint jobs of `plans` that `opt` asks for. `ports` is the kit subcircuit's port order
// and `devices` its flattened device list (the DELVTO alters).
std::vector<ConstraintJob> constraint_jobs(const liberty::Skeleton& sk, const liberty::Header& hdr,
                                           const std::vector<std::string>& ports,
                                           const std::vector<spice::Mos>& devices,
                                           const std::vector<ConstraintPlan>& plans, const CharOptions& opt,
                                           const ConstraintSettings& s);

// A constraint point decided from its job's output: the spec as the deck printed it (seed,
// reference), the search, and the error that fails the point (empty when it holds a value).
struct DecidedPoint {
  SearchSpec spec;
  SearchResult result;
  bool counted = false;  // the deck's trials were read
  std::string error;
};

// Decides a job's points in order. Each point's printed seed must be the one the job's previous
// point gives (expected_seed), where that point could be read.
std::vector<DecidedPoint> decide_constraint_job(const ConstraintJob& cj, const spice::JobResult& jr, double vdd,
                                                const ConstraintSettings& s);

// A point whose run ngspice stopped with "Timestep too small" is run once more, alone in a job of
// its own (so unseeded), at half its step bound; only a completed run gives it a value.
// stopped_by_timestep: whether a point's error is that stop. retry_options: the options that
// plan exactly that point again, at half of `step_s` (its class bound when the job had none).
bool stopped_by_timestep(const std::string& error);
CharOptions retry_options(const CharOptions& opt, const ConstraintJob& cj, size_t p, const ConstraintPlan& plan);

// Whether a part that cell_data_from_store names as missing was asked for by `arcs` (every part
// when empty; a capacitance always). A missing arc reads "ARC: why", a constraint group "ARC TABLE
// ... (constraint left out)".
bool missing_part_asked(const std::string& missing, const std::vector<std::string>& arcs);

// Simulates and returns the store (also written to build/char/CORNER/CELL.json).
nlohmann::json characterise_cell(const liberty::Skeleton& sk, const liberty::Header& hdr,
                                 const spice::KitPaths& kit, const CharOptions& opt);

// Store file of a cell at a corner.
std::string store_path(const std::string& build_dir, const std::string& corner,
                       const std::string& cell);

// Builds the tables of a store. A table with any failed or missing point is not built;
// it is named in *missing with the reason. Capacitances likewise. With `partial` (a sample of
// points, for the unseen-point gate) such a table is built with NaN at each point that was not
// simulated or failed in any side state; the writer refuses such a table. A constraint table takes at
// each grid point the largest value over its side states (§6.3); a constraint with any table
// not built is left out whole, and each missing table is named. *notes (if given) lists the
// constraint points whose final bracket is wider than the resolution (written, with the width).
liberty::CellData cell_data_from_store(const nlohmann::json& store, const liberty::Header& hdr,
                                       std::vector<std::string>* missing,
                                       std::vector<std::string>* notes = nullptr,
                                       bool partial = false);

}  // namespace arcdelay::chr
