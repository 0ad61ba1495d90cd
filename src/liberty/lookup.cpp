#include "liberty/lookup.h"

#include <cmath>
#include <string>

#include "common/error.h"

namespace arcdelay::liberty {

size_t interval(const std::vector<double>& axis, double x) {
  if (axis.empty()) throw Error("table lookup: empty index");
  for (size_t k = 1; k < axis.size(); ++k)
    if (!(axis[k] > axis[k - 1])) throw Error("table lookup: index is not increasing");
  if (!std::isfinite(x)) throw Error("table lookup: the point is not finite");
  if (axis.size() == 1) return 0;
  size_t i = 0;
  while (i + 2 < axis.size() && x > axis[i + 1]) ++i;
  return i;
}

namespace {

// The share t of eq. (L1) in interval i (0 on a one-point axis).
double share(const std::vector<double>& axis, size_t i, double x) {
  if (axis.size() == 1) return 0;
  return (x - axis[i]) / (axis[i + 1] - axis[i]);
}

}  // namespace

double lookup(const Table& t, double x1, double x2) {
  const bool two_d = !t.index_2.empty();
  const size_t rows = two_d ? t.index_1.size() : 1;
  const size_t cols = two_d ? t.index_2.size() : t.index_1.size();
  if (t.values.size() != rows) throw Error("table lookup: values do not fit index_1");
  for (const auto& r : t.values)
    if (r.size() != cols) throw Error("table lookup: a row of values does not fit the index");
  if (!two_d) {
    const size_t i = interval(t.index_1, x1);
    const double a = share(t.index_1, i, x1);
    const auto& v = t.values[0];
    return t.index_1.size() == 1 ? v[0] : (1 - a) * v[i] + a * v[i + 1];
  }
  const size_t i = interval(t.index_1, x1), j = interval(t.index_2, x2);
  const double a = share(t.index_1, i, x1), b = share(t.index_2, j, x2);
  const size_t i1 = t.index_1.size() == 1 ? i : i + 1, j1 = t.index_2.size() == 1 ? j : j + 1;
  const auto& v = t.values;
  return (1 - a) * (1 - b) * v[i][j] + (1 - a) * b * v[i][j1] + a * (1 - b) * v[i1][j] + a * b * v[i1][j1];
}

}  // namespace arcdelay::liberty
