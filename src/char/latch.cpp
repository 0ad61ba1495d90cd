#include "char/latch.h"

#include <regex>

#include "char/logic.h"

namespace arcdelay::chr {

LatchInfo latch_of(const liberty::Skeleton& sk) {
  LatchInfo li;
  for (const auto& g : sk.state_groups) {
    if (!std::regex_search(g, std::regex(R"(^\s*latch\s*\()"))) continue;
    li.present = true;
    std::smatch m;
    auto get = [&](const char* attr) {
      std::regex r(std::string(attr) + R"(\s*:\s*\"([^\"]*)\")");
      return std::regex_search(g, m, r) ? std::string(m[1]) : std::string();
    };
    li.enable = get("enable");
    li.data_in = get("data_in");
    li.clear = get("clear");
    li.preset = get("preset");
  }
  return li;
}

bool single_pin(const std::string& expr, std::string* pin, bool* active_high) {
  std::smatch m;
  static const std::regex pos(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$)");
  static const std::regex neg1(R"(^\s*!\s*([A-Za-z_][A-Za-z0-9_]*)\s*$)");
  static const std::regex neg2(R"(^\s*([A-Za-z_][A-Za-z0-9_]*)\s*'\s*$)");
  if (std::regex_match(expr, m, pos)) {
    *pin = m[1];
    *active_high = true;
    return true;
  }
  if (std::regex_match(expr, m, neg1) || std::regex_match(expr, m, neg2)) {
    *pin = m[1];
    *active_high = false;
    return true;
  }
  return false;
}

bool stored_value(const LatchInfo& li, const std::map<std::string, bool>& v) {
  if (!li.clear.empty() && Expr::parse(li.clear, "latch clear").eval(v)) return false;
  if (!li.preset.empty() && Expr::parse(li.preset, "latch preset").eval(v)) return true;
  return Expr::parse(li.data_in, "latch data_in").eval(v);
}

}  // namespace arcdelay::chr
