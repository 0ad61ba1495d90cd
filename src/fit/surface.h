// Second-order surfaces of architecture §5.1: the retention paper's eqs. (20), (21), with k8's
// term read as linear in ΔV_TH,n (the printed equations repeat ΔV_TH,n²). With p = ΔV_TH,p and
// n = ΔV_TH,n in mV:
//
//   V̂_DR(p, n) = k1 p² + k2 n² + k3 p² n² + k4 p² n + k5 p n² + k6 p n + k7 p + k8 n + k9   (3)
//   F̂(p, n)    = c1 p² + c2 n² + c3 p² n² + c4 p² n + c5 p n² + c6 p n + c7 p + c8 n + c9   (4)
//
// Both are one Surface: a[0..8] = k1..k9 (or c1..c9) in this order.
#pragma once
#include <array>
#include <cmath>
#include <string>
#include <vector>

namespace arcdelay::fit {

// One measured value at (p, n) in mV; id names the point in messages ("p+05n-10").
struct Sample {
  double p = 0, n = 0, value = 0;
  std::string id;
};

// The nine basis functions at (p, n), in the order of eqs. (3), (4).
std::array<double, 9> basis(double p, double n);

struct Surface {
  std::array<double, 9> a{};
  double eval(double p, double n) const;
  // (∂S/∂p, ∂S/∂n), analytic.
  std::array<double, 2> grad(double p, double n) const;
};

struct FitReport {
  Surface s;
  double rms_fit = NAN, max_fit = NAN;  // RMS and largest |residual| on the fit set
  std::string max_fit_id;               // the sample with the largest |residual|
  int n_fit = 0;                        // samples fitted
  int rank = 0;                         // numerical rank of the basis matrix
};

// Least squares of eq. (3)/(4) on the samples (column-pivoting Householder QR on the nine
// basis columns, each scaled to unit norm first). Error with fewer than 9 samples, a
// non-finite p, n or value (naming the sample), or a rank below 9 (naming the rank).
FitReport fit_surface(const std::vector<Sample>& samples);

// Residuals value − S(p, n) on a held-out set: RMS, largest |residual| and its sample. Any
// pointer may be null. Error on an empty set or a non-finite sample.
void residuals(const Surface& s, const std::vector<Sample>& samples, double* rms, double* max,
               std::string* max_id);

// A branch-wise V̂_DR (§5.1, design review L2): V_DR,0 and V_DR,1 each fitted where that value
// is bracketed; V̂_DR = max(V̂_DR,0, V̂_DR,1), as eq. (2). A branch censored everywhere has no
// surface and is left out of the max.
struct BranchSurface {
  Surface s0, s1;
  bool has0 = false, has1 = false;
  // The surface of one branch (0 or 1). Error when that branch is absent.
  double eval(double p, double n, int branch) const;
  // The larger of the branches present. Error when neither is.
  double eval_max(double p, double n) const;
  const Surface& branch(int b) const;  // Error when absent
  bool has(int b) const { return b == 0 ? has0 : b == 1 ? has1 : false; }
};

struct BranchFit {
  BranchSurface b;
  FitReport f0, f1;  // default (n_fit = 0) for an absent branch
};

// v0, v1: the samples where V_DR,0 (V_DR,1) is bracketed. An empty list leaves that branch
// absent; a list of 1 to 8 samples fails as fit_surface does. Error when both are empty.
BranchFit fit_branches(const std::vector<Sample>& v0, const std::vector<Sample>& v1);

}  // namespace arcdelay::fit
