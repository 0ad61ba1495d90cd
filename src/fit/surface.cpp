#include "fit/surface.h"

#include <Eigen/Dense>
#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::fit {

namespace {

// Rank threshold of the QR on the column-scaled matrix: a pivot below this fraction of the
// largest counts as zero. On the 25-point fit set of §4.4 the scaled pivots run from 0.41 to 1
// (condition number 7.6).
constexpr double kRankThreshold = 1e-10;

void check_finite(const Sample& s, const char* what) {
  if (!std::isfinite(s.p) || !std::isfinite(s.n) || !std::isfinite(s.value))
    throw Error(fmt::format("{}: sample '{}' is not finite (p = {}, n = {}, value = {})", what,
                            s.id, s.p, s.n, s.value));
}

}  // namespace

std::array<double, 9> basis(double p, double n) {
  const double p2 = p * p, n2 = n * n;
  return {p2, n2, p2 * n2, p2 * n, p * n2, p * n, p, n, 1.0};
}

double Surface::eval(double p, double n) const {
  const auto b = basis(p, n);
  double s = 0;
  for (int i = 0; i < 9; ++i) s += a[i] * b[i];
  return s;
}

std::array<double, 2> Surface::grad(double p, double n) const {
  const double p2 = p * p, n2 = n * n;
  const double dp = 2 * a[0] * p + 2 * a[2] * p * n2 + 2 * a[3] * p * n + a[4] * n2 +
                    a[5] * n + a[6];
  const double dn = 2 * a[1] * n + 2 * a[2] * p2 * n + a[3] * p2 + 2 * a[4] * p * n +
                    a[5] * p + a[7];
  return {dp, dn};
}

FitReport fit_surface(const std::vector<Sample>& samples) {
  const int m = static_cast<int>(samples.size());
  if (m < 9)
    throw Error(fmt::format("surface fit: {} samples, at least 9 needed for the 9 coefficients "
                            "of eq. (3)/(4)", m));
  Eigen::MatrixXd A(m, 9);
  Eigen::VectorXd b(m);
  for (int i = 0; i < m; ++i) {
    check_finite(samples[i], "surface fit");
    const auto row = basis(samples[i].p, samples[i].n);
    for (int j = 0; j < 9; ++j) A(i, j) = row[j];
    b(i) = samples[i].value;
  }
  // Columns scaled to unit norm, so that the rank test does not depend on the mV scale of p
  // and n (p² n² reaches 1.6e5 where the constant column is 1). A zero column stays zero.
  Eigen::VectorXd scale(9);
  for (int j = 0; j < 9; ++j) {
    const double c = A.col(j).norm();
    scale(j) = c > 0 ? c : 1.0;
    A.col(j) /= scale(j);
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(A);
  qr.setThreshold(kRankThreshold);
  const int rank = static_cast<int>(qr.rank());
  if (rank < 9)
    throw Error(fmt::format("surface fit: the {} samples give rank {} of 9: the sample set "
                            "cannot determine the 9 coefficients of eq. (3)/(4)", m, rank));
  const Eigen::VectorXd x = qr.solve(b);

  FitReport r;
  for (int j = 0; j < 9; ++j) r.s.a[j] = x(j) / scale(j);
  r.n_fit = m;
  r.rank = rank;
  residuals(r.s, samples, &r.rms_fit, &r.max_fit, &r.max_fit_id);
  return r;
}

void residuals(const Surface& s, const std::vector<Sample>& samples, double* rms, double* max,
               std::string* max_id) {
  if (samples.empty()) throw Error("residuals: empty sample set");
  double ss = 0, worst = -1;
  std::string worst_id;
  for (const auto& x : samples) {
    check_finite(x, "residuals");
    const double r = x.value - s.eval(x.p, x.n);
    ss += r * r;
    if (std::fabs(r) > worst) {
      worst = std::fabs(r);
      worst_id = x.id;
    }
  }
  if (rms) *rms = std::sqrt(ss / static_cast<double>(samples.size()));
  if (max) *max = worst;
  if (max_id) *max_id = worst_id;
}

const Surface& BranchSurface::branch(int b) const {
  if (b != 0 && b != 1) throw Error(fmt::format("branch surface: branch {} is not 0 or 1", b));
  if (!has(b))
    throw Error(fmt::format("branch surface: V_DR,{} has no surface (censored everywhere)", b));
  return b == 0 ? s0 : s1;
}

double BranchSurface::eval(double p, double n, int b) const { return branch(b).eval(p, n); }

double BranchSurface::eval_max(double p, double n) const {
  if (!has0 && !has1) throw Error("branch surface: neither V_DR,0 nor V_DR,1 has a surface");
  if (!has0) return s1.eval(p, n);
  if (!has1) return s0.eval(p, n);
  return std::max(s0.eval(p, n), s1.eval(p, n));
}

BranchFit fit_branches(const std::vector<Sample>& v0, const std::vector<Sample>& v1) {
  if (v0.empty() && v1.empty())
    throw Error("branch fit: V_DR,0 and V_DR,1 are both censored everywhere");
  BranchFit f;
  auto one = [](const std::vector<Sample>& v, int b) {
    try {
      return fit_surface(v);
    } catch (const Error& e) {
      throw Error(fmt::format("branch V_DR,{}: {}", b, e.what()));
    }
  };
  if (!v0.empty()) {
    f.f0 = one(v0, 0);
    f.b.s0 = f.f0.s;
    f.b.has0 = true;
  }
  if (!v1.empty()) {
    f.f1 = one(v1, 1);
    f.b.s1 = f.f1.s;
    f.b.has1 = true;
  }
  return f;
}

}  // namespace arcdelay::fit
