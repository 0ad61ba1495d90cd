#include "sta/graph.h"

#include <cctype>
#include <deque>

#include "common/error.h"
#include "common/text.h"

namespace arcdelay::sta {

using liberty::Library;
using liberty::LibraryCell;
using liberty::LibraryTiming;
using liberty::Logic;

int Graph::node(const std::string& name) const {
  auto it = index.find(name);
  return it == index.end() ? -1 : it->second;
}

bool is_late_check(CheckRole role) { return role == CheckRole::setup || role == CheckRole::recovery; }

const char* role_name(CheckRole role) {
  switch (role) {
    case CheckRole::setup: return "setup";
    case CheckRole::hold: return "hold";
    case CheckRole::recovery: return "recovery";
    case CheckRole::removal: return "removal";
  }
  return "";
}

namespace {

std::string strip(const std::string& text) {
  std::string out;
  for (char c : text)
    if (!std::isspace(static_cast<unsigned char>(c))) out += c;
  return out;
}

std::string where(const Library& library, const LibraryTiming& t) {
  return library.path + ":" + std::to_string(t.line);
}

// Each table's template must name the variables of its group, in either order.
void check_axes(const Library& library, const LibraryTiming& t, const std::string& first,
                const std::string& second) {
  for (const auto& [name, table] : t.tables) {
    auto it = library.templates.find(table.template_name);
    if (it == library.templates.end())
      throw Error(where(library, t) + ": " + name + " uses template " + table.template_name +
                  ", which the library does not define");
    for (const std::string& v : {it->second.variable_1, it->second.variable_2})
      if (!v.empty() && v != first && v != second)
        throw Error(where(library, t) + ": " + name + " of template " + table.template_name + " is indexed by " + v +
                    ", expected " + first + " and " + second);
  }
}

struct Builder {
  const Netlist& netlist;
  const Library& library;
  Graph graph;
  std::map<const LibraryTiming*, std::unique_ptr<liberty::Expr>> whens;

  int add_node(Node node) {
    const int id = static_cast<int>(graph.nodes.size());
    if (!graph.index.emplace(node.name, id).second)
      throw Error(netlist.verilog + ": two pins or ports are named " + node.name);
    graph.nodes.push_back(std::move(node));
    return id;
  }

  void check_units() {
    if (lower(library.time_unit) != "1ns")
      fail_at(library.path, library.time_unit_line,
              "time_unit is \"" + library.time_unit + "\"; the calculator reads libraries in 1ns");
    if (library.capacitance_unit_value != 1 || library.capacitance_unit_name != "pf")
      fail_at(library.path, library.capacitance_unit_line,
              "capacitive_load_unit must be (1,pf) for the calculator");
  }

  const LibraryCell& cell_of(const Instance& inst) const {
    const std::string at = netlist.verilog + ": instance " + inst.name + " (" + inst.cell + ")";
    auto it = library.cells.find(inst.cell);
    if (it == library.cells.end()) throw Error(at + ": library " + library.path + " has no cell " + inst.cell);
    const LibraryCell& cell = it->second;
    if (cell.timings.empty()) throw Error(at + ": cell " + inst.cell + " has no timing groups in " + library.path);
    if (cell.state_groups.size() > 1) throw Error(at + ": a cell of more than one ff or latch group");
    if (cell.statetable && !cell.clock_gate)
      throw Error(at + ": a statetable that is not a clock gate; the calculator does not time it");
    return cell;
  }

  // The latch group of a cell, or null.
  static const liberty::StateGroup* latch_group(const LibraryCell& cell) {
    for (const auto& s : cell.state_groups)
      if (s.kind == "latch") return &s;
    return nullptr;
  }

  // A latch's enable must be one pin or its inverse, with the edge arc to Q that opens it.
  void add_latch(int instance) {
    const GraphInstance& gi = graph.instances[instance];
    const liberty::StateGroup* group = latch_group(*gi.cell);
    if (!group) return;
    const std::string at = netlist.verilog + ": instance " + gi.name + " (" + gi.cell->name + ")";
    std::string enable = strip(group->enable);
    GraphLatch latch;
    latch.instance = instance;
    latch.open_edge = kRise;
    if (!enable.empty() && enable[0] == '!') {
      enable = strip(enable.substr(1));
      latch.open_edge = kFall;
    }
    const std::string data = strip(group->data_in);
    auto pin = [&](const std::string& name, const char* what) {
      auto it = gi.pins.find(name);
      if (it == gi.pins.end() || !graph.nodes[it->second].pin || graph.nodes[it->second].drives)
        throw Error(at + ": latch " + what + " \"" + name + "\" is not one input pin or its inverse; " +
                    "the calculator does not time it");
      return it->second;
    };
    latch.enable = pin(enable, "enable");
    latch.data = pin(data, "data_in");
    bool opens = false;
    for (const LibraryTiming& t : gi.cell->timings)
      if (t.related_pin == enable && (t.timing_type == "rising_edge" || t.timing_type == "falling_edge"))
        opens = (t.timing_type == "rising_edge") == (latch.open_edge == kRise);
    if (!opens)
      throw Error(at + ": latch enable \"" + group->enable + "\" has no " +
                  (latch.open_edge == kRise ? "rising_edge" : "falling_edge") + " arc to its output");
    graph.latches.push_back(latch);
  }

