#include "sta/arrival.h"

#include <set>

#include "common/error.h"
#include "sta/latch.h"

namespace arcdelay::sta {

const TagArrivals* Arrivals::find(int node, int tag) const {
  for (const TagArrivals& t : nodes[node])
    if (t.tag == tag) return &t;
  return nullptr;
}

double edge_time(const Clock& clock, int edge) { return edge == kRise ? clock.rise : clock.fall; }

namespace {

struct Propagation {
  const Graph& graph;
  const Sdc& sdc;
  const Delays& delays;
  Arrivals out;
  std::vector<bool> is_source;
  std::vector<int> latch_of;  // by node: the latch whose D it is
  std::set<int> changed;      // nodes whose arrivals moved in this pass

  int tag_index(const Tag& tag) {
    for (size_t i = 0; i < out.tags.size(); ++i)
      if (out.tags[i] == tag) return static_cast<int>(i);
    out.tags.push_back(tag);
    return static_cast<int>(out.tags.size() - 1);
  }

  TagArrivals& slot(int node, int tag) {
    for (TagArrivals& t : out.nodes[node])
      if (t.tag == tag) return t;
    out.nodes[node].push_back(TagArrivals{});
    out.nodes[node].back().tag = tag;
    return out.nodes[node].back();
  }

  // Keeps the later (late) or earlier (early) arrival; the one already kept on a tie.
  void offer(int node, int tag, int edge, int mode, const Arrival& candidate) {
    Arrival& kept = slot(node, tag).at[edge][mode];
    const bool better = mode == kLate ? candidate.time > kept.time : candidate.time < kept.time;
    if (kept.valid && !better) return;
    kept = candidate;
    changed.insert(node);
  }

  void seed() {
    for (size_t c = 0; c < sdc.clocks.size(); ++c)
      for (const std::string& source : sdc.clocks[c].sources) {
        const int v = graph.node(source);
        if (v < 0) throw Error(sdc.file + ": clock source " + source + " is not in the netlist");
        is_source[v] = true;
        for (int edge : {kRise, kFall}) {
          const int tag = tag_index({static_cast<int>(c), edge, true});
          for (int mode : {kLate, kEarly}) offer(v, tag, edge, mode, {true, edge_time(sdc.clocks[c], edge), -1, -1, edge});
        }
      }
    for (const auto& [port, per_mode] : sdc.input_delays) {
      const int v = graph.node(port);
      for (int mode : {kLate, kEarly}) {
        if (!per_mode[mode]) continue;
        const PortDelay& d = *per_mode[mode];
        const int clock_edge = d.clock_fall ? kFall : kRise;
        const int tag = tag_index({d.clock, clock_edge, false});
        const double time = edge_time(sdc.clocks[d.clock], clock_edge) + d.value;
        for (int edge : {kRise, kFall}) offer(v, tag, edge, mode, {true, time, -1, -1, edge});
      }
    }
  }

  // Late data that reaches D after the latch opened passes to Q under the opening edge's tag,
  // held to the largest allowed borrow. Early arrivals take the enable's arc alone, as in OpenSTA.
  void through_latch(int arc_index) {
    const Arc& arc = graph.arcs[arc_index];
    const ArcDelay& delay = delays.arcs[arc_index];
    const int latch = latch_of[arc.from];
    for (const TagArrivals& ta : out.nodes[arc.from]) {
      const Tag tag = out.tags[ta.tag];
      if (tag.clock_path) continue;
      for (int in : {kRise, kFall}) {
        const Arrival& a = ta.at[in][kLate];
        if (!a.valid) continue;
        const std::optional<LatchWindow> window = latch_window(graph, sdc, delays, out, latch, tag, in);
        if (!window) continue;
        const Borrow b = borrow_of(a.time + window->launch_shift, *window);
        if (!b.passes) continue;
        const int to_tag = tag_index({window->clock, window->open_edge, false});
        for (int outgoing : {kRise, kFall})
          if (arc.transition[in][outgoing])
            offer(arc.to, to_tag, outgoing, kLate,
                  {true, b.through - window->open_shift + delay.delay[in][outgoing][kLate], arc_index, ta.tag, in});
      }
    }
  }

  void through(int arc_index) {
    const Arc& arc = graph.arcs[arc_index];
    if (arc.kind == ArcKind::latch_data) {
      through_latch(arc_index);
      return;
    }
    const ArcDelay& delay = delays.arcs[arc_index];
    for (const TagArrivals& ta : out.nodes[arc.from]) {
      const Tag tag = out.tags[ta.tag];  // a copy, as tag_index may add tags
      int to_tag = ta.tag;
      if (arc.kind == ArcKind::launch) {
        if (!tag.clock_path) continue;
        to_tag = tag_index({tag.clock, tag.edge, false});
      }
      const bool ideal = tag.clock_path && arc.kind != ArcKind::launch && !sdc.clocks[tag.clock].propagated;
      for (int in : {kRise, kFall})
        for (int outgoing : {kRise, kFall}) {
          if (!arc.transition[in][outgoing]) continue;
          for (int mode : {kLate, kEarly}) {
            const Arrival& a = ta.at[in][mode];
            if (!a.valid) continue;
            const double time = a.time + (ideal ? 0.0 : delay.delay[in][outgoing][mode]);
            offer(arc.to, to_tag, outgoing, mode, {true, time, arc_index, ta.tag, in});
          }
        }
    }
  }

  void pass() {
    changed.clear();
    for (int v : graph.order) {
      // A clock's source starts the clock; what drives it does not pass.
      if (is_source[v]) continue;
      for (int arc : graph.fanin[v]) through(arc);
    }
  }

  // Where latches close loops, passes go on until no arrival moves, at most one a latch and one
  // more; a loop that does not settle by then fails, naming the latches whose Q still moved.
  void run() {
    out.nodes.assign(graph.nodes.size(), {});
    is_source.assign(graph.nodes.size(), false);
    latch_of.assign(graph.nodes.size(), -1);
    for (size_t i = 0; i < graph.latches.size(); ++i) latch_of[graph.latches[i].data] = static_cast<int>(i);
    seed();
    pass();
    if (!graph.latch_loops) return;
    const size_t passes = graph.latches.size() + 1;
    for (size_t n = 1; n < passes; ++n) {
      pass();
      if (changed.empty()) return;
    }
    std::set<std::string> moving;
    for (int arc = 0; arc < static_cast<int>(graph.arcs.size()); ++arc) {
      const Arc& a = graph.arcs[arc];
      if (a.kind == ArcKind::latch_data && changed.count(a.to)) moving.insert(graph.instances[graph.nodes[a.to].instance].name);
    }
    if (moving.empty())
      for (const GraphLatch& latch : graph.latches) moving.insert(graph.instances[latch.instance].name);
    std::string names;
    for (const std::string& name : moving) names += (names.empty() ? "" : ", ") + name;
    throw Error("a loop through latches " + names + " does not settle within " + std::to_string(passes) +
                " passes of the arrivals");
  }
};

}  // namespace

Arrivals propagate_arrivals(const Graph& graph, const Sdc& sdc, const Delays& delays) {
  Propagation p{graph, sdc, delays, {}, {}, {}, {}};
  p.run();
  return std::move(p.out);
}

}  // namespace arcdelay::sta
