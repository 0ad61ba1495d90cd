// Table lookup of NLDM tables as OpenSTA makes it (architecture §7.2): bilinear interpolation
// inside the grid, linear extrapolation outside it from the first or last interval.
//
// With x_i ≤ x1 ≤ x_{i+1} (or the first or last interval when x1 lies outside the axis) and
// likewise y_j ≤ x2 ≤ y_{j+1},
//
//   t = (x1 − x_i) / (x_{i+1} − x_i),   u = (x2 − y_j) / (y_{j+1} − y_j)
//   v(x1, x2) = (1−t)(1−u) v_ij + (1−t) u v_i,j+1 + t (1−u) v_i+1,j + t u v_i+1,j+1        (L1)
//
// x1 is on index_1 (rows of values), x2 on index_2 (columns). A 1-D table (no index_2) uses t
// alone. An axis of one point gives t = 0.
#pragma once
#include <cstddef>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::liberty {

// The interval i (0 ≤ i ≤ n−2) of eq. (L1) for x on an increasing axis; 0 for a one-point axis.
// An empty or non-increasing axis is an Error.
size_t interval(const std::vector<double>& axis, double x);

// v(x1, x2) of eq. (L1). A table whose values do not fit its index is an Error; a 1-D table
// ignores x2.
double lookup(const Table& t, double x1, double x2 = 0);

}  // namespace arcdelay::liberty