  void add_nodes(std::vector<std::vector<int>>* drivers, std::vector<std::vector<int>>* loads) {
    drivers->assign(netlist.nets, {});
    loads->assign(netlist.nets, {});
    for (const Port& p : netlist.ports) {
      Node n;
      n.name = p.name;
      n.input_port = p.input;
      n.output_port = !p.input;
      n.drives = p.input;
      n.net = p.connection.net;
      if (p.connection.tie) n.value = p.connection.tie == '1' ? Logic::one : Logic::zero;
      const int id = add_node(n);
      (p.input ? graph.inputs : graph.outputs).push_back(p.name);
      if (n.net >= 0) (p.input ? *drivers : *loads)[n.net].push_back(id);
    }
    for (const Instance& inst : netlist.instances) {
      const LibraryCell& cell = cell_of(inst);
      GraphInstance gi;
      gi.name = inst.name;
      gi.cell = &cell;
      const int instance = static_cast<int>(graph.instances.size());
      for (const auto& pin : cell.pins) {
        if (pin.direction == "internal") continue;
        if (pin.direction != "input" && pin.direction != "output")
          throw Error(library.path + ":" + std::to_string(pin.line) + ": pin " + pin.name + " of cell " + cell.name +
                      " is " + (pin.direction.empty() ? "without direction" : pin.direction) +
                      "; the calculator times input and output pins");
        Node n;
        n.name = inst.name + "/" + pin.name;
        n.instance = instance;
        n.pin = &pin;
        n.drives = pin.direction == "output";
        gi.pins[pin.name] = add_node(n);
      }
      for (const auto& [pin, connection] : inst.pins) {
        auto it = gi.pins.find(pin);
        if (it == gi.pins.end())
          throw Error(netlist.verilog + ": instance " + inst.name + " connects pin " + pin + ", which cell " +
                      cell.name + " does not have");
        Node& n = graph.nodes[it->second];
        n.net = connection.net;
        if (connection.tie) {
          if (n.drives)
            throw Error(netlist.verilog + ": output " + n.name + " is tied to a constant");
          n.value = connection.tie == '1' ? Logic::one : Logic::zero;
        }
        if (n.net >= 0) (n.drives ? *drivers : *loads)[n.net].push_back(it->second);
      }
      graph.instances.push_back(std::move(gi));
      add_latch(instance);
    }
  }

  void add_wires(const std::vector<std::vector<int>>& drivers, const std::vector<std::vector<int>>& loads) {
    for (int net = 0; net < netlist.nets; ++net) {
      if (drivers[net].size() > 1)
        throw Error(netlist.verilog + ": the net of " + graph.nodes[drivers[net][0]].name + " and " +
                    graph.nodes[drivers[net][1]].name + " has two drivers");
      if (drivers[net].empty()) continue;
      for (int load : loads[net]) {
        Arc a;
        a.from = drivers[net][0];
        a.to = load;
        a.transition[kRise][kRise] = a.transition[kFall][kFall] = true;
        graph.arcs.push_back(a);
      }
    }
  }

  // The edges a delay arc carries: its sense, narrowed to the output edges that have tables.
  void set_transitions(const LibraryTiming& t, Arc* a) {
    const bool rise = t.tables.count("cell_rise") > 0, fall = t.tables.count("cell_fall") > 0;
    if (rise != (t.tables.count("rise_transition") > 0) || fall != (t.tables.count("fall_transition") > 0))
      throw Error(where(library, t) + ": a delay table without its transition table, or the reverse");
    if (!rise && !fall) throw Error(where(library, t) + ": a " + t.timing_type + " group without delay tables");
    const bool out[2] = {rise && t.timing_type != "combinational_fall", fall && t.timing_type != "combinational_rise"};
    if (a->kind == ArcKind::launch) {
      const int in = t.timing_type == "rising_edge" ? kRise : kFall;
      for (int o : {kRise, kFall}) a->transition[in][o] = out[o];
      return;
    }
    if (t.timing_sense.empty())
      throw Error(where(library, t) + ": a " + t.timing_type + " group without timing_sense");
    for (int i : {kRise, kFall})
      for (int o : {kRise, kFall}) {
        bool carried = false;
        if (t.timing_sense == "positive_unate") carried = i == o;
        else if (t.timing_sense == "negative_unate") carried = i != o;
        else if (t.timing_sense == "non_unate") carried = true;
        else throw Error(where(library, t) + ": timing_sense " + t.timing_sense + " is not known");
        a->transition[i][o] = carried && out[o];
      }
  }

