#include "sta/opensta.h"

#include <algorithm>
#include <cmath>
#include <optional>
#include <regex>
#include <set>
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

namespace {

// One report of sta/latch_checks.tcl while it is read.
struct LatchBlock {
  std::string kind, pin, what;  // "latch" or "clock_gating"; the pin; rise, fall, setup or hold
  int line = 0;
  bool none = false;
  std::optional<double> arrival, required, slack, borrowed, largest, actual;
};

void keep_first(std::optional<double>* kept, double value) {
  if (!*kept) *kept = value;
}

}  // namespace

OpenStaLatchChecks read_opensta_latch_checks(const std::string& text, const std::string& name_for_errors) {
  static const std::regex marker(R"(^(latch) (\S+) (rise|fall)$|^(clock_gating) (\S+) (setup|hold)$)");
  static const std::regex heading(
      R"(^(Startpoint|Endpoint|Path Group): .+$|^Path Type: (max|min)$|^\s*Delay\s+Time\s+Description$|^-+$|^Time Borrowing Information$)");
  static const std::regex pin(R"(^[\^v] \S+ \([^()]+\)$)");
  static const std::regex delay_time(R"(^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(.*\S)\s*$)");
  static const std::regex path_step(
      R"(^clock \S+ \((rise|fall) edge\)$|^clock network delay \((ideal|propagated)\)$|^clock source latency$|)"
      R"(^clock reconvergence pessimism$|^[\^v] input external delay$|^output external delay$|^time given to startpoint$|)"
      R"(^library (setup|hold) time$)");
  static const std::regex time_only(R"(^\s*(-?\d+\.\d+)\s+(.*\S)\s*$)");
  static const std::regex borrow_line(
      R"(^(\S+ pulse width|\S+ nominal pulse width|clock latency difference|library setup time|max time borrow|actual time borrow)\s+(-?\d+\.\d+)$)");

  OpenStaLatchChecks out;
  std::optional<LatchBlock> block;
  std::set<std::string> named;
  auto finish = [&] {
    if (!block || block->none) return;
    const LatchBlock& b = *block;
    auto need = [&](const std::optional<double>& value, const char* figure) {
      if (!value)
        fail_at(name_for_errors, b.line, "OpenSTA's report of " + b.kind + " " + b.pin + " " + b.what + " has no " + figure);
      return *value;
    };
    if (b.kind == "latch") {
      OpenStaLatch l;
      l.arrival = need(b.arrival, "data arrival time");
      l.slack = need(b.slack, "slack");
      l.largest = need(b.largest, "max time borrow");
      l.borrow = need(b.actual, "actual time borrow");
      need(b.borrowed, "time borrowed from endpoint");
      l.line = b.line;
      out.latches[{b.pin, b.what == "rise" ? kRise : kFall}] = l;
    } else {
      const OpenStaEndpoint e{need(b.required, "data required time"), need(b.arrival, "data arrival time"),
                              need(b.slack, "slack"), b.line};
      (b.what == "setup" ? out.gate_setup : out.gate_hold)[b.pin] = e;
    }
  };

  std::istringstream lines(text);
  int line_number = 0;
  std::smatch m;
  for (std::string line; std::getline(lines, line);) {
    ++line_number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    if (std::regex_match(line, m, marker)) {
      finish();
      block = LatchBlock{};
      block->kind = m[1].matched ? m[1].str() : m[4].str();
      block->pin = m[1].matched ? m[2].str() : m[5].str();
      block->what = m[1].matched ? m[3].str() : m[6].str();
      block->line = line_number;
      if (!named.insert(line).second)
        fail_at(name_for_errors, line_number, "a second report of " + block->kind + " " + block->pin + " " + block->what);
      continue;
    }
    if (!block) fail_at(name_for_errors, line_number, "a line before any check is named: " + line);
    std::smatch d;
    if (line == "No paths found.") {
      block->none = true;
    } else if (std::regex_match(line, heading)) {
    } else if (std::regex_match(line, m, borrow_line)) {
      const double value = std::stod(m[2]);
      if (m[1] == "max time borrow") keep_first(&block->largest, value);
      if (m[1] == "actual time borrow") keep_first(&block->actual, value);
    } else if (std::regex_match(line, m, delay_time)) {
      const std::string description = m[3];
      if (description == "time borrowed from endpoint")
        keep_first(&block->borrowed, std::stod(m[1]));
      else if (!std::regex_match(description, path_step) && !std::regex_match(description, pin))
        fail_at(name_for_errors, line_number, "a line of OpenSTA's report that is not understood: " + line);
    } else if (std::regex_match(line, m, time_only)) {
      const std::string description = m[2];
      const double value = std::stod(m[1]);
      if (description == "data arrival time") keep_first(&block->arrival, value);
      else if (description == "data required time") keep_first(&block->required, value);
      else if (description == "slack (MET)" || description == "slack (VIOLATED)") keep_first(&block->slack, value);
      else if (!std::regex_match(description, pin))
        fail_at(name_for_errors, line_number, "a line of OpenSTA's report that is not understood: " + line);
    } else {
      fail_at(name_for_errors, line_number, "a line of OpenSTA's report that is not understood: " + line);
    }
  }
  finish();
  return out;
}

