// The timing graph (architecture §7.2): a node a pin, an arc a net connection or Liberty delay
// arc, a check a Liberty constraint group. Pins held constant by tie-offs switch off the arcs and
// checks they decide, and so do `when` conditions that the constants make false, as OpenSTA does.
#pragma once
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "liberty/expr.h"
#include "liberty/library.h"
#include "sta/netlist.h"
#include "sta/types.h"

namespace arcdelay::sta {

struct Node {
  std::string name;  // INSTANCE/PIN, or the port's name
  int instance = -1;  // -1 for a port
  const liberty::LibraryPin* pin = nullptr;
  bool input_port = false, output_port = false;
  bool drives = false;  // an input port or an instance output: the driver of its net
  int net = -1;
  liberty::Logic value = liberty::Logic::unknown;
};

enum class ArcKind {
  wire,           // a net's driver to one of its loads: no delay, the slew passes unchanged
  combinational,  // with its timing_sense
  launch,         // rising_edge or falling_edge: a register's clock pin to its output
  latch_data,     // a latch's D to Q: late arrivals pass only while the latch is open (§7.3)
  asynchronous,   // clear and preset: always off, as in OpenSTA by default; their pins are checked
                  // by recovery and removal
};

struct Arc {
  int from = -1, to = -1;
  ArcKind kind = ArcKind::wire;
  const liberty::LibraryTiming* timing = nullptr;
  bool transition[2][2] = {};  // [at from][at to]: the pairs of edges the arc carries
  bool disabled = false;
  std::string disabled_by;
};

enum class CheckRole { setup, hold, recovery, removal };

// A constraint group of an instance: `data` is checked against the `clock_edge` of `clock`.
struct Check {
  int data = -1, clock = -1;
  CheckRole role = CheckRole::setup;
  int clock_edge = kRise;
  const liberty::LibraryTiming* timing = nullptr;
  int latch = -1;             // a latch's D against its enable: the latch's index
  bool clock_gating = false;  // an ICG's enable or test pin against its clock
  bool disabled = false;
  std::string disabled_by;
};

// A latch instance: its data and enable pins, and the edge at the enable pin that opens it.
struct GraphLatch {
  int instance = -1;
  int data = -1, enable = -1;
  int open_edge = kRise;  // rise for an enable "GATE", fall for "!GATE_N"
};

struct GraphInstance {
  std::string name;
  const liberty::LibraryCell* cell = nullptr;
  std::map<std::string, int> pins;  // by pin name
};

struct Graph {
  const liberty::Library* library = nullptr;
  std::vector<Node> nodes;
  std::vector<Arc> arcs;
  std::vector<Check> checks;
  std::vector<GraphInstance> instances;
  std::vector<GraphLatch> latches;
  std::vector<std::vector<int>> fanin, fanout;  // arcs that are on, by node
  // Every arc's `from` before its `to`; when latches close a loop, every arc but the latches' D to
  // Q, and then `latch_loops` is set and arrivals iterate (§7.3).
  std::vector<int> order;
  bool latch_loops = false;
  std::map<std::string, int> index;
  std::vector<std::string> inputs, outputs;

  // The node of that name; -1 when there is none.
  int node(const std::string& name) const;
};

bool is_late_check(CheckRole role);
const char* role_name(CheckRole role);

// Builds the graph of a netlist on a library (kept by pointer). Fails on a library whose units
// are not 1ns and (1,pf); on an instance of a cell that the library lacks, that has no timing
// groups, or that the calculator cannot time (a latch whose enable is not one pin or its inverse,
// or is constant; a statetable that is not a clock gate), naming the instance; on a net with two
// drivers; on a timing group of a type it does not know or without the tables or timing_sense it
// needs (file:line); and on a loop of arcs that no latch D to Q arc closes, naming its pins.
Graph build_graph(const Netlist& netlist, const liberty::Library& library);

}  // namespace arcdelay::sta