  void add_cell_arcs() {
    for (const GraphInstance& gi : graph.instances) {
      const liberty::StateGroup* latch = latch_group(*gi.cell);
      for (const LibraryTiming& t : gi.cell->timings) {
        const std::string& type = t.timing_type;
        auto pin_node = [&](const std::string& pin) {
          auto it = gi.pins.find(pin);
          if (it == gi.pins.end())
            throw Error(where(library, t) + ": timing group of pin " + pin + ", which is not an input or output");
          return it->second;
        };
        if (type == "min_pulse_width" || type == "minimum_period") continue;
        if (!t.when.empty())
          whens[&t] = std::make_unique<liberty::Expr>(liberty::Expr::parse(t.when, where(library, t) + ": when"));
        const int to = pin_node(t.pin), from = pin_node(t.related_pin);
        if (type == "combinational" || type == "combinational_rise" || type == "combinational_fall" ||
            type == "rising_edge" || type == "falling_edge") {
          Arc a;
          a.from = from;
          a.to = to;
          a.timing = &t;
          a.kind = type.find("edge") != std::string::npos ? ArcKind::launch : ArcKind::combinational;
          check_axes(library, t, "input_net_transition", "total_output_net_capacitance");
          set_transitions(t, &a);
          if (latch && a.kind == ArcKind::combinational && t.related_pin == strip(latch->data_in))
            a.kind = ArcKind::latch_data;
          graph.arcs.push_back(a);
        } else if (type == "clear" || type == "preset") {
          Arc a;
          a.from = from;
          a.to = to;
          a.timing = &t;
          a.kind = ArcKind::asynchronous;
          a.disabled = true;
          a.disabled_by = "clear and preset arcs are off";
          graph.arcs.push_back(a);
        } else {
          Check c;
          const auto underscore = type.rfind('_');
          const std::string role = type.substr(0, underscore), edge = underscore == std::string::npos ? "" : type.substr(underscore + 1);
          if (role == "setup") c.role = CheckRole::setup;
          else if (role == "hold") c.role = CheckRole::hold;
          else if (role == "recovery") c.role = CheckRole::recovery;
          else if (role == "removal") c.role = CheckRole::removal;
          else throw Error(where(library, t) + ": timing_type " + type + " is not one the calculator knows");
          if (edge != "rising" && edge != "falling")
            throw Error(where(library, t) + ": timing_type " + type + " is not one the calculator knows");
          if (!t.tables.count("rise_constraint") && !t.tables.count("fall_constraint"))
            throw Error(where(library, t) + ": a " + type + " group without constraint tables");
          check_axes(library, t, "constrained_pin_transition", "related_pin_transition");
          c.data = to;
          c.clock = from;
          c.clock_edge = edge == "rising" ? kRise : kFall;
          c.timing = &t;
          c.clock_gating = gi.cell->clock_gate && graph.nodes[to].pin->clock_gate_enable;
          mark_latch_check(&c);
          graph.checks.push_back(c);
        }
      }
    }
  }

  // A setup or hold group of a latch's D against its enable is on the closing edge.
  void mark_latch_check(Check* c) {
    for (size_t i = 0; i < graph.latches.size(); ++i) {
      const GraphLatch& latch = graph.latches[i];
      if (latch.data != c->data || latch.enable != c->clock) continue;
      if (c->role != CheckRole::setup && c->role != CheckRole::hold) return;
      if (c->clock_edge == latch.open_edge)
        throw Error(where(library, *c->timing) + ": " + c->timing->timing_type + " of latch " +
                    graph.nodes[c->data].name + " is on its opening edge; latches are checked on the closing edge");
      c->latch = static_cast<int>(i);
      return;
    }
  }

