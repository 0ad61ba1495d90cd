// The sensor grid of architecture §4.4: (dVth_p, dVth_n) in {-20, -15, ..., +20} mV, 81
// points; the fit set is {-20, -10, 0, 10, 20}^2 (25 points), the held-out set the other 56.
// The split is fixed here, before any run.
#pragma once
#include <cmath>
#include <string>
#include <vector>

#include "sense/retention.h"
#include "spice/runner.h"

namespace arcdelay::sense {

struct GridPoint {
  int p_mv = 0, n_mv = 0;
  bool fit = false;  // in the fit set
  std::string id() const;  // "p+05n-10"
};

// The 81 points in their fixed order (p outer, n inner, both ascending).
std::vector<GridPoint> grid_points();
// The five fixed points of §9: the centre and the four corners.
std::vector<GridPoint> fixed_points();
bool in_fit_set(int p_mv, int n_mv);

// One latch's figures in a grid row.
struct LatchRow {
  bool ok = false;
  std::string error;
  bool cens[2] = {false, false};  // V_DR,v < V_floor
  double vdr_mv[2] = {NAN, NAN};  // V_DR,0, V_DR,1
  bool folds[2] = {false, false};
  double fold_mv[2] = {NAN, NAN};
  double vdr_max_mv = NAN;        // eq. (2)
  int governing = -1;
};

struct GridRow {
  GridPoint pt;
  bool ring_ok = false;
  std::string ring_error;
  double f_mhz = NAN;
  LatchRow latch[2];              // [0] dfrbp2 master, [1] dlhq1
  double v_ro_v = NAN;            // the ring supply V_RO of this row's F, V
  bool ok() const { return ring_ok && latch[0].ok && latch[1].ok; }
};

LatchRow latch_row(const LatchResult& r);

// CSV of the grid (reports/sensor-grid.csv): '#' comment lines, then a header and one row a
// point; the last column is V_RO (V), the same on every row. A censored V_DR,v is written "<10" (below V_floor = 10 mV), a value that does not
// fold in the DC sweep "none", a failed part "fail".
std::string grid_csv(const std::vector<GridRow>& rows, const std::vector<std::string>& comments);
// Reads it back; a garbled line, a missing column (V_RO among them), an unknown point, or a
// V_RO that differs from the first row's is an Error naming the line.
std::vector<GridRow> read_grid_csv(const std::string& path);

// The grid's V_RO (V): the value every row carries. An empty grid, or rows that differ, is an
// Error.
double grid_vro(const std::vector<GridRow>& rows);

// Compares re-simulated rows with committed ones: V_RO equal, V_DR within tol_mv (each stored
// value, censoring equal), F within tol_rel. Returns the failures, one line each.
std::vector<std::string> compare_rows(const std::vector<GridRow>& committed,
                                      const std::vector<GridRow>& fresh, double tol_mv,
                                      double tol_rel);

}  // namespace arcdelay::sense
