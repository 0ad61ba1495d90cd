#include "paths/segments.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::paths {

using sta::kLate;

std::string Segment::name() const { return end + " " + sta::transition_name(end_edge); }

bool Segment::propagated_clock() const {
  return clock.size() > 1 && std::abs(clock.back().time - clock.front().time) > 0;
}

namespace {

const sta::GraphLatch* latch_with(const sta::Graph& graph, int node, bool data) {
  for (const sta::GraphLatch& l : graph.latches)
    if ((data ? l.data : l.enable) == node) return &l;
  return nullptr;
}

bool is_flip_flop_clock(const sta::Graph& graph, int node) {
  for (int arc : graph.fanout[node])
    if (graph.arcs[arc].kind == sta::ArcKind::launch && !latch_with(graph, node, false)) return true;
  return false;
}

bool is_clock_gate_output(const sta::Graph& graph, const sta::Node& node) {
  return node.instance >= 0 && graph.instances[node.instance].cell->clock_gate && node.pin &&
         node.pin->direction == "output";
}

// The enable's clock path at its opening edge, from the clock's source, in the frame where the
// enable opens at `open`.
std::vector<ClockPin> clock_path(const sta::Timing& timing, const sta::GraphLatch& latch, double open) {
  const sta::Graph& graph = timing.graph;
  const sta::Arrivals& arrivals = timing.arrivals;
  int tag = -1;
  for (const sta::TagArrivals& ta : arrivals.nodes[latch.enable])
    if (arrivals.tags[ta.tag].clock_path && ta.at[latch.open_edge][kLate].valid) {
      if (tag >= 0) throw Error(graph.nodes[latch.enable].name + " is opened by more than one clock edge");
      tag = ta.tag;
    }
  if (tag < 0) throw Error(graph.nodes[latch.enable].name + ": no clock opens it");
  std::vector<ClockPin> pins;
  int node = latch.enable, edge = latch.open_edge;
  for (;;) {
    const sta::Arrival& a = arrivals.find(node, tag)->at[edge][kLate];
    const sta::Node& n = graph.nodes[node];
    pins.push_back({n.name, edge, a.time, a.arc < 0 || is_clock_gate_output(graph, n)});
    if (a.arc < 0) break;
    node = graph.arcs[a.arc].from;
    edge = a.from_edge;
    tag = a.from_tag;
  }
  std::reverse(pins.begin(), pins.end());

  // The enable pin has a figure of its own unless it shares a clock gate's output net
  const int enable_net = graph.nodes[latch.enable].net;
  pins.back().measured = true;
  for (size_t k = 0; k + 1 < pins.size(); ++k)
    if (pins[k].measured && k > 0 && graph.nodes[graph.node(pins[k].pin)].net == enable_net) pins.back().measured = false;
  const sta::Clock& clock = timing.sdc.clocks[arrivals.tags[tag].clock];
  const double shift = std::round((open - pins.back().time) / clock.period) * clock.period;
  for (ClockPin& p : pins) p.time += shift;
  return pins;
}

}  // namespace

