#include "char/reproduce.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace arcdelay::chr {

namespace {

bool same_index(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (size_t i = 0; i < a.size(); ++i)
    if (std::fabs(a[i] - b[i]) > 1e-6 * std::max(std::fabs(a[i]), std::fabs(b[i]))) return false;
  return true;
}

}  // namespace

CompareResult compare_arc(const liberty::ArcTables& committed, const liberty::ArcTables& fresh,
                          double time_scale, double tol_pct, double tol_ps) {
  CompareResult r;
  const std::string arc = committed.key.str();
  if (committed.tables.empty()) r.failures.push_back(arc + ": the committed arc has no table");
  for (const auto& [name, ct] : committed.tables) {
    auto it = fresh.tables.find(name);
    if (it == fresh.tables.end()) {
      r.failures.push_back(arc + " " + name + ": no fresh table");
      continue;
    }
    const auto& ft = it->second;
    if (!same_index(ct.index_1, ft.index_1) || !same_index(ct.index_2, ft.index_2)) {
      r.failures.push_back(arc + " " + name + ": index_1 or index_2 differs");
      continue;
    }
    if (ct.values.size() != ft.values.size()) {
      r.failures.push_back(arc + " " + name + ": row count differs");
      continue;
    }
    for (size_t i = 0; i < ct.values.size(); ++i) {
      if (ct.values[i].size() != ft.values[i].size()) {
        r.failures.push_back(fmt::format("{} {}: row {} length differs", arc, name, i));
        continue;
      }
      for (size_t j = 0; j < ct.values[i].size(); ++j) {
        const double c = ct.values[i][j], f = ft.values[i][j];
        const double ps = std::fabs(c - f) * time_scale * 1e12;
        const double pct = f != 0 ? 100 * std::fabs(c - f) / std::fabs(f) : (c == f ? 0 : INFINITY);
        ++r.compared;
        r.worst_pct = std::max(r.worst_pct, pct);
        r.worst_ps = std::max(r.worst_ps, ps);
        if (pct > tol_pct && ps > tol_ps)
          r.failures.push_back(fmt::format(
              "{} {}[{}][{}]: committed {:.6g}, fresh {:.6g} ({:.3f} %, {:.3f} ps; allowed {} % or {} ps)",
              arc, name, i, j, c, f, pct, ps, tol_pct, tol_ps));
      }
    }
  }
  return r;
}

}  // namespace arcdelay::chr
