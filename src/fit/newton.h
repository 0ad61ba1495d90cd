// Newton solve of architecture §5.2: the point x = (p, n) in mV where the fitted surfaces give
// the die's measured values V_DR* (mV) and F* (MHz):
//
//   r(x) = (V̂_DR(x) − V_DR*, (F̂(x) − F*) / s_F)
//   J(x) = [∇V̂_DR(x); ∇F̂(x) / s_F]        x_{k+1} = x_k − J(x_k)⁻¹ r(x_k)
//
// s_F (MHz/mV) is a fixed scale chosen by the caller; use recommended_s_f(F̂) = |∇F̂(0, 0)|,
// which puts both residuals in mV. The Newton steps do not depend on s_F (scaling a row of r
// and J leaves J⁻¹ r unchanged); the condition-number test and res_f's reading do.
//
// Start at x = 0; at most max_iterations steps (a count); converged when |Δx| < step_tol_mv.
// Fails, with a message and no number (p, n, residuals NaN), when cond(J) > max_condition
// (singular), when it does not converge in the count, or when the root lies more than edge_mv
// outside the square [lo_mv, hi_mv]² (no clamping). Outside distance is per coordinate:
// max(lo − p, p − hi, lo − n, n − hi, 0). A root up to edge_mv outside is accepted, at_edge,
// with note "at edge, outside by x mV". Then a start from each of the four corners must reach
// the same root within same_root_mv; a corner start that fails (singular, no convergence)
// counts as not reaching it: the answer is ambiguous and fails, the message naming each corner.
#pragma once
#include <array>
#include <cmath>
#include <string>
#include <vector>

#include "fit/surface.h"

namespace arcdelay::fit {

struct SolveOptions {
  double lo_mv = -20, hi_mv = 20;  // the fitted square
  int max_iterations = 50;
  double step_tol_mv = 1e-4;
  double max_condition = 1e8;
  double edge_mv = 2;
  double same_root_mv = 0.01;
};

struct Solution {
  bool ok = false;
  double p = NAN, n = NAN;      // the root, mV (NaN when not ok)
  int iterations = 0;           // Newton steps of the start at 0 (made so far when it failed)
  double res_v_mv = NAN;        // V̂_DR(root) − V_DR*, mV
  double res_f = NAN;           // F̂(root) − F*, in F's unit (MHz), not scaled
  bool at_edge = false;         // outside the square by at most edge_mv
  double outside_mv = NAN;      // per-coordinate distance outside the square (0 inside)
  std::string note;             // "at edge, outside by 1.9 mV" when at_edge
  std::string error;            // why it failed (empty when ok)
  // The roots reached from the corners (lo, lo), (lo, hi), (hi, lo), (hi, hi); empty when not ok
  // (the message then says what each corner reached).
  std::vector<std::array<double, 2>> corner_roots;
};

// |∇F̂(0, 0)| in MHz/mV: (F̂ − F*)/s_F then reads as mV along F̂'s gradient, like V̂_DR's
// residual (V_DR moves 0.6 to 1.4 mV a mV, §4.5). Error when the gradient is zero or not finite.
double recommended_s_f(const Surface& f);

// Solves on two surfaces. Error (a caller's mistake, not a solve failure) when s_f is not a
// positive finite number or V_DR*, F* are not finite.
Solution solve(const Surface& vdr, const Surface& f, double vdr_star_mv, double f_star,
               double s_f, const SolveOptions& opt = {});

// A branch-wise V̂_DR (§5.1): solves on the branch that governed the die's own measurement.
// A governing branch without a surface fails the solve (message, no number).
Solution solve(const BranchSurface& vdr, int governing, const Surface& f, double vdr_star_mv,
               double f_star, double s_f, const SolveOptions& opt = {});

}  // namespace arcdelay::fit
