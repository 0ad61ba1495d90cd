#include "sta/checks.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>

#include "common/error.h"
#include "sta/latch.h"

namespace arcdelay::sta {

// OpenSTA compares edge times with a relative tolerance, so that 3 × 0.7 ns equals 2.1 ns.
bool same_time(double a, double b) {
  return a == b || std::abs(a - b) < 1e-6 * std::max(std::abs(a), std::abs(b));
}

namespace {

bool before(double a, double b) { return a < b && !same_time(a, b); }

constexpr int kLaunchCycles = 100000;

}  // namespace

Relations edge_relations(const Clock& launch, int launch_edge, const Clock& capture, int capture_edge) {
  const double launch_offset = edge_time(launch, launch_edge), capture_offset = edge_time(capture, capture_edge);
  const int capture_cycles =
      capture.period > launch.period ? 100 : std::max(1000, static_cast<int>(std::ceil(launch.period / capture.period)));
  Relations r;
  bool setup_found = false, hold_found = false;
  double setup_gap = std::numeric_limits<double>::infinity(), hold_gap = setup_gap;
  for (int cc = capture_offset < capture.period ? 0 : -1; cc <= capture_cycles; ++cc) {
    const double capture_start = cc * capture.period, capture_at = capture_start + capture_offset;
    for (int lc = launch_offset < launch.period ? 0 : -1; lc < kLaunchCycles; ++lc) {
      const double launch_start = lc * launch.period, launch_at = launch_start + launch_offset;
      // Both relations are final once the two clocks start a period together again.
      if (setup_found && hold_found && same_time(launch_start, capture_start)) return r;
      if (hold_found && before(capture_start + capture.period, launch_start)) break;
      if (before(launch_at, capture_at)) {
        setup_found = true;
        if (before(capture_at - launch_at, setup_gap)) {
          setup_gap = capture_at - launch_at;
          r.setup = {lc, cc, launch_at, capture_at};
        }
      } else {
        hold_found = true;
        if (before(launch_at - capture_at, hold_gap)) {
          hold_gap = launch_at - capture_at;
          r.hold = {lc, cc, launch_at, capture_at};
        }
      }
    }
  }
  throw Error("clocks " + launch.name + " and " + capture.name + ": no common period within " +
              std::to_string(capture_cycles) + " periods of " + capture.name);
}

const CheckResult* worst_of(const std::vector<CheckResult>& results) {
  const CheckResult* worst = nullptr;
  for (const CheckResult& r : results)
    if (!worst || r.slack < worst->slack || (r.slack == worst->slack && r.borrow > worst->borrow)) worst = &r;
  return worst;
}

const LatchRow* largest_borrow_of(const std::vector<LatchRow>& rows) {
  const LatchRow* largest = nullptr;
  for (const LatchRow& r : rows)
    if (!largest || r.borrow > largest->borrow) largest = &r;
  return largest;
}

double worst_slack(const EndpointResult& endpoint) {
  double slack = std::numeric_limits<double>::infinity();
  if (endpoint.setup) slack = std::min(slack, endpoint.setup->slack);
  if (endpoint.hold) slack = std::min(slack, endpoint.hold->slack);
  return slack;
}

void order_endpoints(std::vector<EndpointResult>* endpoints) {
  std::stable_sort(endpoints->begin(), endpoints->end(), [](const EndpointResult& a, const EndpointResult& b) {
    const double sa = worst_slack(a), sb = worst_slack(b);
    return sa != sb ? sa < sb : a.name < b.name;
  });
}

namespace {

// A result before its path is traced: where its data arrival is kept.
struct Candidate {
  CheckResult result;
  int node = -1, tag = -1, edge = kRise, mode = kLate;
  double shift = 0;  // whole launch periods added to the arrivals
};

struct Checker {
  const Graph& graph;
  const Sdc& sdc;
  const Delays& delays;
  const Arrivals& arrivals;
  std::map<std::string, std::vector<Candidate>> late, early;
  std::map<std::string, std::string> kinds;
  std::map<std::string, bool> clock_gating;

  const Clock& clock_of(int tag) const { return sdc.clocks[arrivals.tags[tag].clock]; }

