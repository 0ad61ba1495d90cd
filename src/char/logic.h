// Assignments and the Boolean difference over Liberty expressions (liberty/expr.h).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/expr.h"

namespace arcdelay::chr {

using liberty::Expr;

// Every assignment of `names` (in the given order, first name the most significant bit).
std::vector<std::map<std::string, bool>> all_assignments(const std::vector<std::string>& names);

// True where the Boolean difference of `f` with respect to `pin` is true under `side`.
bool sensitive(const Expr& f, const std::string& pin, std::map<std::string, bool> side);

}  // namespace arcdelay::chr
