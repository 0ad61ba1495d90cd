// The unseen-point gate (architecture §8.2): tables at a die's estimated point against direct
// transistor runs at its true offsets, on a fixed sample. This header holds the judgement and
// the reading of the truth file; the runs are made by the characteriser.
//
// A delay or slew value passes when
//
//   |v_est − v_true| ≤ max(p_lim · |v_true|, t_lim)                                   (U1)
//
// with p_lim = 5 % and t_lim = 2 ps; a constraint value (setup, hold, recovery, removal, pulse
// width) when |v_est − v_true| ≤ c_lim = 5 ps. v_est is the table's value at the sample point
// (a grid point, or the bilinear interpolation of eq. (L1) between grid points) at the
// estimated offsets; v_true the direct run at the true offsets, at the same point.
#pragma once
#include <cmath>
#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "char/characterise.h"
#include "liberty/model.h"
#include "spice/kit.h"

namespace arcdelay::chr {

struct UnseenValue {
  std::string die, cell, arc, table;  // arc: ArcKey::str(); table: cell_rise ... fall_constraint
  std::string point;                  // e.g. "grid (0.3294 ns, 0.039 pF)"
  bool constraint = false;
  double estimate_s = NAN;            // NaN: not available (the reason in `why`)
  double truth_s = NAN;               // NaN: the direct run failed (the reason in `why`)
  std::string why;
};

struct UnseenBounds {
  double pct = 5, ps = 2, constraint_ps = 5;
};

struct UnseenJudged {
  UnseenValue v;
  bool miss = false;
  double error_s = NAN;    // v_est − v_true
  double allowed_s = NAN;  // the bound of eq. (U1), or c_lim
  double use = NAN;        // |error| / allowed (> 1: a miss)
  std::string line;        // one line naming die, cell, arc, table, point, both values, error
};

struct UnseenVerdict {
  bool pass = false;
  int values = 0, misses = 0;
  double worst_use = 0;    // the largest |error| / allowed over every value that has both
  std::string worst;       // its line
  std::vector<UnseenJudged> judged;
};

// Judges every value (none is left out before the verdict). A value without an estimate or a
// truth is a miss; an empty list fails.
UnseenVerdict judge_unseen(const std::vector<UnseenValue>& values, const UnseenBounds& b = {});

// tests/cases/dies/truth.csv: '#' comments, the header "die,dvth_p_mv,dvth_n_mv", one row a die.
// A garbled line, a die given twice or a missing file is an Error naming the line.
std::map<std::string, std::pair<double, double>> read_truth(const std::string& path);

// Sensitivity of one table value to the offsets: the least-squares plane
//   v(p, n) = v0 · (1 + a·p + b·n)                                                        (U2)
// through values at known offsets (mV), a and b in per cent per mV. At least three offsets
// not on one line; otherwise an Error.
struct Sensitivity {
  double v0 = NAN, a_pct_per_mv = NAN, b_pct_per_mv = NAN;
};
Sensitivity fit_sensitivity(const std::vector<std::pair<std::pair<double, double>, double>>& samples);

}  // namespace arcdelay::chr

namespace arcdelay::chr {

// ---- The gate's runs ----------------------------------------------------------------------

// One default die: its estimated point (located on the committed grid) and its true offsets
// (truth file), mV.
struct UnseenDie {
  std::string name;
  double est_p = 0, est_n = 0, true_p = 0, true_n = 0;
};

// The fixed sample (the same on every run), sized to the count of architecture §9 (at most 800
// transients on the three dies). Delay tables: for each kind (combinational; rising_edge or
// falling_edge; clear or preset), the arc of the library with the fewest side states, then for
// each cell without one, its arc with the fewest; every table of each, at the grid point
// G = (index_1[2], index_2[2]) and at the point O halfway between index_1[1..2] and
// index_2[1..2], off the grid in both axes; at the estimate, O is the bilinear interpolation
// (eq. L1) of the four grid points around it. Constraints: one point a class, the classes in
// order of scarcity (recovery, removal, setup, hold, pulse), each from a cell that has not given
// one yet where there is one, then the fewest side states; its rise_constraint table at
// (index_1[1], index_2[0]) (a pulse: index_1[1]), its bisection re-run at the truth with the
// characteriser's own bracket. Ties go to the order of the cells given.
struct UnseenSample {
  size_t gi = 2, gj = 2;                 // G
  size_t oi = 1, oj = 1;                 // O lies in the cell (oi..oi+1, oj..oj+1), at its centre
  size_t ci = 1, cj = 0;                 // the constraint point
  std::set<std::string> delay_arcs;      // ArcKey::str()
  std::map<std::string, std::string> constraint_by_class;  // class -> ArcKey::str()
};
UnseenSample unseen_sample(const std::vector<liberty::Skeleton>& cells);

struct UnseenOptions {
  std::string build_dir = "build/unseen";
  int workers = 0;
  std::string typ_lib;   // the committed typ Liberty: the (0, 0) point of the sensitivity plane
};

struct UnseenRun {
  UnseenVerdict verdict;
  std::string report;      // Markdown: sample, values, verdict, sensitivity, cost
  long transients = 0;
  double cpu_s = 0;
};

// Simulates the sample at each die's estimate and at its true offsets (DELVTO, the
// characteriser's benches), judges every value (eq. U1) and writes the report. `run_line` names
// the command that made it.
UnseenRun run_unseen_gate(const std::vector<liberty::Skeleton>& cells, const liberty::Header& hdr,
                          const spice::KitPaths& kit, const std::vector<UnseenDie>& dies,
                          const UnseenOptions& opt, const std::string& run_line);

}  // namespace arcdelay::chr