  std::vector<PathStep> trace(int node, int tag, int edge, int mode, double shift) const {
    std::vector<PathStep> steps;
    for (;;) {
      const Arrival& a = arrivals.find(node, tag)->at[edge][mode];
      const Tag& t = arrivals.tags[tag];
      PathStep step;
      step.pin = graph.nodes[node].name;
      step.edge = edge;
      step.slew = t.clock_path && delays.ideal_clock_pin[node] ? 0.0 : delays.slew[node][edge][mode];
      if (graph.nodes[node].drives) step.load = delays.load[node][mode];
      step.arrival = a.time + shift;
      if (t.clock_path || a.arc < 0) {
        step.delay = a.time - edge_time(clock_of(tag), t.edge);
        steps.push_back(step);
        break;
      }
      const int from = graph.arcs[a.arc].from;
      // Data through an open latch starts at its D, at the opening edge plus the time borrowed
      if (graph.arcs[a.arc].kind == ArcKind::latch_data) {
        const double at_data = a.time - delays.arcs[a.arc].delay[a.from_edge][edge][mode];
        step.delay = a.time - at_data;
        steps.push_back(step);
        PathStep start;
        start.pin = graph.nodes[from].name;
        start.edge = a.from_edge;
        start.slew = delays.slew[from][a.from_edge][mode];
        start.arrival = at_data + shift;
        start.delay = at_data - edge_time(clock_of(tag), t.edge);
        steps.push_back(start);
        break;
      }
      step.delay = a.time - arrivals.find(from, a.from_tag)->at[a.from_edge][mode].time;
      steps.push_back(step);
      node = from;
      edge = a.from_edge;
      tag = a.from_tag;
    }
    std::reverse(steps.begin(), steps.end());
    return steps;
  }

  void add(Candidate c) {
    (c.result.late ? late : early)[c.result.endpoint].push_back(std::move(c));
  }

  // A latch's setup against its window: OpenSTA's latch check, with the borrow of eqs. (5) to (7).
  void latch_check(const Check& check) {
    const Node& data = graph.nodes[check.data];
    for (int data_edge : {kRise, kFall}) {
      if (!check.timing->tables.count(data_edge == kRise ? "rise_constraint" : "fall_constraint")) continue;
      for (const TagArrivals& d : arrivals.nodes[check.data]) {
        const Tag& data_tag = arrivals.tags[d.tag];
        const Arrival& a = d.at[data_edge][kLate];
        if (data_tag.clock_path || !a.valid) continue;
        std::optional<LatchWindow> window = latch_window(graph, sdc, delays, arrivals, check.latch, data_tag, data_edge);
        if (!window) continue;
        const GraphLatch& latch = graph.latches[check.latch];
        const double clock_slew = delays.ideal_clock_pin[latch.enable]
                                      ? 0.0
                                      : delays.slew[latch.enable][check.clock_edge][kLate];
        window->setup = check_margin(graph, check, data_edge, delays.slew[check.data][data_edge][kLate], clock_slew);
        const Clock& launch = sdc.clocks[data_tag.clock];
        const Clock& enable = sdc.clocks[window->clock];
        Candidate c;
        CheckResult& res = c.result;
        res.endpoint = data.name;
        res.check = check.timing->timing_type;
        res.when = check.timing->when;
        res.late = true;
        res.data_edge = data_edge;
        res.launch_clock = launch.name;
        res.launch_edge = data_tag.edge;
        res.launch_time = edge_time(launch, data_tag.edge) + window->launch_shift;
        res.capture_clock = enable.name;
        res.capture_edge = window->open_edge == kRise ? kFall : kRise;
        res.capture_time = window->close - window->close_latency;
        res.clock_latency = window->close_latency;
        res.margin = window->setup;
        c.shift = window->launch_shift;
        res.arrival = a.time + c.shift;
        const Borrow b = borrow_of(res.arrival, *window);
        res.required = b.required;
        res.slack = b.slack;
        res.latch = true;
        res.open = window->open;
        res.close = window->close;
        res.borrow = b.borrow;
        res.largest_borrow = window->largest();
        c.node = check.data;
        c.tag = d.tag;
        c.edge = data_edge;
        c.mode = kLate;
        kinds[data.name] = graph.instances[data.instance].cell->name;
        add(std::move(c));
      }
    }
  }

