#include "char/unseen.h"

#include <algorithm>
#include <fstream>
#include <cstdlib>
#include <sstream>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::chr {

UnseenVerdict judge_unseen(const std::vector<UnseenValue>& values, const UnseenBounds& b) {
  UnseenVerdict out;
  for (const auto& v : values) {
    UnseenJudged j;
    j.v = v;
    const std::string where = fmt::format("{} {} {} at {}", v.die, v.arc, v.table, v.point);
    if (!std::isfinite(v.estimate_s) || !std::isfinite(v.truth_s)) {
      j.miss = true;
      j.line = fmt::format("{}: {}: {}", where, !std::isfinite(v.estimate_s) ? "no table value at the estimate" : "the direct run at the true offsets failed",
                           v.why.empty() ? "no reason given" : v.why);
    } else {
      j.error_s = v.estimate_s - v.truth_s;
      j.allowed_s = v.constraint ? b.constraint_ps * 1e-12 : std::max(b.pct / 100 * std::fabs(v.truth_s), b.ps * 1e-12);
      j.use = std::fabs(j.error_s) / j.allowed_s;
      j.miss = !(j.use <= 1);
      j.line = fmt::format("{}: table {:.3f} ps, direct run {:.3f} ps, error {:+.3f} ps ({:+.2f} %), allowed {:.3f} ps", where,
                           v.estimate_s * 1e12, v.truth_s * 1e12, j.error_s * 1e12,
                           v.truth_s != 0 ? 100 * j.error_s / std::fabs(v.truth_s) : NAN, j.allowed_s * 1e12);
      if (out.worst.empty() || j.use > out.worst_use) {
        out.worst_use = j.use;
        out.worst = j.line;
      }
    }
    if (j.miss) ++out.misses;
    out.judged.push_back(j);
  }
  out.values = static_cast<int>(values.size());
  out.pass = out.values > 0 && out.misses == 0;
  return out;
}

std::map<std::string, std::pair<double, double>> read_truth(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail_at(path, 0, "cannot open the truth file");
  std::map<std::string, std::pair<double, double>> out;
  std::string line;
  int ln = 0;
  bool header = false;
  while (std::getline(in, line)) {
    ++ln;
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> c;
    std::stringstream ss(line);
    std::string cell;
    while (std::getline(ss, cell, ',')) c.push_back(cell);
    if (!header) {
      if (c != std::vector<std::string>{"die", "dvth_p_mv", "dvth_n_mv"}) fail_at(path, ln, "not the truth file's header");
      header = true;
      continue;
    }
    if (c.size() != 3 || c[0].empty()) fail_at(path, ln, "a row is die,dvth_p_mv,dvth_n_mv");
    auto number = [&](const std::string& t) {
      char* end = nullptr;
      const double v = std::strtod(t.c_str(), &end);
      if (t.empty() || end != t.c_str() + t.size() || !std::isfinite(v)) fail_at(path, ln, "'" + t + "' is not a number");
      return v;
    };
    if (out.count(c[0])) fail_at(path, ln, "die " + c[0] + " given twice");
    out[c[0]] = {number(c[1]), number(c[2])};
  }
  if (!header) fail_at(path, ln, "no header line");
  return out;
}

Sensitivity fit_sensitivity(const std::vector<std::pair<std::pair<double, double>, double>>& samples) {
  // v = c0 + c1 p + c2 n, then v0 = c0, a = 100 c1 / c0, b = 100 c2 / c0.
  if (samples.size() < 3) throw Error("sensitivity: fewer than three offsets");
  Eigen::MatrixXd A(samples.size(), 3);
  Eigen::VectorXd y(samples.size());
  for (size_t k = 0; k < samples.size(); ++k) {
    A(k, 0) = 1;
    A(k, 1) = samples[k].first.first;
    A(k, 2) = samples[k].first.second;
    y(k) = samples[k].second;
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(A);
  if (qr.rank() < 3) throw Error("sensitivity: the offsets lie on one line");
  const Eigen::VectorXd c = qr.solve(y);
  if (!(c(0) != 0)) throw Error("sensitivity: the value at zero offset is zero");
  return {c(0), 100 * c(1) / c(0), 100 * c(2) / c(0)};
}

}  // namespace arcdelay::chr
