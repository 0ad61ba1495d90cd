// The step-halving study of the constraint benches: each constraint class searched at a few grid
// points and at step bounds that double from one to the next, and the largest bound whose value
// stays within the search's resolution of the value at half of it.
#pragma once
#include <string>
#include <vector>

namespace arcdelay::chr {

// One point of a class: a timing group and table of a cell, a side state (as the store names it)
// and history, and the grid point (i, j) of the template's axes (a pulse: row i).
struct StepCase {
  std::string cls;  // "latch/setup", as class_step_bound keys it
  std::string cell, arc, table, side, history;
  int i = 0, j = 0;
};

// One point of each class of the three bench families, at (i, j).
std::vector<StepCase> step_study_cases(int i, int j);

// The ladder of bounds, each twice the one before.
std::vector<double> step_study_bounds();

struct StepChoice {
  bool ok = false;
  double bound_s = 0;
  std::string why;  // a failed choice: why no bound holds
};

// `values_s[n]` is the value at `bounds_s[n]` (ascending, each twice the one before; NaN where the
// search failed). The choice is the largest bound b whose value, and that of every bound below it
// down to the second, lies within `within_s` of the value at b / 2. A failed search at a bound
// ends the ladder there; none that holds fails the choice.
StepChoice choose_step_bound(const std::vector<double>& bounds_s, const std::vector<double>& values_s,
                             double within_s);

}  // namespace arcdelay::chr
