#include "sta/arrival.h"

#include "common/error.h"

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
    if (!kept.valid || better) kept = candidate;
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

  void through(int arc_index) {
    const Arc& arc = graph.arcs[arc_index];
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

  void run() {
    out.nodes.assign(graph.nodes.size(), {});
    is_source.assign(graph.nodes.size(), false);
    seed();
    for (int v : graph.order) {
      // A clock's source starts the clock; what drives it does not pass.
      if (is_source[v]) continue;
      for (int arc : graph.fanin[v]) through(arc);
    }
  }
};

}  // namespace

Arrivals propagate_arrivals(const Graph& graph, const Sdc& sdc, const Delays& delays) {
  Propagation p{graph, sdc, delays, {}, {}};
  p.run();
  return std::move(p.out);
}

}  // namespace arcdelay::sta