std::vector<std::string> compare_latches_with_opensta(const TimingResult& ours, const OpenStaLatchChecks& theirs,
                                                      const std::vector<std::string>& gate_pins, double tolerance) {
  std::vector<std::string> differences;
  auto differ = [&](const std::string& what, double a, double b) {
    if (!(std::abs(a - b) <= tolerance))
      differences.push_back(fmt::format("{}: calculator {:.4f} ns, OpenSTA {:.4f} ns, {:.2f} ps apart", what, a, b,
                                        std::abs(a - b) * 1000));
  };

  // Latches, each edge of D
  std::set<std::pair<std::string, int>> seen;
  for (const LatchRow& r : ours.latches) {
    const std::string name = r.pin + " " + transition_name(r.data_edge);
    seen.insert({r.pin, r.data_edge});
    auto it = theirs.latches.find({r.pin, r.data_edge});
    if (it == theirs.latches.end()) {
      differences.push_back(name + ": the calculator checks it, OpenSTA does not");
      continue;
    }
    differ(name + " arrival", r.arrival, it->second.arrival);
    differ(name + " borrow", r.borrow, it->second.borrow);
    differ(name + " largest borrow", r.largest, it->second.largest);
    differ(name + " slack", r.slack, it->second.slack);
  }
  for (const auto& [key, l] : theirs.latches)
    if (!seen.count(key))
      differences.push_back(fmt::format("{} {}: OpenSTA checks it (line {}), the calculator does not", key.first,
                                        transition_name(key.second), l.line));

  // Clock gates, setup and hold
  std::map<std::string, const EndpointResult*> gates;
  for (const EndpointResult& e : ours.endpoints)
    if (e.clock_gating) gates[e.name] = &e;
  for (const auto& [name, e] : gates)
    if (std::find(gate_pins.begin(), gate_pins.end(), name) == gate_pins.end())
      differences.push_back(name + ": a clock-gating check of the calculator that OpenSTA was not asked about");
  for (const std::string& name : gate_pins)
    for (bool setup : {true, false}) {
      const std::string what = name + (setup ? " clock-gating setup" : " clock-gating hold");
      const auto& table = setup ? theirs.gate_setup : theirs.gate_hold;
      auto mine = gates.find(name);
      const std::optional<CheckResult>* c = mine == gates.end() ? nullptr : setup ? &mine->second->setup : &mine->second->hold;
      auto it = table.find(name);
      if ((!c || !*c) && it == table.end()) {
        differences.push_back(what + ": neither side checks it");
        continue;
      }
      if (!c || !*c) {
        differences.push_back(fmt::format("{}: OpenSTA checks it (line {}), the calculator does not", what, it->second.line));
        continue;
      }
      if (it == table.end()) {
        differences.push_back(what + ": the calculator checks it, OpenSTA does not");
        continue;
      }
      differ(what + " arrival", (*c)->arrival, it->second.arrival);
      differ(what + " slack", (*c)->slack, it->second.slack);
    }
  return differences;
}

}  // namespace arcdelay::sta