  // The graph's order, leaving out latch D to Q arcs where asked. False where a loop remains,
  // with the pins still waiting in `waiting`.
  bool levelise(bool latch_arcs, std::string* waiting) {
    const size_t n = graph.nodes.size();
    std::vector<int> indegree(n, 0);
    std::vector<std::vector<int>> out(n);
    for (size_t i = 0; i < graph.arcs.size(); ++i) {
      const Arc& a = graph.arcs[i];
      if (a.kind == ArcKind::asynchronous || (a.kind == ArcKind::latch_data && !latch_arcs)) continue;
      ++indegree[a.to];
      out[a.from].push_back(static_cast<int>(i));
    }
    graph.order.clear();
    std::deque<int> ready;
    for (size_t i = 0; i < n; ++i)
      if (indegree[i] == 0) ready.push_back(static_cast<int>(i));
    while (!ready.empty()) {
      const int v = ready.front();
      ready.pop_front();
      graph.order.push_back(v);
      for (int arc : out[v])
        if (--indegree[graph.arcs[arc].to] == 0) ready.push_back(graph.arcs[arc].to);
    }
    if (graph.order.size() == n) return true;
    int listed = 0;
    waiting->clear();
    for (size_t i = 0; i < n && listed < 8; ++i)
      if (indegree[i] > 0) *waiting += (listed++ ? ", " : "") + graph.nodes[i].name;
    return false;
  }

  void levelise() {
    std::string waiting;
    if (levelise(true, &waiting)) return;
    graph.latch_loops = true;
    if (!levelise(false, &waiting)) throw Error(netlist.verilog + ": a loop of arcs through " + waiting);
  }

  std::map<std::string, Logic> pin_values(const GraphInstance& gi) const {
    std::map<std::string, Logic> values;
    for (const auto& [pin, node] : gi.pins) values[pin] = graph.nodes[node].value;
    return values;
  }

  // Constants from tie-offs, through wires and the functions of the cells' outputs.
  void propagate_constants() {
    std::vector<std::vector<int>> wires_in(graph.nodes.size());
    for (size_t i = 0; i < graph.arcs.size(); ++i)
      if (graph.arcs[i].kind == ArcKind::wire) wires_in[graph.arcs[i].to].push_back(static_cast<int>(i));
    for (int v : graph.order) {
      Node& node = graph.nodes[v];
      for (int arc : wires_in[v]) node.value = graph.nodes[graph.arcs[arc].from].value;
      if (node.instance >= 0 && node.drives && !node.pin->function.empty()) {
        const GraphInstance& gi = graph.instances[node.instance];
        const liberty::Expr f = liberty::Expr::parse(node.pin->function, library.path + ":" +
                                                                             std::to_string(node.pin->line) + ": function");
        node.value = f.eval3(pin_values(gi));
      }
    }
  }

  std::string switched_off(int instance, const LibraryTiming* t, std::initializer_list<int> pins) const {
    for (int p : pins)
      if (graph.nodes[p].value != Logic::unknown) return graph.nodes[p].name + " is constant";
    auto it = whens.find(t);
    if (it != whens.end() && it->second->eval3(pin_values(graph.instances[instance])) == Logic::zero)
      return "when " + t->when + " is 0";
    return "";
  }

  // OpenSTA holds a latch with a constant enable open or closed; the calculator refuses it.
  void check_latch_enables() const {
    for (const GraphLatch& latch : graph.latches)
      if (graph.nodes[latch.enable].value != Logic::unknown)
        throw Error(netlist.verilog + ": latch " + graph.instances[latch.instance].name + ": enable " +
                    graph.nodes[latch.enable].name + " is constant; the calculator does not time a latch held open or closed");
  }

  void switch_off() {
    for (Arc& a : graph.arcs)
      if (a.kind == ArcKind::combinational || a.kind == ArcKind::launch || a.kind == ArcKind::latch_data) {
        a.disabled_by = switched_off(graph.nodes[a.to].instance, a.timing, {a.from, a.to});
        a.disabled = !a.disabled_by.empty();
      }
    for (Check& c : graph.checks) {
      c.disabled_by = switched_off(graph.nodes[c.data].instance, c.timing, {c.data, c.clock});
      c.disabled = !c.disabled_by.empty();
    }
    graph.fanin.assign(graph.nodes.size(), {});
    graph.fanout.assign(graph.nodes.size(), {});
    for (size_t i = 0; i < graph.arcs.size(); ++i) {
      if (graph.arcs[i].disabled) continue;
      graph.fanin[graph.arcs[i].to].push_back(static_cast<int>(i));
      graph.fanout[graph.arcs[i].from].push_back(static_cast<int>(i));
    }
  }
};

}  // namespace

Graph build_graph(const Netlist& netlist, const Library& library) {
  Builder b{netlist, library, {}, {}};
  b.graph.library = &library;
  b.check_units();
  std::vector<std::vector<int>> drivers, loads;
  b.add_nodes(&drivers, &loads);
  b.add_wires(drivers, loads);
  b.add_cell_arcs();
  b.levelise();
  b.propagate_constants();
  b.check_latch_enables();
  b.switch_off();
  return std::move(b.graph);
}

}  // namespace arcdelay::sta