std::vector<Segment> segments_of(const sta::Timing& timing, const Stimulus& stimulus) {
  const sta::Graph& graph = timing.graph;
  std::vector<Segment> out;
  for (const sta::CheckResult& check : timing.result.setup_paths) {
    if (check.path.size() < 2) continue;
    Segment s;
    s.end = check.endpoint;
    s.end_edge = check.data_edge;
    const int end_node = graph.node(s.end);
    s.end_kind = check.latch ? "latch" : check.clock_gating ? "clock gate" : graph.nodes[end_node].output_port ? "output" : "flip-flop";

    // Start
    const sta::PathStep& first = check.path.front();
    const int start_node = graph.node(first.pin);
    s.start = first.pin;
    s.start_edge = first.edge;
    s.start_time = first.arrival;
    s.end_time = check.path.back().arrival;
    if (graph.nodes[start_node].input_port) {
      s.start_kind = StartKind::input;
    } else if (latch_with(graph, start_node, true)) {
      s.start_kind = StartKind::latch_data;
    } else if (latch_with(graph, start_node, false)) {
      s.start_kind = StartKind::latch_open;
    } else if (is_flip_flop_clock(graph, start_node)) {
      s.start_kind = StartKind::flip_flop;
    } else {
      throw Error(fmt::format("the path to {} starts at {}, which is no input, flip-flop clock pin or latch", s.name(),
                              first.pin));
    }
    if (s.start_kind == StartKind::latch_data || s.start_kind == StartKind::latch_open) {
      s.latch_q = check.path[1].pin;
      s.q_edge = check.path[1].edge;
      s.q_time = check.path[1].arrival;
    }
    for (const sta::PathStep& step : check.path) {
      const sta::Node& n = graph.nodes[graph.node(step.pin)];
      if (n.instance >= 0 && n.drives) ++s.stages;
    }
    if (s.stages == 0) continue;

    // An endpoint latch
    if (check.latch) {
      const sta::GraphLatch* latch = latch_with(graph, end_node, true);
      s.latch_end = true;
      s.enable = graph.nodes[latch->enable].name;
      s.open_edge = latch->open_edge;
      s.open = check.open;
      s.borrow = check.borrow;
      s.largest = check.largest_borrow;
      s.clock = clock_path(timing, *latch, check.open);
      if (s.stages > kLatchSegmentStages)
        throw Error(fmt::format("the segment from {} to {} holds {} cells; a segment ending at a latch holds at most {}",
                                s.start, s.name(), s.stages, kLatchSegmentStages));
    }

    const PathCycle* cycle = stimulus.path(s.end, s.end_edge);
    if (!cycle) fail_at(stimulus.file, 0, "no [[path]] gives the SPICE cycle of the path to " + s.name());
    s.cycle = cycle->cycle;
    out.push_back(s);
  }

  for (const PathCycle& p : stimulus.paths) {
    const bool compared = std::any_of(out.begin(), out.end(), [&](const Segment& s) { return s.end == p.to && s.end_edge == p.edge; });
    if (!compared)
      fail_at(stimulus.file, p.line,
              fmt::format("the path to {} {} is not one the calculator times through a cell", p.to, sta::transition_name(p.edge)));
  }

  // Chains through latches, each segment after the one it continues
  std::vector<Segment> ordered;
  std::vector<bool> placed(out.size(), false);
  auto upstream_of = [&](const Segment& s) {
    for (size_t k = 0; k < out.size(); ++k)
      if (out[k].end == s.start && out[k].end_edge == s.start_edge) return static_cast<int>(k);
    throw Error(fmt::format("the path to {} starts at {} {}, whose own path holds no cell", s.name(), s.start,
                            sta::transition_name(s.start_edge)));
  };
  std::vector<int> index(out.size(), -1);
  while (ordered.size() < out.size()) {
    const size_t before = ordered.size();
    for (size_t k = 0; k < out.size(); ++k) {
      if (placed[k]) continue;
      const int up = out[k].start_kind == StartKind::latch_data ? upstream_of(out[k]) : -1;
      if (up >= 0 && !placed[up]) continue;
      Segment s = out[k];
      s.upstream = up >= 0 ? index[up] : -1;
      index[k] = static_cast<int>(ordered.size());
      placed[k] = true;
      ordered.push_back(s);
    }
    if (ordered.size() == before) throw Error("the segments' latches close a loop, which the study does not time");
  }
  return ordered;
}

std::vector<std::vector<int>> whole_paths(const std::vector<Segment>& segments) {
  std::vector<std::vector<int>> out;
  for (size_t k = 0; k < segments.size(); ++k) {
    const bool continued = std::any_of(segments.begin(), segments.end(), [&](const Segment& s) {
      return s.upstream == static_cast<int>(k);
    });
    if (continued) continue;
    std::vector<int> chain;
    for (int i = static_cast<int>(k); i >= 0; i = segments[i].upstream) chain.push_back(i);
    std::reverse(chain.begin(), chain.end());
    out.push_back(chain);
  }
  return out;
}

}  // namespace arcdelay::paths
