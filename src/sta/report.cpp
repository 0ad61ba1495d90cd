#include "sta/report.h"

#include <algorithm>

#include <fmt/format.h>

namespace arcdelay::sta {

using nlohmann::json;

namespace {

std::string number(double v) { return fmt::format("{:.4f}", v); }

const CheckResult* worse_side(const TimingResult& result) {
  if (!result.worst_setup) return result.worst_hold ? &*result.worst_hold : nullptr;
  if (!result.worst_hold) return &*result.worst_setup;
  return result.worst_hold->slack < result.worst_setup->slack ? &*result.worst_hold : &*result.worst_setup;
}

void write_check(std::ostream& out, const CheckResult& c) {
  out << fmt::format("  {} slack {}: arrival {}, required {}\n", c.late ? "setup" : "hold", number(c.slack),
                     number(c.arrival), number(c.required));
  out << fmt::format("    {}{}, data {}; launch {} {} at {}, capture {} {} at {}", c.check,
                     c.when.empty() ? "" : " when " + c.when, transition_name(c.data_edge),
                     c.launch_clock, transition_name(c.launch_edge), number(c.launch_time), c.capture_clock,
                     transition_name(c.capture_edge), number(c.capture_time));
  if (c.check.rfind("output", 0) == 0)
    out << fmt::format(", output delay {}\n", number(c.margin));
  else
    out << fmt::format(", clock latency {}, {} time {}\n", number(c.clock_latency), c.late ? "setup" : "hold",
                       number(c.margin));
  if (c.latch)
    out << fmt::format("    latch open {}, close {}, borrow {} of {}\n", number(c.open), number(c.close),
                       number(c.borrow), number(c.largest_borrow));
  size_t width = 3;
  for (const PathStep& s : c.path) width = std::max(width, s.pin.size());
  out << fmt::format("    {:<{}}  edge  {:>8}  {:>8}  {:>8}  {:>8}\n", "pin", width, "slew", "load", "delay", "arrival");
  for (const PathStep& s : c.path)
    out << fmt::format("    {:<{}}  {:<4}  {:>8}  {:>8}  {:>8}  {:>8}\n", s.pin, width, transition_name(s.edge),
                       number(s.slew), s.load ? number(*s.load) : "", number(s.delay), number(s.arrival));
}

json check_json(const CheckResult& c) {
  json path = json::array();
  for (const PathStep& s : c.path)
    path.push_back({{"pin", s.pin},
                    {"edge", transition_name(s.edge)},
                    {"slew", s.slew},
                    {"load", s.load ? json(*s.load) : json(nullptr)},
                    {"delay", s.delay},
                    {"arrival", s.arrival}});
  json j = {{"check", c.check},
            {"when", c.when},
            {"clock_gating", c.clock_gating},
            {"data_edge", transition_name(c.data_edge)},
            {"launch", {{"clock", c.launch_clock}, {"edge", transition_name(c.launch_edge)}, {"time", c.launch_time}}},
            {"capture",
             {{"clock", c.capture_clock},
              {"edge", transition_name(c.capture_edge)},
              {"time", c.capture_time},
              {"latency", c.clock_latency}}},
            {"margin", c.margin},
            {"arrival", c.arrival},
            {"required", c.required},
            {"slack", c.slack},
            {"path", path}};
  if (c.latch)
    j["latch"] = {{"open", c.open}, {"close", c.close}, {"borrow", c.borrow}, {"largest_borrow", c.largest_borrow}};
  return j;
}

json latch_json(const LatchRow& r) {
  return {{"latch", r.latch},
          {"pin", r.pin},
          {"cell", r.cell},
          {"data_edge", transition_name(r.data_edge)},
          {"launch", {{"clock", r.launch_clock}, {"edge", transition_name(r.launch_edge)}}},
          {"arrival", r.arrival},
          {"open", r.open},
          {"close", r.close},
          {"setup", r.setup},
          {"borrow", r.borrow},
          {"largest_borrow", r.largest},
          {"margin_left", r.margin_left()},
          {"slack", r.slack}};
}

void write_latches(std::ostream& out, const std::vector<LatchRow>& rows) {
  out << "\nLatches: borrow on each edge of D\n";
  size_t width = 5;
  for (const LatchRow& r : rows) width = std::max(width, r.pin.size());
  out << fmt::format("  {:<{}}  edge  {:<10}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}\n", "latch", width,
                     "launch", "a_D", "t_o", "t_c", "setup", "borrow", "largest", "left", "slack");
  for (const LatchRow& r : rows)
    out << fmt::format("  {:<{}}  {:<4}  {:<10}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}  {:>8}\n", r.pin, width,
                       transition_name(r.data_edge), r.launch_clock + " " + transition_name(r.launch_edge),
                       number(r.arrival), number(r.open), number(r.close), number(r.setup), number(r.borrow),
                       number(r.largest), number(r.margin_left()), number(r.slack));
}

void write_clock_gating(std::ostream& out, const std::vector<EndpointResult>& endpoints) {
  std::vector<const EndpointResult*> gates;
  size_t width = 3;
  for (const EndpointResult& e : endpoints)
    if (e.clock_gating) {
      gates.push_back(&e);
      width = std::max(width, e.name.size());
    }
  if (gates.empty()) return;
  out << "\nClock-gating checks\n";
  out << fmt::format("  {:<{}}  {:<16}  {:>8}  {:>8}  {:>8}  {:>8}\n", "pin", width, "cell", "setup", "at", "hold",
                     "at");
  auto side = [](const std::optional<CheckResult>& c) {
    return c ? std::pair{number(c->slack), number(c->capture_time + c->clock_latency)} : std::pair{"none", ""};
  };
  for (const EndpointResult* e : gates) {
    const auto [setup, setup_at] = side(e->setup);
    const auto [hold, hold_at] = side(e->hold);
    out << fmt::format("  {:<{}}  {:<16}  {:>8}  {:>8}  {:>8}  {:>8}\n", e->name, width, e->kind, setup, setup_at,
                       hold, hold_at);
  }
}

json worst_json(const std::optional<CheckResult>& c) {
  if (!c) return nullptr;
  return {{"endpoint", c->endpoint}, {"slack", c->slack}};
}

}  // namespace

void write_report(std::ostream& out, const ReportHeader& header, const TimingResult& result,
                  const std::vector<std::string>& warnings) {
  out << "Timing of " << header.top << "\n"
      << "  library  " << header.library << "\n"
      << "  netlist  " << header.verilog << "\n"
      << "  SDC      " << header.sdc << "\n"
      << "Times in ns, loads in pF.\n";
  for (const std::string& w : warnings) out << "warning: " << w << "\n";
  if (result.endpoints.empty()) out << "\nNo endpoint is constrained.\n";
  for (const EndpointResult& e : result.endpoints) {
    out << "\nEndpoint " << e.name << " (" << e.kind << (e.clock_gating ? ", clock-gating check" : "") << ")\n";
    if (e.setup) write_check(out, *e.setup);
    if (e.hold) write_check(out, *e.hold);
  }
  if (!result.latches.empty()) write_latches(out, result.latches);
  write_clock_gating(out, result.endpoints);
  if (!result.disabled.empty()) {
    out << "\nChecks switched off by constants:\n";
    for (const std::string& d : result.disabled) out << "  " << d << "\n";
  }
  out << "\n";
  auto line = [&](const std::string& label, const CheckResult* c, bool side) {
    if (!c) {
      out << fmt::format("{:<18}  none\n", label);
      return;
    }
    out << fmt::format("{:<18}  {}  {}{}\n", label, number(c->slack), c->endpoint,
                       side ? std::string(c->late ? " (setup)" : " (hold)") : "");
  };
  line("Worst setup slack", result.worst_setup ? &*result.worst_setup : nullptr, false);
  line("Worst hold slack", result.worst_hold ? &*result.worst_hold : nullptr, false);
  line("Worst slack", worse_side(result), true);
  if (result.largest_borrow) {
    const LatchRow& r = *result.largest_borrow;
    out << fmt::format("{:<18}  {}  {} ({}), {} of {} left\n", "Largest borrow", number(r.borrow), r.pin,
                       transition_name(r.data_edge), number(r.margin_left()), number(r.largest));
  }
}

json report_json(const ReportHeader& header, const TimingResult& result, const std::vector<std::string>& warnings) {
  json endpoints = json::array();
  for (const EndpointResult& e : result.endpoints)
    endpoints.push_back({{"name", e.name},
                         {"kind", e.kind},
                         {"clock_gating", e.clock_gating},
                         {"setup", e.setup ? check_json(*e.setup) : json(nullptr)},
                         {"hold", e.hold ? check_json(*e.hold) : json(nullptr)}});
  json latches = json::array();
  for (const LatchRow& r : result.latches) latches.push_back(latch_json(r));
  const CheckResult* worst = worse_side(result);
  json j = {{"design", header.top},
            {"library", header.library},
            {"verilog", header.verilog},
            {"sdc", header.sdc},
            {"units", {{"time", "ns"}, {"capacitance", "pF"}}},
            {"endpoints", endpoints},
            {"worst_setup", worst_json(result.worst_setup)},
            {"worst_hold", worst_json(result.worst_hold)},
            {"worst_slack",
             worst ? json{{"endpoint", worst->endpoint}, {"slack", worst->slack}, {"side", worst->late ? "setup" : "hold"}}
                   : json(nullptr)},
            {"latches", latches},
            {"largest_borrow", result.largest_borrow ? latch_json(*result.largest_borrow) : json(nullptr)},
            {"disabled_checks", result.disabled},
            {"warnings", warnings}};
  return j;
}

}  // namespace arcdelay::sta
