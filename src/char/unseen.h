// The unseen-point gate for constraints (architecture §8.2): a written die library's constraint
// tables against the project's constraint search on the series-gate twin at the die's true offsets, on
// a fixed sample. The two arms share no table code: the estimate is read from the library file
// and interpolated by eq. (L1), the truth is simulated on the twin netlist with no DELVTO alter.
//
// A value passes when |v_est − v_true| ≤ 5 ps. Delay and slew at unseen points are held by
// signoff's arcs check on the twins, so the gate compares none.
#pragma once
#include <cmath>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "liberty/model.h"
#include "spice/kit.h"

namespace arcdelay::chr {

inline constexpr double kUnseenBoundS = 5e-12;

struct UnseenValue {
  std::string die, cell, arc, table;  // arc: ArcKey::str(); table: rise_constraint or fall_constraint
  std::string point;                  // e.g. "grid (0.51636, 0.51636) ns"
  double estimate_s = NAN;            // NaN: no value in the written library (the reason in `why`)
  double truth_s = NAN;               // NaN: the twin run failed (the reason in `why`)
  std::string why;
};

struct UnseenJudged {
  UnseenValue v;
  bool miss = false;
  double error_s = NAN;  // v_est − v_true
  double use = NAN;      // |error| / bound (> 1: a miss)
  std::string line;      // die, arc, table, point, both values and the error
};

struct UnseenVerdict {
  bool pass = false;
  int values = 0, misses = 0;
  double worst_use = 0;  // the largest |error| / bound over the values that have both arms
  std::string worst;     // its line
  std::vector<UnseenJudged> judged;
};

// Judges every value before the verdict. A value without an estimate or a truth is a miss, and
// an empty list fails.
UnseenVerdict judge_unseen(const std::vector<UnseenValue>& values, double bound_s = kUnseenBoundS);

// tests/cases/dies/truth.csv: '#' comments, the header "die,dvth_p_mv,dvth_n_mv", one row a die.
// A garbled line, a die given twice or a missing file is an Error naming the line.
std::map<std::string, std::pair<double, double>> read_truth(const std::string& path);

// One die's true offsets (mV) from the truth file; a missing file or row is an Error.
std::pair<double, double> truth_of(const std::string& path, const std::string& die);

// Timing groups that signoff/pending lists as left out of the library of `corner`: the rows
// project:leftout:CORNER/ARC and project:leftout:typ/ARC (a group left out at typ is absent at
// every corner). Keys are ArcKey::str(). A missing file is an Error.
std::set<std::string> left_out_groups(const std::string& pending, const std::string& corner);

// The fixed sample: for each cell and each constraint class its skeleton has (setup, hold,
// recovery, removal, pulse), one timing group not left out. The group's table is its
// rise_constraint, or its fall_constraint where it has none (a low pulse). Among a class's
// groups the one with the fewest side states of that table is taken, ties in skeleton order.
struct UnseenPick {
  std::string cell, kind, arc, table;
  size_t sides = 0;
};
std::vector<UnseenPick> unseen_sample(const std::vector<liberty::Skeleton>& cells,
                                      const std::set<std::string>& left_out);

// The index of the candidate with the fewest side states, ties to the first; -1 for none.
int fewest_sides(const std::vector<UnseenPick>& candidates);

// The two points of a table: the grid point G = (index_1[1], index_2[1]) of the template and
// O, the centre of the interval (index_1[0..1], index_2[0..1]), off the grid in both axes. A
// pulse table is 1-D: G = index_1[1], O the centre of index_1[0..1].
struct UnseenPoints {
  double g1 = 0, g2 = 0, o1 = 0, o2 = 0;  // ns
};
UnseenPoints unseen_points(const liberty::Template& t);

// The written library's value at (x1, x2) in its own units: at G the table's entry, which must
// lie on its index (1e-9 relative); at O the interpolation of eq. (L1). NaN with *why where the
// table is missing, G is not on its index or the entry is not finite.
double library_value(const liberty::CellData* cell, const std::string& arc, const std::string& table,
                     double x1, double x2, bool on_grid, std::string* why);

// The truth at (i, j) of a twin run's store: the largest value over the group's side states and,
// for a recovery or removal, its histories, as the table takes it (§6.3, §6.4). NaN with *why where
// the group, its table or the point is missing, or any side state or history failed.
double truth_from_store(const nlohmann::json& store, const std::string& arc, const std::string& table,
                        int i, int j, std::string* why);

// Sensitivity of one table value to the offsets, the least-squares plane
//   v(p, n) = v0 + a·p + b·n                                                              (U1)
// through values at known offsets (p, n in mV; v in s). At least three offsets not on one line;
// otherwise an Error.
struct Sensitivity {
  double v0_s = NAN, a_s_per_mv = NAN, b_s_per_mv = NAN;
};
Sensitivity fit_sensitivity(const std::vector<std::pair<std::pair<double, double>, double>>& samples);

// The most sensitive of several tables, by the change between the typ library and a die library
// at G over the distance of the die's estimated point from (0, 0): |v_die − v_typ| / |(p, n)|.
// Returns the index of the largest, ties to the first; -1 when none has both values.
struct TableChange {
  std::string key;
  double typ_s = NAN, die_s = NAN, distance_mv = NAN;
};
int most_sensitive(const std::vector<TableChange>& changes);

// ---- The gate's runs ----------------------------------------------------------------------

// A written die library and its die: the die's estimated point (located on the committed grid),
// its true offsets (truth file), mV, the groups left out of the library (left_out_groups) and,
// for a library of some groups, the groups it declares (liberty::carried_groups).
struct UnseenLibrary {
  std::string die, path, corner;
  double est_p = 0, est_n = 0, true_p = 0, true_n = 0;
  std::set<std::string> left_out;
  std::optional<std::set<std::string>> carried;
};

// The constraint groups of the cells that a library of some groups does not declare; none for a
// whole library.
std::set<std::string> groups_not_carried(const std::vector<liberty::Skeleton>& cells, const UnseenLibrary& L);

struct UnseenOptions {
  std::string build_dir = "build";
  int workers = 0;
  std::string typ_lib;  // the committed typ Liberty: the (0, 0) point of the sensitivity plane
  // Dies whose true offsets are simulated for the sensitivity plane alone (not judged); a die
  // with a judged twin value of the plane's table is not run again.
  std::map<std::string, std::pair<double, double>> extra_dies;
  long transient_budget = 400;  // architecture §9
};

struct UnseenRun {
  UnseenVerdict verdict;
  std::string report;  // Markdown
  long transients = 0;
  double cpu_s = 0;
};

// Reads each library's sample values, simulates the sample on the twins at each die's true
// offsets, judges every value and writes the report. `run_line` names the command that made it.
UnseenRun run_unseen_gate(const std::vector<liberty::Skeleton>& cells, const liberty::Header& hdr,
                          const spice::KitPaths& kit, const std::vector<UnseenLibrary>& libraries,
                          const UnseenOptions& opt, const std::string& run_line);

}  // namespace arcdelay::chr
