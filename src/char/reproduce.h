// The reproduction check of architecture §9: tables re-simulated now against the committed
// Liberty sample. A value passes when it lies within tol_pct of the fresh value or within
// tol_ps of it (1 % or 0.5 ps, the rebuilt bar of the specification).
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::chr {

struct CompareResult {
  int compared = 0;
  double worst_pct = 0, worst_ps = 0;
  std::vector<std::string> failures;  // one line each, naming arc, table and index
};

// Compares every table of `committed` with the same table of `fresh` (values in Liberty
// time units; time_scale converts them to seconds). A table missing from `fresh`, or an
// index that differs by more than 1e-6 relative, is a failure.
CompareResult compare_arc(const liberty::ArcTables& committed, const liberty::ArcTables& fresh,
                          double time_scale, double tol_pct, double tol_ps);

}  // namespace arcdelay::chr
