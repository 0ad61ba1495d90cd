// Delay and slew tables between their index points (architecture §6.1): the index points added
// to the kit's delay template, and the between-point sweep that checks every interval centre
// against ngspice and proposes points where a centre misses.
//
// A centre passes when
//
//   |v_table − v_spice| ≤ max(2.5 % · |v_spice|, 1 ps)                                     (B1)
//
// with v_table the table interpolated by eq. (L1) and v_spice a run at the centre, the slowest of
// the side states the table was measured in. Its use is |v_table − v_spice| over that bound.
#pragma once
#include <array>
#include <cmath>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::chr {

// A template's axes: the kit's points and the points added between them (cells/index_points.toml).
struct TableGrid {
  std::string template_name;
  std::vector<double> added_1, added_2;   // as the file gives them, increasing
  std::vector<double> index_1, index_2;   // the kit's points and the added ones, merged
};

// Reads the points added to the header's templates from a TOML file, a table a template:
//
//   [TIMING_DELAY_7x7ds1]
//   index_1 = [0.042]             # ns
//   index_2 = [0.0029, 0.0082]    # pF
//   [CONSTRAINT_4x4]
//   index_1 = [0.098]
//   index_2 = [0.098]
//   [mpw_CONSTRAINT_4x4]
//   index_1 = [0.098]             # a one-axis template has no index_2
//
// A template the file does not name keeps the kit's points. Each added point lies strictly inside
// the kit's axis and on none of its points; the lists increase. A missing file, a garbled or
// unknown key or table, or a point that breaks these rules is an Error naming the file and line.
std::map<std::string, TableGrid> read_index_points(const std::string& path, const liberty::Header& hdr);

// The kit's axis and the added points, merged in order; a point on a kit point, outside the
// axis or given twice is an Error.
std::vector<double> merge_axis(const std::vector<double>& kit, const std::vector<double>& added,
                               const std::string& what);

// The centres of an axis's intervals.
std::vector<double> centres(const std::vector<double>& axis);

struct BetweenBounds {
  double pct = 2.5, ps = 1.0;
};

// Eq. (B1) on values in seconds: the bound, and the use (error over bound).
double between_allowed_s(double spice_s, const BetweenBounds& b = {});
double between_use(double table_s, double spice_s, const BetweenBounds& b = {});

// One interval centre of one table.
struct Centre {
  std::string cell, arc, table;  // arc: ArcKey::str(); table: cell_rise ... fall_transition, rise_constraint ...
  size_t i = 0, j = 0;           // the interval (index_1[i..i+1], index_2[j..j+1]); a one-axis table: j = 0
  // The centre in the table's own units: a delay's slew (ns) and load (pF), a constraint's
  // constrained and related slew (ns). A one-axis table has no x2 (NaN).
  double x1 = NAN, x2 = NAN;
  double table_s = NAN, spice_s = NAN;
  double use = NAN;
  bool miss = false;
};

// The worst centre (largest use) of a list; the first of equal uses. An empty list is an Error.
const Centre& worst_centre(const std::vector<Centre>& v);

// One centre judged: the library table `lib` interpolated by eq. (L1) at (x1, x2), in units of
// `time_scale_s` seconds, against a run's value in seconds. A value that is not finite is an Error.
Centre judge_centre(const std::string& cell, const std::string& arc, const std::string& table,
                    const liberty::Table& lib, size_t i, size_t j, double x1, double x2, double spice_s,
                    double time_scale_s, const BetweenBounds& b);

// Compares a centre table (values at the interval centres, from the sweep's runs) with the
// library's table: one Centre for each entry. The centre table's axes must be the centres of the
// library table's axes; a NaN run value is an Error (a failed run fails the sweep).
std::vector<Centre> compare_centres(const std::string& cell, const std::string& arc, const std::string& table,
                                    const liberty::Table& lib, const liberty::Table& at_centres,
                                    const BetweenBounds& b = {});

// An axis with the centre of each interval between its points: x_k at 2k, the centre of
// interval k at 2k + 1.
std::vector<double> with_centres(const std::vector<double>& axis);

