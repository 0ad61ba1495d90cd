#include "paths/compare.h"

#include <algorithm>
#include <set>

#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::paths {

using sta::transition_name;

const char* figure_kind_name(FigureKind kind) {
  switch (kind) {
    case FigureKind::segment: return "segment";
    case FigureKind::partial: return "to Q";
    case FigureKind::clock: return "clock";
    case FigureKind::sum: return "whole path";
    case FigureKind::borrow: return "borrow";
    case FigureKind::largest: return "largest borrow";
  }
  return "";
}

namespace {

std::string pin_edge(const std::string& pin, int edge) { return pin + " " + transition_name(edge); }

bool is_delay(FigureKind kind) { return kind != FigureKind::borrow && kind != FigureKind::largest; }

std::optional<double> difference(const std::optional<double>& a, const std::optional<double>& b) {
  if (!a || !b) return std::nullopt;
  return *a - *b;
}

std::optional<double> clock_time(const SegmentTimes& t, const ClockPin& pin) {
  auto it = t.clock.find(pin_edge(pin.pin, pin.edge));
  if (it == t.clock.end()) return std::nullopt;
  return it->second;
}

}  // namespace

SegmentTimes calculator_times(const Segment& s) {
  SegmentTimes t;
  t.start = s.start_time;
  t.end = s.end_time;
  if (!s.latch_q.empty()) t.q = s.q_time;
  if (s.latch_end) {
    t.borrow = s.borrow;
    t.largest = s.largest;
    for (const ClockPin& c : s.clock) t.clock[pin_edge(c.pin, c.edge)] = c.time;
  }
  return t;
}

SegmentTimes opensta_times(const Segment& s, const std::map<std::string, PathReport>& reports) {
  SegmentTimes t;
  auto note = [&](const std::string& why) {
    if (t.missing.empty()) t.missing = why;
  };
  auto to = reports.find(Request{"to", s.end, s.end_edge}.key());
  if (to == reports.end()) throw Error("no OpenSTA report to " + s.name());
  const PathReport& r = to->second;
  if (const PathLine* l = r.find(r.arrival, s.start, s.start_edge)) t.start = l->time;
  else note(fmt::format("OpenSTA's path to {} does not start at {}", s.name(), pin_edge(s.start, s.start_edge)));
  if (const PathLine* l = r.find(r.arrival, s.end, s.end_edge)) t.end = l->time;
  else note(fmt::format("OpenSTA's path to {} does not end there", s.name()));
  if (s.latch_end) {
    t.borrow = r.borrowed;
    t.largest = r.largest;
    for (const ClockPin& c : s.clock)
      if (const PathLine* l = r.find(r.required, c.pin, c.edge)) t.clock[pin_edge(c.pin, c.edge)] = l->time;
  }
  if (!s.latch_q.empty()) {
    auto through = reports.find(Request{"through", s.latch_q, s.q_edge}.key());
    if (through == reports.end()) throw Error("no OpenSTA report through " + pin_edge(s.latch_q, s.q_edge));
    const PathReport& q = through->second;
    const PathLine* start = q.find(q.arrival, s.start, s.start_edge);
    const PathLine* at_q = q.find(q.arrival, s.latch_q, s.q_edge);
    if (start && at_q && t.start && std::abs(start->time - *t.start) < 1e-9) t.q = at_q->time;
    else note(fmt::format("OpenSTA's path through {} does not start at {} as its path to {} does", pin_edge(s.latch_q, s.q_edge),
                          pin_edge(s.start, s.start_edge), s.name()));
  }
  return t;
}

std::vector<Request> requests_of(const std::vector<Segment>& segments) {
  std::vector<Request> out;
  std::set<std::string> keys;
  auto add = [&](const Request& r) {
    if (keys.insert(r.key()).second) out.push_back(r);
  };
  for (const Segment& s : segments) {
    add({"to", s.end, s.end_edge});
    if (!s.latch_q.empty()) add({"through", s.latch_q, s.q_edge});
  }
  return out;
}

