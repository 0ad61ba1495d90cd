#include "char/logic.h"

#include "common/error.h"

namespace arcdelay::chr {

std::vector<std::map<std::string, bool>> all_assignments(const std::vector<std::string>& names) {
  if (names.size() > 16) throw Error("more than 16 side inputs: too many states to enumerate");
  std::vector<std::map<std::string, bool>> out;
  const size_t n = names.size();
  for (size_t m = 0; m < (size_t{1} << n); ++m) {
    std::map<std::string, bool> a;
    for (size_t k = 0; k < n; ++k) a[names[k]] = (m >> (n - 1 - k)) & 1;
    out.push_back(a);
  }
  return out;
}

bool sensitive(const Expr& f, const std::string& pin, std::map<std::string, bool> side) {
  side[pin] = false;
  const bool f0 = f.eval(side);
  side[pin] = true;
  return f0 != f.eval(side);
}

}  // namespace arcdelay::chr