// The edge midpoints of interval (i, j) on the with_centres axes: two along index_1,
// (2i + 1, 2j) and (2i + 1, 2j + 2), then two along index_2, (2i, 2j + 1) and (2i + 2, 2j + 1).
std::array<std::pair<int, int>, 4> edge_midpoints(size_t i, size_t j);

// The axis uses of a missed interval (i, j) of a two-axis table from the runs (s) at its four
// edge midpoints, in the order of edge_midpoints: each against `lib` interpolated by eq. (L1),
// and each axis's use the larger of its two. A run that is not finite is an Error.
std::pair<double, double> edge_uses(const liberty::Table& lib, size_t i, size_t j, const std::array<double, 4>& runs_s,
                                    double time_scale_s, const BetweenBounds& b);

// Where a centre misses, which axis to split: the edge midpoints of its interval are run too,
// (c_i, x2_j), (c_i, x2_j+1) along index_1 and (x1_i, c_j), (x1_i+1, c_j) along index_2, and
// each axis's use is the larger of its two. The axis with the larger use is split, and the other
// as well where its own use is past the bound; so at least one axis is split.
struct SplitChoice {
  bool split_1 = false, split_2 = false;
};
SplitChoice choose_split(double use_1, double use_2);

// The points that split an interval whose axis use is `use`: k = max(2, ceil(sqrt(use / 0.8)))
// parts of equal ratio (the kit's axes are close to geometric, and the error of a linear
// interpolation falls with the square of the interval), each point to two significant digits and
// strictly inside the interval.
std::vector<double> split_points(double lo, double hi, double use);

// The intervals to split on one grid, each with the largest use of its axis over the missed
// centres of the grid's tables.
struct SplitUses {
  std::map<size_t, double> axis_1, axis_2;
  // A missed interval (i, j) of a two-axis table with its axis uses: the axes choose_split picks.
  void add(size_t i, size_t j, double use_1, double use_2);
  // A missed interval i of a one-axis table: its own centre's use.
  void add_one_axis(size_t i, double use);
};

// The points that split_points proposes on `axis` for every interval of `uses`, in order.
std::vector<double> proposed_points(const std::vector<double>& axis, const std::map<size_t, double>& uses);

// The sweep of one library at one offset point.
struct BetweenOptions {
  std::string corner;            // a name for the run folders and the report
  spice::Shift shift;            // the offsets the library was characterised at
  std::string build_dir = "build/between";
  int workers = 0;
  bool propose = false;          // run the edge midpoints of missed intervals and propose points
  BetweenBounds bounds;
};

struct TableSweep {
  std::string cell, arc, table;
  std::vector<Centre> centres;
};

struct BetweenResult {
  std::string corner;
  std::vector<TableSweep> tables;
  std::vector<std::string> failures;            // failed or missing runs, and tables not found
  std::vector<double> propose_1_ns, propose_2_pf;  // points to add (with propose)
  long transients = 0;
  double cpu_s = 0;
  int centres = 0, misses = 0;
};

// Judges one cell's runs at the centres (a store of characterise_cell on the centre axes) against
// its library tables, for the arcs named: a TableSweep for each delay and slew table of each arc.
// A failed or missing run is named in r->failures and its arc is not compared; the failed arcs are
// returned.
std::set<std::string> judge_cell(const liberty::CellData& lib_cell, const nlohmann::json& centre_store,
                                 const liberty::Header& hdr, const std::vector<std::string>& arcs,
                                 const BetweenOptions& opt, BetweenResult* r, std::vector<TableSweep>* tables);

// Sweeps every delay and slew table of the given cells in the library at `lib_path`. A cell's
// tables must share one grid. A failed or missing run is named in `failures` and fails the sweep.
BetweenResult sweep_library(const std::string& lib_path, const std::vector<liberty::Skeleton>& cells,
                            const liberty::Header& hdr, const spice::KitPaths& kit,
                            const BetweenOptions& opt);

// reports/between-points.md from one or more sweeps; `run_line` names the run, `grid` the axes
// in use with their added points.
std::string between_report(const std::vector<BetweenResult>& sweeps, const TableGrid& grid,
                           const std::string& run_line);

}  // namespace arcdelay::chr
