#include "sta/latch.h"

#include "common/error.h"
#include "sta/checks.h"

namespace arcdelay::sta {

LatchRelation latch_relation(const Clock& launch, int launch_edge, const Clock& enable, int open_edge) {
  const int close_edge = open_edge == kRise ? kFall : kRise;
  const Relation setup = edge_relations(launch, launch_edge, enable, close_edge).setup;
  const double open_offset = edge_time(enable, open_edge), close_offset = edge_time(enable, close_edge);
  LatchRelation r;
  r.launch_cycle = setup.launch_cycle;
  r.close_time = setup.capture_time;
  r.open_cycle = setup.capture_cycle - (open_offset > close_offset ? 1 : 0);
  r.open_time = r.open_cycle * enable.period + open_offset;
  return r;
}

namespace {

std::string latch_name(const Graph& graph, const GraphLatch& latch) {
  return graph.instances[latch.instance].name;
}

// The clock arrival of a tag at the enable, the same early and late.
double enable_arrival(const Graph& graph, const Sdc& sdc, const GraphLatch& latch, const Tag& tag,
                      const TagArrivals& at, int edge) {
  const double early = at.at[edge][kEarly].time, late = at.at[edge][kLate].time;
  if (!same_time(early, late))
    throw Error("clock " + sdc.clocks[tag.clock].name + " arrives at " + graph.nodes[latch.enable].name +
                " at different early and late times; the calculator does not remove clock reconvergence pessimism");
  return early;
}

}  // namespace

std::optional<LatchWindow> latch_window(const Graph& graph, const Sdc& sdc, const Delays& delays,
                                        const Arrivals& arrivals, int latch_index, const Tag& data_tag,
                                        int data_edge) {
  const GraphLatch& latch = graph.latches[latch_index];
  const int open_pin_edge = latch.open_edge, close_pin_edge = latch.open_edge == kRise ? kFall : kRise;

  // Opening and closing clock edges at the enable
  const TagArrivals* open = nullptr;
  for (const TagArrivals& ta : arrivals.nodes[latch.enable]) {
    const Tag& tag = arrivals.tags[ta.tag];
    if (!tag.clock_path || !ta.at[open_pin_edge][kEarly].valid) continue;
    if (open)
      throw Error("latch " + latch_name(graph, latch) + ": its enable " + graph.nodes[latch.enable].name +
                  " is opened by more than one clock edge; the calculator times a latch on one clock");
    open = &ta;
  }
  if (!open) return std::nullopt;
  const Tag& open_tag = arrivals.tags[open->tag];
  const TagArrivals* close = nullptr;
  for (const TagArrivals& ta : arrivals.nodes[latch.enable]) {
    const Tag& tag = arrivals.tags[ta.tag];
    if (tag.clock_path && tag.clock == open_tag.clock && tag.edge != open_tag.edge &&
        ta.at[close_pin_edge][kEarly].valid)
      close = &ta;
  }
  const Clock& clock = sdc.clocks[open_tag.clock];
  if (!close)
    throw Error("latch " + latch_name(graph, latch) + ": clock " + clock.name + " opens its enable " +
                graph.nodes[latch.enable].name + " but does not close it");

  LatchWindow w;
  w.clock = open_tag.clock;
  w.open_edge = open_tag.edge;
  const int close_edge = open_tag.edge == kRise ? kFall : kRise;
  const double open_latency =
      enable_arrival(graph, sdc, latch, open_tag, *open, open_pin_edge) - edge_time(clock, open_tag.edge);
  w.close_latency =
      enable_arrival(graph, sdc, latch, arrivals.tags[close->tag], *close, close_pin_edge) - edge_time(clock, close_edge);
  const Clock& launch = sdc.clocks[data_tag.clock];
  const LatchRelation r = latch_relation(launch, data_tag.edge, clock, open_tag.edge);
  w.launch_shift = r.launch_cycle * launch.period;
  w.open_shift = r.open_cycle * clock.period;
  w.open = r.open_time + open_latency;
  w.close = r.close_time + w.close_latency;

  // Setup on the closing edge, as the data path's analysis sees the two pins
  const char* table = data_edge == kRise ? "rise_constraint" : "fall_constraint";
  for (const Check& check : graph.checks) {
    if (check.latch != latch_index || check.role != CheckRole::setup || check.disabled) continue;
    if (!check.timing->tables.count(table)) continue;
    const double clock_slew = delays.ideal_clock_pin[latch.enable] ? 0.0 : delays.slew[latch.enable][close_pin_edge][kLate];
    w.setup = check_margin(graph, check, data_edge, delays.slew[latch.data][data_edge][kLate], clock_slew);
    break;
  }
  return w;
}

Borrow borrow_of(double arrival, const LatchWindow& window) {
  Borrow b;
  b.borrow = arrival - window.open;
  if (b.borrow <= 0) {
    b.borrow = 0;
    b.required = window.open;
    b.slack = window.open - arrival;
    return b;
  }
  b.passes = true;
  const double largest = window.largest();
  if (b.borrow <= largest) {
    b.required = arrival;
  } else {
    b.borrow = largest;
    b.required = window.open + largest;
  }
  b.slack = b.required - arrival;
  b.through = b.required;
  return b;
}

}  // namespace arcdelay::sta
