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
  return j;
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
    out << "\nEndpoint " << e.name << " (" << e.kind << ")\n";
    if (e.setup) write_check(out, *e.setup);
    if (e.hold) write_check(out, *e.hold);
  }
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
}

json report_json(const ReportHeader& header, const TimingResult& result, const std::vector<std::string>& warnings) {
  json endpoints = json::array();
  for (const EndpointResult& e : result.endpoints)
    endpoints.push_back({{"name", e.name},
                         {"kind", e.kind},
                         {"setup", e.setup ? check_json(*e.setup) : json(nullptr)},
                         {"hold", e.hold ? check_json(*e.hold) : json(nullptr)}});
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
            {"disabled_checks", result.disabled},
            {"warnings", warnings}};
  return j;
}

}  // namespace arcdelay::sta