  void register_check(const Check& check) {
    if (check.latch >= 0 && check.role == CheckRole::setup) {
      latch_check(check);
      return;
    }
    const bool is_late = is_late_check(check.role);
    const int data_mode = is_late ? kLate : kEarly, clock_mode = is_late ? kEarly : kLate;
    const Node& data = graph.nodes[check.data];
    const std::string name = check.timing->timing_type;
    for (int data_edge : {kRise, kFall}) {
      if (!check.timing->tables.count(data_edge == kRise ? "rise_constraint" : "fall_constraint")) continue;
      for (const TagArrivals& d : arrivals.nodes[check.data]) {
        const Tag& data_tag = arrivals.tags[d.tag];
        const Arrival& a = d.at[data_edge][data_mode];
        if (data_tag.clock_path || !a.valid) continue;
        for (const TagArrivals& k : arrivals.nodes[check.clock]) {
          const Tag& clock_tag = arrivals.tags[k.tag];
          const Arrival& clock_arrival = k.at[check.clock_edge][clock_mode];
          if (!clock_tag.clock_path || !clock_arrival.valid) continue;
          const Clock& launch = sdc.clocks[data_tag.clock];
          const Clock& capture = sdc.clocks[clock_tag.clock];
          if (!same_time(k.at[check.clock_edge][kLate].time, k.at[check.clock_edge][kEarly].time))
            throw Error("clock " + capture.name + " arrives at " + graph.nodes[check.clock].name +
                        " at different early and late times; the calculator does not remove clock reconvergence "
                        "pessimism");
          const Relations relations = edge_relations(launch, data_tag.edge, capture, clock_tag.edge);
          const Relation& r = is_late ? relations.setup : relations.hold;
          Candidate c;
          CheckResult& res = c.result;
          res.endpoint = data.name;
          res.check = name;
          res.when = check.timing->when;
          res.late = is_late;
          res.data_edge = data_edge;
          res.launch_clock = launch.name;
          res.launch_edge = data_tag.edge;
          res.launch_time = r.launch_time;
          res.capture_clock = capture.name;
          res.capture_edge = clock_tag.edge;
          res.capture_time = r.capture_time;
          res.clock_latency = clock_arrival.time - edge_time(capture, clock_tag.edge);
          const double clock_slew =
              delays.ideal_clock_pin[check.clock] ? 0.0 : delays.slew[check.clock][check.clock_edge][data_mode];
          res.margin =
              check_margin(graph, check, data_edge, delays.slew[check.data][data_edge][data_mode], clock_slew);
          c.shift = r.launch_cycle * launch.period;
          res.arrival = a.time + c.shift;
          if (is_late) {
            res.required = r.capture_time + res.clock_latency - res.margin;
            res.slack = res.required - res.arrival;
          } else {
            res.required = r.capture_time + res.clock_latency + res.margin;
            res.slack = res.arrival - res.required;
          }
          c.node = check.data;
          c.tag = d.tag;
          c.edge = data_edge;
          c.mode = data_mode;
          res.clock_gating = check.clock_gating;
          kinds[data.name] = graph.instances[data.instance].cell->name;
          if (check.clock_gating) clock_gating[data.name] = true;
          add(std::move(c));
        }
      }
    }
  }

  void output_check(const std::string& port, int mode, const PortDelay& delay) {
    const int v = graph.node(port);
    const bool is_late = mode == kLate;
    const Clock& capture = sdc.clocks[delay.clock];
    const int capture_edge = delay.clock_fall ? kFall : kRise;
    for (const TagArrivals& d : arrivals.nodes[v]) {
      const Tag& tag = arrivals.tags[d.tag];
      if (tag.clock_path) continue;
      for (int data_edge : {kRise, kFall}) {
        const Arrival& a = d.at[data_edge][mode];
        if (!a.valid) continue;
        const Clock& launch = sdc.clocks[tag.clock];
        const Relations relations = edge_relations(launch, tag.edge, capture, capture_edge);
        const Relation& r = is_late ? relations.setup : relations.hold;
        Candidate c;
        CheckResult& res = c.result;
        res.endpoint = port;
        res.check = is_late ? "output_setup" : "output_hold";
        res.late = is_late;
        res.data_edge = data_edge;
        res.launch_clock = launch.name;
        res.launch_edge = tag.edge;
        res.launch_time = r.launch_time;
        res.capture_clock = capture.name;
        res.capture_edge = capture_edge;
        res.capture_time = r.capture_time;
        res.margin = delay.value;
        c.shift = r.launch_cycle * launch.period;
        res.arrival = a.time + c.shift;
        res.required = r.capture_time - delay.value;
        res.slack = is_late ? res.required - res.arrival : res.arrival - res.required;
        c.node = v;
        c.tag = d.tag;
        c.edge = data_edge;
        c.mode = mode;
        kinds[port] = "output";
        add(std::move(c));
      }
    }
  }

