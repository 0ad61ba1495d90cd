#include "sta/opensta.h"

#include <cmath>
#include <regex>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::sta {

OpenStaChecks read_opensta_checks(const std::string& text, const std::string& name_for_errors) {
  static const std::regex section(R"(^(max_delay/setup|min_delay/hold) group \S+$)");
  static const std::regex heading(R"(^\s*Required\s+Actual\s*$|^Endpoint\s+Delay\s+Delay\s+Slack\s*$|^-+$)");
  static const std::regex row(
      R"(^(\S+) \([^()]+\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$)");
  OpenStaChecks out;
  std::map<std::string, OpenStaEndpoint>* current = nullptr;
  bool setup_seen = false, hold_seen = false;
  std::istringstream lines(text);
  int line_number = 0;
  std::smatch m;
  for (std::string line; std::getline(lines, line);) {
    ++line_number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    if (std::regex_match(line, m, section)) {
      const bool setup = m[1] == "max_delay/setup";
      (setup ? setup_seen : hold_seen) = true;
      current = setup ? &out.setup : &out.hold;
    } else if (std::regex_match(line, heading)) {
      if (!current) fail_at(name_for_errors, line_number, "a table heading before any section: " + line);
    } else if (std::regex_match(line, m, row)) {
      if (!current) fail_at(name_for_errors, line_number, "an endpoint before any section: " + line);
      const OpenStaEndpoint e{std::stod(m[2]), std::stod(m[3]), std::stod(m[4]), line_number};
      const double sign = m[5] == "VIOLATED" ? -1 : 1;
      if ((e.slack < 0) != (sign < 0) && e.slack != 0)
        fail_at(name_for_errors, line_number, "the slack's sign and its MET or VIOLATED disagree: " + line);
      auto [it, fresh] = current->emplace(m[1], e);
      if (!fresh && e.slack < it->second.slack) it->second = e;
    } else {
      fail_at(name_for_errors, line_number, "a line of OpenSTA's report that is not understood: " + line);
    }
  }
  if (!setup_seen) fail_at(name_for_errors, 0, "OpenSTA's report has no max_delay/setup section");
  if (!hold_seen) fail_at(name_for_errors, 0, "OpenSTA's report has no min_delay/hold section");
  return out;
}

std::vector<std::string> compare_with_opensta(const TimingResult& ours, const OpenStaChecks& theirs,
                                              double tolerance) {
  std::vector<std::string> differences;
  for (bool setup : {true, false}) {
    const std::string side = setup ? "setup" : "hold";
    const auto& table = setup ? theirs.setup : theirs.hold;
    std::map<std::string, bool> ours_seen;
    for (const EndpointResult& e : ours.endpoints) {
      const std::optional<CheckResult>& c = setup ? e.setup : e.hold;
      if (!c) continue;
      ours_seen[e.name] = true;
      auto it = table.find(e.name);
      if (it == table.end()) {
        differences.push_back(fmt::format("{} {}: the calculator checks it, OpenSTA does not", e.name, side));
        continue;
      }
      const OpenStaEndpoint& o = it->second;
      for (auto [what, a, b] : {std::tuple{"arrival", c->arrival, o.arrival}, std::tuple{"slack", c->slack, o.slack}})
        if (!(std::abs(a - b) <= tolerance))
          differences.push_back(fmt::format("{} {} {}: calculator {:.4f} ns, OpenSTA {:.4f} ns, {:.2f} ps apart", e.name,
                                            side, what, a, b, std::abs(a - b) * 1000));
    }
    for (const auto& [name, o] : table)
      if (!ours_seen.count(name))
        differences.push_back(fmt::format("{} {}: OpenSTA checks it (line {}), the calculator does not", name, side, o.line));
  }
  return differences;
}

}  // namespace arcdelay::sta
