// Arrivals (architecture §7.2): late and early, rise and fall apart, each kept under the clock
// edge that launched it, as OpenSTA keeps its tags. Clock arrivals start at the clocks' sources
// and end at register clock pins, where launch arcs turn them into data arrivals.
#pragma once
#include <vector>

#include "sta/delay.h"
#include "sta/graph.h"
#include "sta/sdc.h"

namespace arcdelay::sta {

// The clock edge (at the clock's source) that an arrival descends from, and whether the arrival
// is still on the clock network.
struct Tag {
  int clock = -1;
  int edge = kRise;
  bool clock_path = false;
  bool operator==(const Tag& o) const {
    return clock == o.clock && edge == o.edge && clock_path == o.clock_path;
  }
};

struct Arrival {
  bool valid = false;
  double time = 0;
  int arc = -1;  // the arc it came through; -1 where it starts
  int from_tag = -1, from_edge = kRise;
};

struct TagArrivals {
  int tag = -1;
  Arrival at[2][2];  // [rise, fall][late, early]
};

struct Arrivals {
  std::vector<Tag> tags;
  std::vector<std::vector<TagArrivals>> nodes;  // by node

  const TagArrivals* find(int node, int tag) const;
};

// The time of a clock's edge in its first period.
double edge_time(const Clock& clock, int edge);

// Arrivals of every node in the graph's order: clock sources at their edges; inputs at their
// input delay after the edge of its clock; ideal clocks through the clock network without delay,
// propagated ones with their arcs' delays; the latest for late analysis, the earliest for early.
Arrivals propagate_arrivals(const Graph& graph, const Sdc& sdc, const Delays& delays);

}  // namespace arcdelay::sta