  // The worst candidate of an endpoint, its path traced.
  std::optional<CheckResult> worst(const std::vector<Candidate>* candidates) const {
    if (!candidates) return std::nullopt;
    std::vector<CheckResult> results;
    for (const Candidate& c : *candidates) results.push_back(c.result);
    const CheckResult* w = worst_of(results);
    const Candidate& c = (*candidates)[w - results.data()];
    CheckResult out = c.result;
    out.path = trace(c.node, c.tag, c.edge, c.mode, c.shift);
    return out;
  }

  // A row for each latch and edge of D that has a latch setup.
  std::vector<LatchRow> latch_rows() const {
    std::vector<LatchRow> rows;
    for (const auto& [name, candidates] : late)
      for (int edge : {kRise, kFall}) {
        std::vector<CheckResult> results;
        for (const Candidate& c : candidates)
          if (c.result.latch && c.result.data_edge == edge) results.push_back(c.result);
        const CheckResult* w = worst_of(results);
        if (!w) continue;
        LatchRow row;
        row.pin = name;
        row.latch = graph.instances[graph.nodes[graph.node(name)].instance].name;
        row.cell = kinds.at(name);
        row.data_edge = edge;
        row.launch_clock = w->launch_clock;
        row.launch_edge = w->launch_edge;
        row.arrival = w->arrival;
        row.open = w->open;
        row.close = w->close;
        row.setup = w->margin;
        row.borrow = w->borrow;
        row.largest = w->largest_borrow;
        row.slack = w->slack;
        rows.push_back(row);
      }
    return rows;
  }

  TimingResult run() {
    TimingResult result;
    for (const Check& check : graph.checks) {
      if (check.disabled) {
        result.disabled.push_back(graph.nodes[check.data].name + " " + check.timing->timing_type +
                                  (check.timing->when.empty() ? "" : " when " + check.timing->when) + ": " +
                                  check.disabled_by);
        continue;
      }
      register_check(check);
    }
    for (const auto& [port, per_mode] : sdc.output_delays)
      for (int mode : {kLate, kEarly})
        if (per_mode[mode]) output_check(port, mode, *per_mode[mode]);

    std::map<std::string, bool> names;
    for (const auto& [name, c] : late) names[name] = true;
    for (const auto& [name, c] : early) names[name] = true;
    std::vector<CheckResult> setups, holds;
    for (const auto& [name, unused] : names) {
      EndpointResult e;
      e.name = name;
      e.kind = kinds.at(name);
      e.clock_gating = clock_gating.count(name) > 0;
      auto l = late.find(name), r = early.find(name);
      e.setup = worst(l == late.end() ? nullptr : &l->second);
      e.hold = worst(r == early.end() ? nullptr : &r->second);
      if (e.setup) setups.push_back(*e.setup);
      if (e.hold) holds.push_back(*e.hold);
      result.endpoints.push_back(std::move(e));
    }
    order_endpoints(&result.endpoints);
    if (const CheckResult* w = worst_of(setups)) result.worst_setup = *w;
    if (const CheckResult* w = worst_of(holds)) result.worst_hold = *w;
    for (const auto& [name, candidates] : late)
      for (int edge : {kRise, kFall}) {
        std::vector<Candidate> on_edge;
        for (const Candidate& c : candidates)
          if (c.result.data_edge == edge) on_edge.push_back(c);
        if (!on_edge.empty()) result.setup_paths.push_back(*worst(&on_edge));
      }
    result.latches = latch_rows();
    if (const LatchRow* r = largest_borrow_of(result.latches)) result.largest_borrow = *r;
    return result;
  }
};

}  // namespace

TimingResult check_timing(const Graph& graph, const Sdc& sdc, const Delays& delays, const Arrivals& arrivals) {
  Checker checker{graph, sdc, delays, arrivals, {}, {}, {}, {}};
  return checker.run();
}

}  // namespace arcdelay::sta
