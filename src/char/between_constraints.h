// Constraint tables between their index points, against the characteriser's own search
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/between.h"
#include "char/unseen.h"
#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::chr {

// A constraint centre passes within the unseen-point bound, 5 ps either way whatever its value.
inline const BetweenBounds kConstraintBounds{0.0, kUnseenBoundS * 1e12};

// The intervals a run takes, as "I,J": interval I of index_1 and J of index_2, each a number
// from 0, "last" or "*" (every interval). A one-axis table (a pulse width) takes I alone.
inline constexpr long kEveryInterval = -1, kLastInterval = -2;
struct IntervalPick {
  long i = kEveryInterval, j = kEveryInterval;
};

// A garbled pick is an Error naming it.
IntervalPick parse_interval(const std::string& text);

// The intervals (i, j) of a table with n1 intervals on index_1 and n2 on index_2 that the picks
// choose, in order of i then j, each once; every interval when there are no picks. A one-axis
// table has n2 = 0 and gives (i, 0). A pick past the table's last interval is an Error.
std::vector<std::pair<int, int>> chosen_intervals(const std::vector<IntervalPick>& picks, size_t n1, size_t n2);

struct ConstraintSweepOptions {
  std::string corner;
  spice::Shift shift;                  // the offsets the library was characterised at
  std::string build_dir = "build/between-constraints";
  int workers = 0;
  bool propose = false;                // run the edge midpoints of missed intervals and propose points
  std::vector<std::string> arcs;       // ArcKey::str() of the constraint groups; empty: all
  std::vector<IntervalPick> intervals; // empty: every interval
};

// The runs of a part of the sweep: searches (one a side state and history of a centre),
// transients and ngspice CPU, counted from the store as the characteriser's run record counts them.
struct SweepCost {
  long centres = 0, searches = 0, transients = 0;
  double cpu_s = 0;
  void add(const SweepCost& c);
};

struct ConstraintSweep {
  std::string corner, library;
  std::vector<TableSweep> tables;
  std::vector<std::string> failures;  // failed runs, missing side states, histories and tables
  std::map<std::string, SweepCost> by_cell, by_class;  // the centres' runs
  SweepCost edges;                                     // the edge midpoints' runs
  // Points proposed (with propose): template -> axis (1 or 2) -> points, ns.
  std::map<std::string, std::map<int, std::vector<double>>> proposed;
  int centres = 0, misses = 0;
  bool proposing = false;
  SweepCost total() const;
};

// Judges the store of a run at the centres (characterise_cell on the centre axes) against the
// cell's library tables: for each (arc, table) and each interval, the largest value over the
// side states and histories (truth_from_store) against the table by eq. (L1). A table missing
// from the library, a run that failed and a side state or history not run are named in
// r->failures and judge nothing. The store's axes must be the centres of the library table's.
void judge_constraint_centres(const std::string& cell, const liberty::CellData* lib_cell, const nlohmann::json& store,
                              const std::vector<std::pair<std::string, std::string>>& tables,
                              const std::vector<std::pair<int, int>>& intervals, double time_scale_s,
                              ConstraintSweep* r);

// The run's cost by class from a characterise_cell store; centres are left to the caller.
std::map<std::string, SweepCost> store_cost_by_class(const nlohmann::json& store);

// Sweeps the constraint tables of the given cells in the library at `lib_path`: every
// constraint group that the skeleton plans and the options choose must stand in the library
// with every table, and the library may hold no other. A cell's two-axis tables must share one
// grid, and so must its pulse tables.
ConstraintSweep sweep_constraints(const std::string& lib_path, const std::vector<liberty::Skeleton>& cells,
                                  const liberty::Header& hdr, const spice::KitPaths& kit,
                                  const ConstraintSweepOptions& opt);

// The Markdown report of one or more sweeps; `grids` gives the templates' axes in use with their
// added points, `run_line` names the run.
std::string constraint_sweep_report(const std::vector<ConstraintSweep>& sweeps,
                                    const std::map<std::string, TableGrid>& grids, const std::string& run_line);

// The sweeps' part of a run record: per corner the centres, misses, failures, points proposed,
// and the cost by cell, by class and of the edge midpoints.
nlohmann::json constraint_sweep_record(const std::vector<ConstraintSweep>& sweeps);

}  // namespace arcdelay::chr