std::vector<Figure> figures_of(const std::vector<Segment>& segments, const std::vector<SegmentTimes>& spice,
                               const std::vector<SegmentTimes>& opensta, const std::vector<SegmentTimes>& kit) {
  if (spice.size() != segments.size() || opensta.size() != segments.size() || kit.size() != segments.size())
    throw Error("figures_of: the references' times do not match the segments");
  std::vector<Figure> out;
  auto why_of = [&](size_t k) {
    std::string why;
    for (const SegmentTimes* t : {&spice[k], &opensta[k]})
      if (!t->missing.empty()) why += (why.empty() ? "" : "; ") + t->missing;
    return why;
  };
  for (size_t k = 0; k < segments.size(); ++k) {
    const Segment& s = segments[k];
    const SegmentTimes calculator = calculator_times(s);
    const std::string from = pin_edge(s.start, s.start_edge);
    auto add = [&](FigureKind kind, const std::string& pin, int edge, const std::string& base,
                   std::optional<double> (*value)(const SegmentTimes&, const Segment&, const std::string&, int)) {
      Figure f;
      f.kind = kind;
      f.pin = pin;
      f.edge = edge;
      f.from = base;
      f.path = s.name();
      f.calculator = value(calculator, s, pin, edge);
      f.spice = value(spice[k], s, pin, edge);
      f.opensta = value(opensta[k], s, pin, edge);
      f.kit = value(kit[k], s, pin, edge);
      f.why = why_of(k);
      if (kind == FigureKind::borrow) f.largest = s.largest;
      out.push_back(f);
    };

    add(FigureKind::segment, s.end, s.end_edge, from,
        [](const SegmentTimes& t, const Segment&, const std::string&, int) { return difference(t.end, t.start); });
    if (!s.latch_q.empty())
      add(FigureKind::partial, s.latch_q, s.q_edge, from,
          [](const SegmentTimes& t, const Segment&, const std::string&, int) { return difference(t.q, t.start); });
    if (!s.latch_end) continue;
    if (s.propagated_clock()) {
      const ClockPin& source = s.clock.front();
      for (size_t j = 1; j < s.clock.size(); ++j) {
        if (!s.clock[j].measured) continue;
        add(FigureKind::clock, s.clock[j].pin, s.clock[j].edge, pin_edge(source.pin, source.edge),
            [](const SegmentTimes& t, const Segment& seg, const std::string& pin, int edge) {
              const ClockPin* here = nullptr;
              for (const ClockPin& c : seg.clock)
                if (c.pin == pin && c.edge == edge) here = &c;
              return difference(clock_time(t, *here), clock_time(t, seg.clock.front()));
            });
      }
    }
    add(FigureKind::borrow, s.end, s.end_edge, pin_edge(s.enable, s.open_edge),
        [](const SegmentTimes& t, const Segment&, const std::string&, int) { return t.borrow; });
    add(FigureKind::largest, s.end, s.end_edge, pin_edge(s.enable, s.open_edge),
        [](const SegmentTimes& t, const Segment&, const std::string&, int) { return t.largest; });
  }

  // Whole paths
  for (const std::vector<int>& chain : whole_paths(segments)) {
    if (chain.size() < 2) continue;
    const Segment& first = segments[chain.front()];
    const Segment& last = segments[chain.back()];
    Figure f;
    f.kind = FigureKind::sum;
    f.pin = last.end;
    f.edge = last.end_edge;
    f.from = pin_edge(first.start, first.start_edge);
    f.path = last.name();
    auto sum = [&](const std::vector<SegmentTimes>* times) -> std::optional<double> {
      double total = 0;
      for (int k : chain) {
        const std::optional<double> d =
            times ? difference((*times)[k].end, (*times)[k].start) : difference(segments[k].end_time, segments[k].start_time);
        if (!d) return std::nullopt;
        total += *d;
      }
      return total;
    };
    f.calculator = sum(nullptr);
    f.spice = sum(&spice);
    f.opensta = sum(&opensta);
    f.kit = sum(&kit);
    for (int k : chain) {
      const std::string why = why_of(k);
      if (!why.empty() && f.why.empty()) f.why = why;
    }
    out.push_back(f);
  }
  return out;
}

