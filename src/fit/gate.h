// Fits of the committed sensor grid and the held-out inversion gate (architecture §5.1–§5.4).
//
// The gate (§5.4): surfaces fitted on the 25 fit-set points, the 56 held-out points inverted
// with the default pair (dfrbp_2 master and ring); every error in ΔV_TH,p and in ΔV_TH,n is at
// most 1 mV, on every one of the 56. A point whose solve fails, or whose sensors failed in the
// grid, counts as a miss, never as left out. The figures are computed on all 56 first.
#pragma once
#include <string>
#include <vector>

#include "fit/die.h"
#include "fit/newton.h"
#include "fit/surface.h"
#include "sense/grid.h"

namespace arcdelay::fit {

// One inverted point: its true offset, the solution and the error (solution − truth, mV).
struct Inversion {
  std::string id;
  double p_true = 0, n_true = 0;
  Solution sol;
  double err_p = NAN, err_n = NAN;  // NaN when the solve failed
  bool miss = false;                // failed, or |err| > bound in either axis
  std::string why;                  // for a miss
};

struct PairFit {
  std::string latch;           // "dfrbp2" or "dlhq1"
  bool branchwise = false;     // dlhq1: V_DR,0 and V_DR,1 fitted apart (§5.1)
  FitReport f;                 // F (MHz)
  FitReport v;                 // V_DR itself (for dlhq1: across the kink, reported beside)
  BranchFit b;                 // dlhq1 branches
  double s_f = 0;              // MHz/mV, recommended_s_f(F̂)
  // Held-out residuals of each surface (rms, max, where).
  double f_rms_ho = NAN, f_max_ho = NAN, v_rms_ho = NAN, v_max_ho = NAN;
  double b_rms_ho[2] = {NAN, NAN}, b_max_ho[2] = {NAN, NAN};
  std::string f_max_ho_id, v_max_ho_id, b_max_ho_id[2];
  int fit_points_missing = 0;  // fit-set points whose sensor failed in the grid
  std::string branch_note[2];  // why a dlhq1 branch has no surface (too few bracketed points)
};

// Fits F and the latch's V_DR on `rows` whose pt.fit is set (or on all rows when all_points).
PairFit fit_pair(const std::vector<sense::GridRow>& rows, const std::string& latch, bool all_points);

// The inversion of one die record with a pair's surfaces: the die's latch must be the pair's,
// and a branch-wise pair solves on the die's governing branch. `locate` and the gate both
// come through here, so the held-out points are inverted through the die record.
Solution locate_die(const PairFit& pf, const Die& die);

// Inverts each row of `rows` that is in `which` ("held-out", "all") with the pair's surfaces.
std::vector<Inversion> invert_rows(const PairFit& pf, const std::vector<sense::GridRow>& rows,
                                   const std::string& which, double bound_mv);

struct GateResult {
  bool pass = false;
  int points = 0, misses = 0;
  double worst_mv = 0;      // largest |error| over both axes and all solved points
  std::string worst_id;
  std::vector<Inversion> inversions;
};

// The gate of §5.4: fit on the fit set, invert the held-out points. The gate of CI is on the
// default pair (dfrbp2 and the ring); the same figures of another pair say whether it is
// calibrated on this grid (check_die).
GateResult heldout_gate(const std::vector<sense::GridRow>& rows, double bound_mv = 1.0,
                        const std::string& latch = "dfrbp2");

// Every check of a die against a grid (architecture §5.5; first review of landed work, R3, R5,
// R6), in this order; the first that fails is an Error naming the die file:
//   1. supply: the die's V_RO equals the grid's V_RO (a column of the grid CSV);
//   2. calibration: the die's sensor pair passes the held-out gate (§5.4) on this grid; the
//      message names the pair, its misses of 56 and its largest error;
//   3. governing value: the stored value that governed the die's V_DR has a fitted surface
//      (the pair's fit set is governed by it; for the branch-wise dlhq1, its branch is fitted);
//   4. range: F and V_DR lie inside the grid's range (no extrapolation).
// Returns the pair's surfaces, fitted on the fit set. Every command that reads a die calls it.
PairFit check_die(const Die& die, const std::vector<sense::GridRow>& rows);

// reports/fit.md.
std::string fit_report(const std::vector<sense::GridRow>& rows, const std::string& grid_path,
                       const std::string& run_line, std::vector<std::string>* dlhq1_misses);

}  // namespace arcdelay::fit
