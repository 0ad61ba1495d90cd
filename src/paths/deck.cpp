#include "paths/deck.h"

#include <algorithm>
#include <cctype>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"

namespace arcdelay::paths {

using spice::num;
using sta::kFall;
using sta::kLate;
using sta::kRise;

namespace {

constexpr double kVdd = 1.2;

// A ramp's 0-100 % time from its 20-80 % transition.
double full_swing(double transition_ns) { return transition_ns * 1e-9 / 0.6; }

const sta::Clock& the_clock(const sta::Sdc& sdc) {
  if (sdc.clocks.size() != 1 || sdc.clocks[0].sources.size() != 1)
    fail_at(sdc.file, 0, "a timed-path design has one clock from one input port, which SPICE drives");
  return sdc.clocks[0];
}

double transition(const sta::Sdc& sdc, const std::string& port, int edge) {
  auto it = sdc.input_transitions.find(port);
  if (it == sdc.input_transitions.end() || !it->second[edge][kLate])
    fail_at(sdc.file, 0,
            fmt::format("{} has no set_input_transition for its {} edges, which SPICE needs for its ramp", port,
                        sta::transition_name(edge)));
  if (!(*it->second[edge][kLate] > 0)) fail_at(sdc.file, 0, port + ": SPICE needs a ramp longer than 0");
  return *it->second[edge][kLate];
}

struct Event {
  double time = 0;  // the 50 % crossing (s)
  int edge = kRise;
  double swing = 0;  // 0-100 % (s)
};

// A PWL source of straight ramps, each centred on its 50 % time.
std::string pwl_source(const std::string& name, const std::string& node, int initial, const std::vector<Event>& events,
                       const std::string& where) {
  std::ostringstream s;
  int level = initial;
  double last = 0;
  s << name << " " << node << " 0 pwl(0 " << (level ? "{vdd}" : "0");
  for (const Event& e : events) {
    const double begin = e.time - e.swing / 2, end = e.time + e.swing / 2;
    if (!(begin > last)) throw Error(where + ": its ramps overlap or start before 0 s");
    if ((e.edge == kRise) == (level == 1)) throw Error(where + ": two edges of one direction in a row");
    s << " " << num(begin) << " " << (level ? "{vdd}" : "0");
    level = 1 - level;
    s << " " << num(end) << " " << (level ? "{vdd}" : "0");
    last = end;
  }
  s << ")\n";
  return s.str();
}

std::string instance_name(const std::string& name) {
  for (char c : name)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
      throw Error("instance " + name + ": ngspice takes instance names of letters, digits and '_' only");
  return "x" + lower(name);
}

std::string connection_node(const sta::Connection& c) {
  if (c.tie == '0') return "vss";
  if (c.tie == '1') return "vdd";
  if (c.net < 0) return "";
  return "n" + std::to_string(c.net);
}

}  // namespace

TimeAxis time_axis(const sta::Sdc& sdc, const Stimulus& stimulus) {
  TimeAxis axis;
  axis.period = the_clock(sdc).period * 1e-9;
  axis.lead = axis.period;
  axis.periods = stimulus.periods;
  return axis;
}

std::string node_of(const sta::Netlist& netlist, const std::string& pin) {
  std::string node;
  const auto slash = pin.find('/');
  if (slash == std::string::npos) {
    for (const sta::Port& p : netlist.ports)
      if (p.name == pin) node = connection_node(p.connection);
  } else {
    for (const sta::Instance& inst : netlist.instances)
      if (inst.name == pin.substr(0, slash))
        for (const auto& [name, c] : inst.pins)
          if (name == pin.substr(slash + 1)) node = connection_node(c);
  }
  if (node.empty() || node == "vss" || node == "vdd") throw Error(pin + ": no net of the design to measure");
  return node;
}

spice::Job path_job(const std::string& job_id, const sta::Timing& timing, const Stimulus& stimulus,
                    const std::map<std::string, spice::Subckt>& kit, const std::vector<PathPoint>& points) {
  const sta::Netlist& netlist = timing.netlist;
  const sta::Sdc& sdc = timing.sdc;
  const sta::Clock& clock = the_clock(sdc);
  const TimeAxis axis = time_axis(sdc, stimulus);
  const std::string clock_port = clock.sources[0];
  std::ostringstream sources, loads, instances, control;

  // Clock
  std::vector<Event> clock_events;
  for (int k = 0; k < axis.periods; ++k)
    for (int edge : {kRise, kFall})
      clock_events.push_back({axis.at(k, sta::edge_time(clock, edge)), edge, full_swing(transition(sdc, clock_port, edge))});
  std::sort(clock_events.begin(), clock_events.end(), [](const Event& a, const Event& b) { return a.time < b.time; });

  // Inputs
  std::set<std::string> driven;
  for (const sta::Port& port : netlist.ports) {
    if (!port.input) continue;
    const std::string node = connection_node(port.connection);
    const std::string where = fmt::format("{}: input {}", stimulus.file, port.name);
    if (port.name == clock_port) {
      sources << "* clock " << clock.name << ", period " << num(clock.period) << " ns\n"
              << pwl_source("vclock", node, clock_events.front().edge == kRise ? 0 : 1, clock_events, where);
      continue;
    }
    const InputDrive* drive = stimulus.input(port.name);
    if (!drive) fail_at(stimulus.file, 0, "input " + port.name + " has no [[input]]: SPICE must drive every input");
    driven.insert(port.name);
    std::vector<Event> events;
    int level = drive->initial;
    auto delays = sdc.input_delays.find(port.name);
    for (int cycle : drive->cycles) {
      if (delays == sdc.input_delays.end() || !delays->second[kLate])
        fail_at(sdc.file, 0, "input " + port.name + " has edges in the stimulus but no input delay");
      const sta::PortDelay* delay = &*delays->second[kLate];
      if (delay->clock != 0) fail_at(sdc.file, delay->line, "input " + port.name + ": its delay names another clock");
      const int edge = level ? kFall : kRise;
      const double launch = sta::edge_time(clock, delay->clock_fall ? kFall : kRise);
      events.push_back({axis.at(cycle, launch + delay->value), edge, full_swing(transition(sdc, port.name, edge))});
      level = 1 - level;
    }
    sources << pwl_source("vin" + std::to_string(driven.size()), node, drive->initial, events, where);
  }
  for (const InputDrive& d : stimulus.inputs)
    if (!driven.count(d.port)) fail_at(stimulus.file, d.line, "[[input]] " + d.port + " is no input of the design");

  // Loads
  for (const sta::Port& port : netlist.ports) {
    if (port.input) continue;
    auto it = sdc.loads.find(port.name);
    if (it == sdc.loads.end() || !it->second[kLate]) continue;
    loads << "cload_" << connection_node(port.connection) << " " << connection_node(port.connection) << " 0 "
          << num(*it->second[kLate] * 1e-12) << "\n";
  }

  // Instances, and the DELVTO alters of their devices
  std::map<std::string, std::vector<spice::Mos>> devices;
  std::set<std::string> names;
  std::vector<std::pair<std::string, const std::vector<spice::Mos>*>> altered;
  for (const sta::Instance& inst : netlist.instances) {
    auto cell = kit.find(inst.cell);
    if (cell == kit.end()) throw Error("instance " + inst.name + ": the kit has no subcircuit " + inst.cell);
    const std::string name = instance_name(inst.name);
    if (!names.insert(name).second) throw Error("instance " + inst.name + ": another instance has the same ngspice name");
    const liberty::LibraryCell& lib_cell = timing.library.cells.at(inst.cell);
    instances << name;
    for (const std::string& port : cell->second.ports) {
      if (port == "VDD" || port == "VSS") {
        instances << " " << lower(port);
        continue;
      }
      std::string node;
      for (const auto& [pin, c] : inst.pins)
        if (pin == port) node = connection_node(c);
      if (node.empty()) {
        const liberty::LibraryPin* p = lib_cell.pin(port);
        if (!p || p->direction != "output")
          throw Error("instance " + inst.name + ": input " + port + " is unconnected, which SPICE cannot leave floating");
        node = "nc_" + lower(inst.name) + "_" + lower(port);
      }
      instances << " " << node;
    }
    instances << " " << inst.cell << "\n";
    if (!devices.count(inst.cell)) devices[inst.cell] = spice::flatten_cell(kit, inst.cell);
    altered.emplace_back(name, &devices[inst.cell]);
  }

  // Points
  std::vector<spice::PointSpec> specs;
  for (const PathPoint& point : points) {
    control << "echo \"@@ point " << point.name << "\"\n"
            << "reset\n";
    for (const auto& [name, mos] : altered)
      for (const std::string& line : spice::delvto_alters(name, *mos, point.shift)) control << line << "\n";
    // The run stops half a step off the step grid: ngspice 45 ended runs whose stop time was a
    // whole number of 1 ps steps with "timestep too small" at the stop time (p2_gated_latch with
    // 18.6 ps edges, stops 8.0 ns, 8.09 ns and 8.1 ns; 8.0905 ns ran).
    control << "tran " << num(kPathStep) << " " << num(axis.stop() * 1.01 + 10e-12 + kPathStep / 2) << " 0 "
            << num(kPathStep) << "\n";
    spice::PointSpec spec{point.name, {}};
    for (const Probe& p : point.probes) {
      control << fmt::format("meas tran {} when v({})={} {}=1 td={}\n", p.name, node_of(netlist, p.pin), num(kVdd / 2),
                             p.edge == kRise ? "rise" : "fall", num(std::max(0.0, p.after)));
      spec.names.push_back(p.name);
    }
    for (const Probe& p : point.probes) control << "echo \"@ " << point.name << " " << p.name << " $&" << p.name << "\"\n";
    control << "destroy all\n";
    specs.push_back(spec);
  }

  const std::string deck = spice::render(spice::read_deck_template("path_tran.sp"),
                                         {{"title", netlist.top + " (job " + job_id + ")"},
                                          {"vdd", num(kVdd)},
                                          {"sources", sources.str()},
                                          {"loads", loads.str()},
                                          {"instances", instances.str()},
                                          {"points", control.str()}},
                                         "decks/path_tran.sp");
  return spice::Job{job_id, deck, specs};
}

}  // namespace arcdelay::paths
