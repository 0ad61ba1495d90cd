#include "fit/newton.h"

#include <limits>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::fit {

namespace {

// One Newton run from (p0, n0).
struct Run {
  bool ok = false;
  double p = NAN, n = NAN;
  int iterations = 0;
  std::string error;
};

// mV to 0.001 mV, without trailing zeros: 1.9000000001 -> "1.9".
std::string mv(double x) { return fmt::format("{:g}", std::round(x * 1e3) / 1e3); }

Run newton(const Surface& vdr, const Surface& f, double vdr_star, double f_star, double s_f,
           double p0, double n0, const SolveOptions& opt) {
  Run run;
  Eigen::Vector2d x(p0, n0);
  for (int k = 1; k <= opt.max_iterations; ++k) {
    run.iterations = k;
    const auto gv = vdr.grad(x(0), x(1));
    const auto gf = f.grad(x(0), x(1));
    Eigen::Matrix2d J;
    J << gv[0], gv[1], gf[0] / s_f, gf[1] / s_f;
    const Eigen::Vector2d r(vdr.eval(x(0), x(1)) - vdr_star, (f.eval(x(0), x(1)) - f_star) / s_f);
    const Eigen::Vector2d sv = Eigen::JacobiSVD<Eigen::Matrix2d>(J).singularValues();
    const double cond =
        sv(1) > 0 ? sv(0) / sv(1) : std::numeric_limits<double>::infinity();
    if (!(cond <= opt.max_condition)) {
      run.error = fmt::format("singular Jacobian at step {} (condition number {:.3g} above {:g})",
                              k, cond, opt.max_condition);
      return run;
    }
    const Eigen::Vector2d dx = -J.fullPivLu().solve(r);
    x += dx;
    if (!x.allFinite()) {
      run.error = fmt::format("the iterate is not finite after step {}", k);
      return run;
    }
    if (dx.norm() < opt.step_tol_mv) {
      run.ok = true;
      run.p = x(0);
      run.n = x(1);
      return run;
    }
  }
  run.error = fmt::format("did not converge in {} iterations (|dx| < {:g} mV)",
                          opt.max_iterations, opt.step_tol_mv);
  return run;
}

Solution failed(const std::string& msg, int iterations) {
  Solution s;
  s.ok = false;
  s.iterations = iterations;
  s.error = msg;
  return s;
}

}  // namespace

double recommended_s_f(const Surface& f) {
  const auto g = f.grad(0, 0);
  const double s = std::hypot(g[0], g[1]);
  if (!(s > 0) || !std::isfinite(s))
    throw Error(fmt::format("s_F: the gradient of F at (0, 0) is {:g} MHz/mV; F cannot scale "
                            "the residual", s));
  return s;
}

Solution solve(const Surface& vdr, const Surface& f, double vdr_star_mv, double f_star,
               double s_f, const SolveOptions& opt) {
  if (!(s_f > 0) || !std::isfinite(s_f))
    throw Error(fmt::format("Newton solve: s_F = {:g} is not a positive finite scale", s_f));
  if (!std::isfinite(vdr_star_mv) || !std::isfinite(f_star))
    throw Error(fmt::format("Newton solve: V_DR* = {:g} mV, F* = {:g}: not finite", vdr_star_mv,
                            f_star));

  const Run main = newton(vdr, f, vdr_star_mv, f_star, s_f, 0, 0, opt);
  if (!main.ok) return failed("start at (0, 0): " + main.error, main.iterations);

  const double outside = std::max({0.0, opt.lo_mv - main.p, main.p - opt.hi_mv,
                                   opt.lo_mv - main.n, main.n - opt.hi_mv});
  if (outside > opt.edge_mv)
    return failed(fmt::format("the root lies {} mV outside the fitted square [{:g}, {:g}] mV, "
                              "more than {:g} mV",
                              mv(outside), opt.lo_mv, opt.hi_mv, opt.edge_mv),
                  main.iterations);

  // The four corner starts.
  const double c[4][2] = {{opt.lo_mv, opt.lo_mv},
                          {opt.lo_mv, opt.hi_mv},
                          {opt.hi_mv, opt.lo_mv},
                          {opt.hi_mv, opt.hi_mv}};
  std::vector<std::array<double, 2>> roots;
  std::string why;
  for (const auto& cc : c) {
    const Run r = newton(vdr, f, vdr_star_mv, f_star, s_f, cc[0], cc[1], opt);
    const std::string corner = fmt::format("corner ({:g}, {:g})", cc[0], cc[1]);
    if (!r.ok) {
      why += fmt::format("; {} did not reach the root: {}", corner, r.error);
      roots.push_back({NAN, NAN});
      continue;
    }
    roots.push_back({r.p, r.n});
    const double d = std::hypot(r.p - main.p, r.n - main.n);
    if (!(d <= opt.same_root_mv))
      why += fmt::format("; {} reached ({}, {}) mV, {} mV from the root of the start at (0, 0)",
                         corner, mv(r.p), mv(r.n), mv(d));
  }
  if (!why.empty())
    return failed(fmt::format("ambiguous: the corner starts must reach the root of the start at "
                              "(0, 0) within {:g} mV{}",
                              opt.same_root_mv, why),
                  main.iterations);

  Solution s;
  s.ok = true;
  s.p = main.p;
  s.n = main.n;
  s.iterations = main.iterations;
  s.res_v_mv = vdr.eval(s.p, s.n) - vdr_star_mv;
  s.res_f = f.eval(s.p, s.n) - f_star;
  s.outside_mv = outside;
  s.at_edge = outside > 0;
  if (s.at_edge) s.note = "at edge, outside by " + mv(outside) + " mV";
  s.corner_roots = roots;
  return s;
}

Solution solve(const BranchSurface& vdr, int governing, const Surface& f, double vdr_star_mv,
               double f_star, double s_f, const SolveOptions& opt) {
  if (governing != 0 && governing != 1)
    return failed(fmt::format("governing stored value {} is not 0 or 1", governing), 0);
  if (!vdr.has(governing))
    return failed(fmt::format("the die's V_DR was set by stored value {}, but V_DR,{} has no "
                              "surface (censored everywhere, or bracketed at too few fit points to fit)",
                              governing, governing),
                  0);
  Solution s = solve(vdr.branch(governing), f, vdr_star_mv, f_star, s_f, opt);
  if (!s.ok) s.error = fmt::format("branch V_DR,{}: {}", governing, s.error);
  return s;
}

}  // namespace arcdelay::fit