Judged judge(const std::string& design, const std::string& point, const Figure& f) {
  Judged j;
  j.design = design;
  j.point = point;
  j.figure = f;
  const bool delay = is_delay(f.kind);
  const double bound = delay ? kDelayBound : kBorrowBound;
  auto error = [&](const std::optional<double>& reference) -> double {
    if (!f.calculator || !reference) return NAN;
    return delay ? (*f.calculator - *reference) / std::abs(*reference) : *f.calculator - *reference;
  };
  j.error_spice = error(f.spice);
  j.error_opensta = error(f.opensta);
  if (f.kit && f.spice) j.error_kit = delay ? (*f.kit - *f.spice) / std::abs(*f.spice) : *f.kit - *f.spice;

  const std::string name = fmt::format("{} at {}: {} {} {} from {}", design, point, figure_kind_name(f.kind), f.pin,
                                       transition_name(f.edge), f.from);
  auto value = [](const std::optional<double>& v) { return v ? fmt::format("{:.4f} ns", *v) : std::string("none"); };
  const std::string values = fmt::format("calculator {}, SPICE {}, OpenSTA {}", value(f.calculator),
                                         f.kind == FigureKind::largest ? "not measured" : value(f.spice), value(f.opensta));
  auto check = [&](const char* reference, const std::optional<double>& v, double err) {
    if (!f.calculator || !v) {
      j.misses.push_back(fmt::format("{}: {}: no value to compare with {}{}", name, values, reference,
                                     f.why.empty() ? "" : " (" + f.why + ")"));
      j.use = INFINITY;
      return;
    }
    const double use = std::abs(err) / bound;
    j.use = std::max(j.use, std::isfinite(use) ? use : INFINITY);
    if (!(use <= 1))
      j.misses.push_back(delay ? fmt::format("{}: {}: {:+.2f} % against {}, bound {:.0f} %", name, values, err * 100, reference,
                                             bound * 100)
                               : fmt::format("{}: {}: {:+.2f} ps against {}, bound {:.0f} ps", name, values, err * 1000,
                                             reference, bound * 1000));
  };
  if (f.kind != FigureKind::largest) check("SPICE", f.spice, j.error_spice);
  check("OpenSTA", f.opensta, j.error_opensta);

  // The band
  if (f.kind == FigureKind::borrow)
    for (auto [who, v] : {std::pair{"the calculator", f.calculator}, std::pair{"SPICE", f.spice}}) {
      if (!v) continue;
      const double fraction = *v / f.largest;
      if (!(fraction >= kBandLow && fraction <= kBandHigh))
        j.misses.push_back(fmt::format("{} at {}: latch {} {} borrows {:.1f} % of its largest allowed borrow by {} "
                                       "({:.4f} of {:.4f} ns), outside {:.0f} % to {:.0f} %",
                                       design, point, f.pin, transition_name(f.edge), fraction * 100, who, *v, f.largest,
                                       kBandLow * 100, kBandHigh * 100));
    }
  return j;
}

const Judged* worst_error(const std::vector<Judged>& judged, const std::string& reference,
                          const std::vector<FigureKind>& kinds) {
  const Judged* worst = nullptr;
  double largest = -1;
  for (const Judged& j : judged) {
    if (std::find(kinds.begin(), kinds.end(), j.figure.kind) == kinds.end()) continue;
    const double e = std::abs(reference == "spice" ? j.error_spice : j.error_opensta);
    if (std::isnan(e)) continue;
    if (e > largest) {
      largest = e;
      worst = &j;
    }
  }
  return worst;
}

}  // namespace arcdelay::paths
