#include "sta/delay.h"

#include <cmath>
#include <deque>
#include <limits>

#include "common/error.h"
#include "liberty/lookup.h"

namespace arcdelay::sta {

namespace {

// The table's value with each axis taken from the variable its template names.
double lookup_by_variables(const Graph& graph, const liberty::Table& table,
                           const std::map<std::string, double>& at) {
  const liberty::Template& t = graph.library->templates.at(table.template_name);
  auto value = [&](const std::string& variable) {
    auto it = at.find(variable);
    if (it == at.end())
      throw Error(graph.library->path + ": template " + t.name + " is indexed by " + variable +
                  ", which this lookup does not give");
    return it->second;
  };
  if (t.variable_1.empty()) throw Error(graph.library->path + ": template " + t.name + " has no variable_1");
  const double x1 = value(t.variable_1);
  return liberty::lookup(table, x1, t.variable_2.empty() ? 0.0 : value(t.variable_2));
}

constexpr int kSlewPasses = 100;

const char* delay_table(int edge) { return edge == kRise ? "cell_rise" : "cell_fall"; }
const char* transition_table(int edge) { return edge == kRise ? "rise_transition" : "fall_transition"; }

// One pass of slews and delays in the graph's order. True where a slew moved.
bool slew_pass(const Graph& graph, const Sdc& sdc, Delays* delays) {
  Delays& d = *delays;
  const double none[2] = {-std::numeric_limits<double>::infinity(), std::numeric_limits<double>::infinity()};
  bool moved = false;
  for (int v : graph.order) {
    const Node& node = graph.nodes[v];
    if (graph.fanin[v].empty()) {
      auto it = sdc.input_transitions.find(node.name);
      for (int edge : {kRise, kFall})
        for (int mode : {kLate, kEarly})
          d.slew[v][edge][mode] =
              node.input_port && it != sdc.input_transitions.end() && it->second[edge][mode] ? *it->second[edge][mode] : 0.0;
      continue;
    }
    PerEdge slew{{{none[kLate], none[kEarly]}, {none[kLate], none[kEarly]}}};
    for (int arc : graph.fanin[v]) {
      const Arc& a = graph.arcs[arc];
      ArcDelay& ad = d.arcs[arc];
      for (int in : {kRise, kFall})
        for (int out : {kRise, kFall}) {
          if (!a.transition[in][out]) continue;
          for (int mode : {kLate, kEarly}) {
            const double in_slew =
                a.kind == ArcKind::launch && d.ideal_clock_pin[a.from] ? 0.0 : d.slew[a.from][in][mode];
            if (a.kind == ArcKind::wire) {
              ad.delay[in][out][mode] = 0;
              ad.slew[in][out][mode] = in_slew;
            } else {
              const auto& tables = a.timing->tables;
              ad.delay[in][out][mode] = arc_table(graph, tables.at(delay_table(out)), in_slew, d.load[v][mode]);
              ad.slew[in][out][mode] = arc_table(graph, tables.at(transition_table(out)), in_slew, d.load[v][mode]);
            }
            slew[out][mode] = later(mode, slew[out][mode], ad.slew[in][out][mode]);
          }
        }
    }
    for (int edge : {kRise, kFall})
      for (int mode : {kLate, kEarly}) {
        const double kept = std::isfinite(slew[edge][mode]) ? slew[edge][mode] : 0.0;
        moved = moved || kept != d.slew[v][edge][mode];
        d.slew[v][edge][mode] = kept;
      }
  }
  return moved;
}

}  // namespace

double later(int mode, double kept, double candidate) {
  return mode == kLate ? std::max(kept, candidate) : std::min(kept, candidate);
}

double arc_table(const Graph& graph, const liberty::Table& table, double slew, double load) {
  return lookup_by_variables(graph, table, {{"input_net_transition", slew}, {"total_output_net_capacitance", load}});
}

double check_margin(const Graph& graph, const Check& check, int data_edge, double data_slew, double clock_slew) {
  const auto& tables = check.timing->tables;
  auto it = tables.find(data_edge == kRise ? "rise_constraint" : "fall_constraint");
  if (it == tables.end())
    throw Error(graph.library->path + ":" + std::to_string(check.timing->line) + ": no " +
                (data_edge == kRise ? "rise_constraint" : "fall_constraint"));
  return lookup_by_variables(graph, it->second,
                             {{"constrained_pin_transition", data_slew}, {"related_pin_transition", clock_slew}});
}

std::vector<std::vector<int>> clock_reach(const Graph& graph, const Sdc& sdc) {
  std::vector<std::vector<int>> reach(graph.nodes.size());
  for (size_t c = 0; c < sdc.clocks.size(); ++c) {
    std::vector<bool> seen(graph.nodes.size(), false);
    std::deque<int> queue;
    for (const std::string& source : sdc.clocks[c].sources) {
      const int v = graph.node(source);
      if (v < 0) throw Error(sdc.file + ": clock source " + source + " is not in the netlist");
      if (!seen[v]) queue.push_back(v);
      seen[v] = true;
    }
    while (!queue.empty()) {
      const int v = queue.front();
      queue.pop_front();
      reach[v].push_back(static_cast<int>(c));
      for (int arc : graph.fanout[v]) {
        const Arc& a = graph.arcs[arc];
        if (a.kind != ArcKind::wire && a.kind != ArcKind::combinational) continue;
        if (!seen[a.to]) queue.push_back(a.to);
        seen[a.to] = true;
      }
    }
  }
  return reach;
}

Delays calculate_delays(const Graph& graph, const Sdc& sdc) {
  const size_t n = graph.nodes.size();
  Delays d;
  d.load.assign(n, {0.0, 0.0});
  d.slew.assign(n, PerEdge{});
  d.arcs.assign(graph.arcs.size(), ArcDelay{});
  d.ideal_clock_pin.assign(n, false);

  // Register clock pins of ideal clocks
  const auto reach = clock_reach(graph, sdc);
  std::vector<bool> register_clock(n, false);
  for (const Arc& a : graph.arcs)
    if (a.kind == ArcKind::launch && !a.disabled) register_clock[a.from] = true;
  for (const Check& c : graph.checks)
    if (!c.disabled) register_clock[c.clock] = true;
  for (size_t v = 0; v < n; ++v) {
    if (!register_clock[v] || reach[v].empty()) continue;
    bool ideal = false, propagated = false;
    for (int c : reach[v]) (sdc.clocks[c].propagated ? propagated : ideal) = true;
    if (ideal && propagated)
      throw Error(sdc.file + ": clock pin " + graph.nodes[v].name +
                  " is reached by both an ideal and a propagated clock; its slew would be ambiguous");
    d.ideal_clock_pin[v] = ideal;
  }

  // Loads
  auto port_load = [&](const std::string& port, int mode) {
    auto it = sdc.loads.find(port);
    return it != sdc.loads.end() && it->second[mode] ? *it->second[mode] : 0.0;
  };
  for (size_t v = 0; v < n; ++v) {
    const Node& driver = graph.nodes[v];
    if (!driver.drives) continue;
    for (int mode : {kLate, kEarly}) {
      double load = driver.input_port ? port_load(driver.name, mode) : 0.0;
      for (int arc : graph.fanout[v]) {
        const Arc& a = graph.arcs[arc];
        if (a.kind != ArcKind::wire) continue;
        const Node& pin = graph.nodes[a.to];
        if (pin.output_port) {
          load += port_load(pin.name, mode);
        } else {
          if (!pin.pin->capacitance)
            throw Error(graph.library->path + ":" + std::to_string(pin.pin->line) + ": pin " + pin.pin->name + " of cell " +
                        graph.instances[pin.instance].cell->name + " has no capacitance (load of " + driver.name + ")");
          load += *pin.pin->capacitance;
        }
      }
      d.load[v][mode] = load;
    }
  }

  // Where latches close loops, a latch's D to Q arc may come before D's slew is known. Passes
  // go on until no slew moves. Slews settle geometrically along a loop, so a count far above
  // what that needs marks a loop that does not settle.
  slew_pass(graph, sdc, &d);
  if (!graph.latch_loops) return d;
  for (int n = 1; n < kSlewPasses; ++n)
    if (!slew_pass(graph, sdc, &d)) return d;
  throw Error(graph.library->path + ": slews around a loop through latches do not settle within " +
              std::to_string(kSlewPasses) + " passes");
}

}  // namespace arcdelay::sta
