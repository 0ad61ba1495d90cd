// Delay calculation (architecture §7.2): loads, one slew a pin and edge, and the delay of every
// arc, as OpenSTA computes them without wires.
#pragma once
#include <array>
#include <vector>

#include "sta/graph.h"
#include "sta/sdc.h"

namespace arcdelay::sta {

using PerEdge = std::array<std::array<double, 2>, 2>;  // [rise, fall][late, early]

struct ArcDelay {
  double delay[2][2][2] = {};  // [edge at from][edge at to][late, early]
  double slew[2][2][2] = {};
};

struct Delays {
  std::vector<std::array<double, 2>> load;  // by node, for nodes that drive a net: [late, early]
  std::vector<PerEdge> slew;                // by node
  std::vector<ArcDelay> arcs;               // by arc
  // Register clock pins that an ideal clock reaches: launch arcs and checks see the ideal clock's
  // slew there (zero, as no set_clock_transition is taken), not the slew of the clock network.
  std::vector<bool> ideal_clock_pin;
};

// The later or the earlier of two values: the larger for late analysis, the smaller for early.
// OpenSTA keeps one slew a pin and edge this way, whichever arrival is the worst.
double later(int mode, double kept, double candidate);

// Which clocks reach each node through wires and combinational arcs.
std::vector<std::vector<int>> clock_reach(const Graph& graph, const Sdc& sdc);

// Loads (driven pins' capacitance plus set_load), slews (input ports from set_input_transition,
// zero where none) and delays, node by node in the graph's order. A load pin without capacitance
// in the library is an error naming it; so is a register clock pin reached by both an ideal and a
// propagated clock.
Delays calculate_delays(const Graph& graph, const Sdc& sdc);

// The setup or hold time of a check for the data edge given, from its rise_constraint or
// fall_constraint table at the data pin's and the clock pin's slews.
double check_margin(const Graph& graph, const Check& check, int data_edge, double data_slew, double clock_slew);

// A delay or transition table at the input slew and the load.
double arc_table(const Graph& graph, const liberty::Table& table, double slew, double load);

}  // namespace arcdelay::sta
