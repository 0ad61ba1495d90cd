#include "char/characterise.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "char/bench.h"
#include "char/constraint.h"
#include "char/flipflop.h"
#include "char/icg.h"
#include "char/latch.h"
#include "char/logic.h"
#include "common/error.h"
#include "spice/runner.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace arcdelay::chr {

namespace {

// Time allowed after an edge for the output to settle: the input ramp, 0.3 ns, and
// 15 kOhm times the load (a bound on a 1x output's pull-up resistance with margin).
double settle_window(double tt, double load_f) { return tt + 0.3e-9 + 15e3 * load_f; }

constexpr double kFirstEdge = 0.1e-9;   // start of the first edge, s
constexpr double kFastEdge = 0.05e-9;   // 0-100 % time of edges that are not measured, s
constexpr double kGap = 0.4e-9;         // between an auxiliary edge and the next one, s
constexpr double kSettleTol = 0.02;     // settled: within 2 % of the supply of its rail
constexpr double kStartTol = 0.10;      // an enabled output starts within 10 % of its rail

std::vector<std::string> input_pins(const liberty::Skeleton& sk) {
  std::vector<std::string> v;
  for (const auto& p : sk.pins)
    if (p.direction == "input") v.push_back(p.name);
  return v;
}

std::vector<std::string> output_pins(const liberty::Skeleton& sk) {
  std::vector<std::string> v;
  for (const auto& p : sk.pins)
    if (p.direction == "output") v.push_back(p.name);
  return v;
}

std::string side_str(const std::map<std::string, bool>& s) {
  std::string out;
  for (const auto& [k, v] : s) out += (out.empty() ? "" : ",") + k + "=" + (v ? "1" : "0");
  return out.empty() ? "-" : out;
}

std::string job_safe(std::string s) {
  for (auto& c : s)
    if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '-') c = '.';
  return s;
}

}  // namespace

std::vector<ArcPlan> plan_arcs(const liberty::Skeleton& sk) {
  if (ff_of(sk).present) return plan_ff_arcs(sk);  // a flip-flop
  const IcgInfo gi = icg_of(sk);
  const LatchInfo li = latch_of(sk);
  const auto inputs = input_pins(sk);
  std::vector<ArcPlan> plans;
  for (const auto& pin : sk.pins) {
    if (pin.direction != "output") continue;
    for (const auto& t : pin.timings) {
      const std::string where = sk.source + ":" + std::to_string(t.line);
      ArcPlan p;
      p.key = t.key;
      p.in_pin = t.key.related_pin;
      p.out_pin = pin.name;
      const std::string& tt = t.key.timing_type;
      if (tt != "combinational" && tt != "rising_edge" && tt != "falling_edge" && tt != "clear") continue;
      if (gi.present && pin.name == gi.out) {
        // A clock gate's output: the clock's edge away from the transparent level
        // raises GCLK where the latch takes 1; the edge back lowers it while the latch holds 1,
        // whatever its inputs do meanwhile. Both are measured with the latch holding 1 (§6.3).
        if (!t.key.when.empty()) throw Error(where + ": a clock gate arc with a when is not characterised yet");
        if (tt != "combinational" || p.in_pin != gi.clock)
          throw Error(where + ": " + tt + " arc from " + p.in_pin + " to the clock gate's output; its arc is "
                      "combinational from " + gi.clock);
        const bool th = gi.transparent_high;
        const std::string sense = th ? "negative_unate" : "positive_unate";
        if (t.timing_sense != sense)
          throw Error(where + ": timing_sense " + t.timing_sense + ", but " + gi.clock + " moving away from its transparent level (" +
                      (th ? "high" : "low") + ") raises " + pin.name + ": " + sense);
        p.kind = "gate";
        p.inverting = th;
        p.clock_pin = gi.clock;
        p.clock_first_rise = !th;
        std::vector<std::string> side;
        for (const auto& i : inputs)
          if (i != gi.clock) {
            if (std::find(gi.latch_inputs.begin(), gi.latch_inputs.end(), i) == gi.latch_inputs.end())
              throw Error(where + ": input " + i + " of the clock gate is not an input of its statetable");
            side.push_back(i);
          }
        const auto states = all_assignments(side);
        std::vector<std::map<std::string, bool>> ones;
        for (const auto& a : states)
          if (gi.taken(a)) ones.push_back(a);
        if (ones.empty()) throw Error(where + ": no state of the latch inputs makes the latch take 1");
        for (const auto& a : states) {
          p.side_states.push_back(a);
          p.first_states.push_back(gi.taken(a) ? a : ones.front());
        }
        plans.push_back(p);
        continue;
      }
      const bool from_state = li.present && (pin.function == "IQ" || pin.function == "IQN" ||
                                             pin.function == "!IQ");
      const bool state_inverting = pin.function != "IQ";
      // True where the clear or preset of the latch is on: such a side state is not legal for
      // an arc through the latch (it holds Q), §6.3.
      auto forced = [&](const std::map<std::string, bool>& v) {
        if (!li.clear.empty() && Expr::parse(li.clear, where).eval(v)) return true;
        if (!li.preset.empty() && Expr::parse(li.preset, where).eval(v)) return true;
        return false;
      };
      if (!t.key.when.empty())
        throw Error(where + ": a delay arc with a when is not characterised yet");
      if (tt == "combinational") {
        p.kind = "combinational";
        std::vector<std::string> side;
        for (const auto& i : inputs)
          if (i != p.in_pin) side.push_back(i);
        if (from_state) {
          if (p.in_pin != li.data_in)
            throw Error(where + ": combinational arc of a latch output from " + p.in_pin +
                        ", which is not its data_in " + li.data_in);
          const Expr en = Expr::parse(li.enable, where);
          for (const auto& s : all_assignments(side)) {
            auto full = s;
            full[p.in_pin] = false;
            if (!en.eval(full)) continue;
            if (forced(full)) continue;
            p.side_states.push_back(s);
          }
          p.inverting = state_inverting;
        } else {
          if (pin.function.empty()) throw Error(where + ": output " + pin.name + " has no function");
          const Expr f = Expr::parse(pin.function, where);
          for (const auto& s : all_assignments(side))
            if (sensitive(f, p.in_pin, s)) p.side_states.push_back(s);
          if (t.timing_sense == "negative_unate") p.inverting = true;
          else if (t.timing_sense == "positive_unate") p.inverting = false;
          else throw Error(where + ": timing_sense " + t.timing_sense + " is not characterised yet");
        }
        if (p.side_states.empty())
          throw Error(where + ": no side state sensitises " + p.in_pin + " to " + p.out_pin);
      } else if (tt == "clear") {
        // The clear drives the stored value to 0: Q (IQ) falls, Q (IQN) rises. Legal side states:
        // the latch can hold 1 when the clear comes, closed (any data) or open with data 1.
        if (!from_state) throw Error(where + ": clear arc on an output that is not a latch state");
        std::string cpin, en_pin, d_pin;
        bool c_high = false, en_high = true, d_high = true;
        if (li.clear.empty() || !single_pin(li.clear, &cpin, &c_high) || cpin != p.in_pin)
          throw Error(where + ": clear arc from " + p.in_pin + " but the latch clear is '" + li.clear + "'");
        if (!single_pin(li.enable, &en_pin, &en_high) || !single_pin(li.data_in, &d_pin, &d_high) || !d_high)
          throw Error(where + ": clear arc of a latch whose enable or data_in is not one pin");
        if (!li.preset.empty()) throw Error(where + ": a latch with a preset is not characterised yet");
        p.kind = "clear";
        p.clear_active_high = c_high;
        p.enable_pin = en_pin;
        p.enable_active_high = en_high;
        p.data_pin = d_pin;
        p.inverting = state_inverting;  // Q falls (IQ) with the clear's active edge
        if ((t.timing_sense == "positive_unate") != (c_high == state_inverting))
          throw Error(where + ": timing_sense " + t.timing_sense + " does not fit clear '" + li.clear +
                      "' on function " + pin.function);
        std::vector<std::string> side;
        for (const auto& i : inputs)
          if (i != p.in_pin) side.push_back(i);
        for (const auto& s : all_assignments(side)) {
          const bool open = s.at(en_pin) == en_high;
          if (open && !s.at(d_pin)) continue;
          p.side_states.push_back(s);
        }
      } else {
        if (!from_state)
          throw Error(where + ": " + tt + " arc on an output that is not a latch state");
        const Expr en = Expr::parse(li.enable, where);
        const auto names = en.names();
        if (names.size() != 1 || !names.count(p.in_pin))
          throw Error(where + ": " + tt + " arc from " + p.in_pin + " but the latch enable is '" +
                      li.enable + "'");
        p.kind = "edge";
        p.data_pin = li.data_in;
        p.enable_pin = p.in_pin;
        p.enable_active_high = en.eval({{p.in_pin, true}});
        if ((tt == "rising_edge") != p.enable_active_high)
          throw Error(where + ": " + tt + " does not open the latch enabled by '" + li.enable + "'");
        p.inverting = state_inverting;
        std::vector<std::string> side;
        for (const auto& i : inputs)
          if (i != p.in_pin && i != p.data_pin) side.push_back(i);
        // Legal side states: the clear and preset off (a side input that would clear the latch
        // holds Q and is not legal for an edge arc, §6.3); the slowest legal one is written.
        for (const auto& s : all_assignments(side)) {
          auto full = s;
          for (const auto& n : Expr::parse(li.clear.empty() ? "0" : li.clear, where).names())
            if (!full.count(n))
              throw Error(where + ": latch clear '" + li.clear + "' depends on " + n + ", not a side input");
          if (forced(full)) continue;
          p.side_states.push_back(s);
        }
        if (p.side_states.empty())
          throw Error(where + ": no legal side state for " + tt + " from " + p.in_pin);
      }
      plans.push_back(p);
    }
  }
  return plans;
}

std::vector<std::map<std::string, bool>> cap_side_states(const liberty::Skeleton& sk,
                                                         const std::string& pin) {
  std::vector<std::string> side;
  for (const auto& i : input_pins(sk))
    if (i != pin) side.push_back(i);
  return all_assignments(side);
}

std::string store_path(const std::string& build_dir, const std::string& corner,
                       const std::string& cell) {
  return (fs::path(build_dir) / "char" / corner / (cell + ".json")).string();
}

namespace {

bool row_wanted(const CharOptions& opt, int i) {
  return opt.rows.empty() || std::find(opt.rows.begin(), opt.rows.end(), i) != opt.rows.end();
}

bool arc_wanted(const CharOptions& opt, const std::string& a) {
  return opt.arcs.empty() || std::find(opt.arcs.begin(), opt.arcs.end(), a) != opt.arcs.end();
}

bool point_wanted(const std::vector<std::pair<int, int>>& v, size_t i, size_t j) {
  return v.empty() || std::find(v.begin(), v.end(), std::pair<int, int>(static_cast<int>(i), static_cast<int>(j))) != v.end();
}

bool row_of_wanted(const std::vector<std::pair<int, int>>& v, size_t i) {
  return v.empty() || std::any_of(v.begin(), v.end(), [&](const auto& p) { return p.first == static_cast<int>(i); });
}

bool table_wanted(const CharOptions& opt, const std::string& arc, const std::string& t) {
  auto it = opt.constraint_table.find(arc);
  return it == opt.constraint_table.end() || it->second == t;
}

bool listed(const std::vector<std::string>& v, const std::string& x) {
  return v.empty() || std::find(v.begin(), v.end(), x) != v.end();
}

// The constraint tables' axes: the template's, or the sample's (ns). A pulse has index_1 alone.
std::pair<std::vector<double>, std::vector<double>> constraint_axes(const CharOptions& opt, const liberty::Template& ct,
                                                                    bool pulse) {
  std::pair<std::vector<double>, std::vector<double>> ax{ct.index_1, ct.index_2};
  if (pulse && !opt.pulse_index_1_ns.empty()) ax.first = opt.pulse_index_1_ns;
  else if (!opt.constraint_index_1_ns.empty()) ax.first = opt.constraint_index_1_ns;
  if (!pulse && !opt.constraint_index_2_ns.empty()) ax.second = opt.constraint_index_2_ns;
  return ax;
}

struct PointMeta {
  std::string arc;     // ArcKey::str() or "cap:PIN"
  int i = 0, j = 0;    // table indices (caps: 0, 0)
  std::string side;
  // checks on the levels: name -> expected level (0 or vdd)
  std::vector<std::pair<std::string, double>> levels;
  std::vector<std::string> levels_tol;  // "start" or "settle", per entry of levels
};

}  // namespace

std::vector<ConstraintJob> constraint_jobs(const liberty::Skeleton& sk, const liberty::Header& hdr,
                                           const std::vector<std::string>& ports,
                                           const std::vector<spice::Mos>& devices,
                                           const std::vector<ConstraintPlan>& plans, const CharOptions& opt,
                                           const ConstraintSettings& s) {
  auto tmpl_it = hdr.templates.find("TIMING_DELAY_7x7ds1");
  if (tmpl_it == hdr.templates.end()) throw Error(hdr.source + ": no TIMING_DELAY_7x7ds1");
  const auto& tmpl = tmpl_it->second;
  const double ts = hdr.time_scale(), cs = hdr.cap_scale();
  const double span = (hdr.slew_upper_threshold_pct_rise - hdr.slew_lower_threshold_pct_rise) / 100.0;
  std::vector<ConstraintJob> out;
  for (const auto& cp : plans) {
    if (!arc_wanted(opt, cp.key.str())) continue;
    const bool pulse = cp.kind == "pulse";
    const std::string tname = pulse ? "mpw_CONSTRAINT_4x4" : "CONSTRAINT_4x4";
    auto tit = hdr.templates.find(tname);
    if (tit == hdr.templates.end()) throw Error(hdr.source + ": no " + tname);
    const auto cax = constraint_axes(opt, tit->second, pulse);
    std::vector<size_t> rows;
    for (size_t i = 0; i < cax.first.size(); ++i)
      if (row_wanted(opt, static_cast<int>(i))) rows.push_back(i);
    // A pulse has one job of every row; a two-pin constraint one job a row.
    std::vector<std::vector<size_t>> groups;
    if (pulse) groups.push_back(rows);
    else
      for (size_t i : rows) groups.push_back({i});
    for (bool edge : cp.edges) {
      const std::string table = edge ? "rise_constraint" : "fall_constraint";
      if (!table_wanted(opt, cp.key.str(), table)) continue;
      const auto& sides = cp.sides(edge);
      for (size_t si = 0; si < sides.size(); ++si) {
        if (!listed(opt.side_states, side_str(sides[si]))) continue;
        for (const auto& history : constraint_histories(cp)) {
          if (!listed(opt.histories, history)) continue;
          ConstraintBench cb;
          cb.cell = sk.cell;
          cb.ports = ports;
          cb.inputs = input_pins(sk);
          cb.outputs = output_pins(sk);
          cb.vdd = hdr.nom_voltage;
          cb.shift = opt.shift;
          cb.netlist = opt.netlist;
          cb.devices = devices;
          cb.plan = cp;
          cb.edge_rise = edge;
          cb.side = sides[si];
          cb.history = history;
          for (const auto& g : groups) {
            ConstraintJob cj;
            cj.arc = cp.key.str();
            cj.table = table;
            cj.side = side_str(cb.side);
            cj.history = history;
            for (size_t i : g) {
              const size_t nj = pulse ? 1 : cax.second.size();
              for (size_t j = 0; j < nj; ++j) {
                if (pulse ? !row_of_wanted(opt.cpoints, i) : !point_wanted(opt.cpoints, i, j)) continue;
                const double sc = cax.first[i] * ts, sr = pulse ? 0.0 : cax.second[j] * ts;
                ConstraintPoint pt;
                pt.spec = plan_search(cp, sc, sr, s);
                pt.spec.id = pulse ? fmt::format("{}", i) : fmt::format("{}_{}", i, j);
                pt.tt_c = sc / span;
                pt.tt_r = sr / span;
                pt.load_f = tmpl.index_2[0] * cs;  // the template's first load (0.001 pF)
                pt.step_s = opt.constraint_step_s;
                cj.pts.push_back(pt);
                cj.ij.push_back({static_cast<int>(i), static_cast<int>(j)});
              }
            }
            if (cj.pts.empty()) continue;  // a sample with no point in this row
            cb.title = fmt::format("{} {} {} side {}{}", sk.cell, cp.key.str(), table, cj.side,
                                   history.empty() ? "" : " from history " + history);
            const std::string jid =
                job_safe(fmt::format("{}.{}.{}.{}.{}{}.s{}", sk.cell, cp.pin, cp.related, cp.key.timing_type,
                                     edge ? "rise" : "fall", pulse ? "" : ".r" + std::to_string(g.front()), si) +
                         (history.empty() ? "" : ".h" + history) + (cp.key.when.empty() ? "" : ".w" + cp.key.when));
            cj.job = make_constraint_job(jid, cb, cj.pts, s);
            out.push_back(std::move(cj));
          }
        }
      }
    }
  }
  return out;
}

std::vector<DecidedPoint> decide_constraint_job(const ConstraintJob& cj, const spice::JobResult& jr, double vdd,
                                                const ConstraintSettings& s) {
  std::vector<DecidedPoint> out;
  SearchResult previous;
  long previous_anchor = 0;
  bool previous_read = true;  // the point before was read (the first point has none)
  bool has_previous = false;
  for (size_t p = 0; p < cj.pts.size(); ++p) {
    DecidedPoint d;
    d.spec = cj.pts[p].spec;
    const spice::PointResult* r = p < jr.points.size() ? &jr.points[p] : nullptr;
    if (!r) {
      d.error = jr.run_dir + ": point " + d.spec.id + ": no result";
    } else if (!r->ok) {
      d.error = r->error;
    } else {
      std::vector<TrialRecord> trials;
      const std::string g = read_search(r->values, &d.spec, &trials);
      if (!g.empty()) {
        d.error = jr.run_dir + ": point " + d.spec.id + ": garbled output: " + g;
      } else {
        d.counted = true;
        d.result = decide_search(d.spec, trials, vdd, s);
        // The seed must be the previous point's proved clean end, where that point was read.
        long want = 0;
        const bool seeded = expected_seed(has_previous ? &previous : nullptr, previous_anchor, d.spec, &want);
        if (previous_read && (seeded != d.spec.seeded || (seeded && want != d.spec.seed_k))) {
          d.result.ok = false;
          d.result.error = fmt::format("the deck seeded the point {} and the job's previous point gives {}",
                                       d.spec.seeded ? fmt::format("at {:.3f} ps", d.spec.sep(d.spec.seed_k) * 1e12)
                                                     : std::string("not at all"),
                                       seeded ? fmt::format("{:.3f} ps", d.spec.sep(want) * 1e12)
                                              : std::string("no seed"));
        }
        if (!d.result.ok) d.error = jr.run_dir + ": point " + d.spec.id + ": " + d.result.error;
      }
    }
    out.push_back(d);
    previous = d.result;
    has_previous = d.counted;
    previous_read = d.counted;
    previous_anchor = d.spec.anchor;
  }
  return out;
}

bool missing_part_asked(const std::string& missing, const std::vector<std::string>& arcs) {
  if (arcs.empty() || missing.find("/capacitance:") != std::string::npos) return true;
  for (const auto& a : arcs)
    if (missing.rfind(a + ":", 0) == 0 || missing.rfind(a + " ", 0) == 0) return true;
  return false;
}

bool stopped_by_timestep(const std::string& error) {
  std::string e = error;
  std::transform(e.begin(), e.end(), e.begin(), [](unsigned char c) { return std::tolower(c); });
  return e.find("timestep too small") != std::string::npos;
}

CharOptions retry_options(const CharOptions& opt, const ConstraintJob& cj, size_t p, const ConstraintPlan& plan) {
  if (p >= cj.pts.size()) throw Error("retry of " + cj.arc + ": no point " + std::to_string(p));
  CharOptions r = opt;
  r.arcs = {cj.arc};
  r.rows.clear();
  r.cpoints = {cj.ij[p]};
  r.constraint_table = {{cj.arc, cj.table}};
  r.side_states = {cj.side};
  r.histories = {cj.history};
  const double step = cj.pts[p].step_s > 0 ? cj.pts[p].step_s : class_step_bound(plan);
  r.constraint_step_s = step / 2;
  return r;
}

json characterise_cell(const liberty::Skeleton& sk, const liberty::Header& hdr,
                       const spice::KitPaths& kit, const CharOptions& opt) {
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  const auto devices = spice::flatten_cell(lib, sk.cell);
  const auto& sub = lib.at(sk.cell);
  auto tmpl_it = hdr.templates.find("TIMING_DELAY_7x7ds1");
  if (tmpl_it == hdr.templates.end()) throw Error(hdr.source + ": no TIMING_DELAY_7x7ds1");
  const auto& tmpl = tmpl_it->second;
  const double ts = hdr.time_scale(), cs = hdr.cap_scale();
  const double vdd = hdr.nom_voltage;
  const double lo = hdr.slew_lower_threshold_pct_rise, hi = hdr.slew_upper_threshold_pct_rise;
  const double span = (hi - lo) / 100.0;  // 20-80 %: the ramp's full swing takes slew / 0.6

  Bench base;
  base.cell = sk.cell;
  base.ports = sub.ports;
  base.vdd = vdd;
  base.shift = opt.shift;
  base.devices = devices;
  base.netlist = opt.netlist;
  base.outputs = output_pins(sk);
  for (const auto& p : base.ports)
    if (p != "VDD" && p != "VSS" && !sk.pin(p))
      throw Error(sk.source + ": kit port " + p + " of " + sk.cell + " is not a pin of the skeleton");

  std::vector<spice::Job> jobs;
  std::vector<std::vector<PointMeta>> metas;
  const auto plans = plan_arcs(sk);
  auto wanted_row = [&](int i) { return row_wanted(opt, i); };
  auto wanted_arc = [&](const std::string& a) { return arc_wanted(opt, a); };
  // The delay arcs' axes: the template's, or the sample's (ns, pF).
  const std::vector<double> ax1 = opt.index_1_ns.empty() ? tmpl.index_1 : opt.index_1_ns;
  const std::vector<double> ax2 = opt.index_2_pf.empty() ? tmpl.index_2 : opt.index_2_pf;

  for (const auto& plan : plans) {
    if (!wanted_arc(plan.key.str())) continue;
    for (size_t i = 0; i < ax1.size(); ++i) {
      if (!wanted_row(static_cast<int>(i))) continue;
      const double tt = ax1[i] * ts / span;
      // One job a row and side state: a deck's constant inputs are fixed.
      for (size_t s = 0; s < plan.side_states.size(); ++s) {
        const auto& side = plan.side_states[s];
        Bench b = base;
        b.title = fmt::format("{} {} row {} side {}", sk.cell, plan.key.str(), i, side_str(side));
        std::vector<BenchPoint> pts;
        std::vector<PointMeta> pm;
        for (size_t j = 0; j < ax2.size(); ++j) {
          if (!point_wanted(opt.points, i, j)) continue;
          const double cl = ax2[j] * cs;
          const double w = settle_window(tt, cl);
          BenchPoint pt;
          pt.id = fmt::format("{}_{}_s{}", i, j, s);
          for (const auto& o : b.outputs) pt.loads_f[o] = cl;
          PointMeta meta{plan.key.str(), static_cast<int>(i), static_cast<int>(j), side_str(side), {}, {}};
          const std::string& out = plan.out_pin;
          if (plan.ff) {
            // A flip-flop's clock or clear/preset arc: char/flipflop.cpp.
            FfLevels fl;
            ff_delay_point(plan, s, input_pins(sk), tt, w, vdd, lo, hi, &b.drives, &pt, &fl);
            pt.tmax = step_bound(tt, cl);
            pts.push_back(pt);
            meta.levels = fl.levels;
            meta.levels_tol = fl.tol;
            pm.push_back(meta);
            continue;
          }
          if (plan.kind == "combinational") {
            const double t0 = kFirstEdge, t1 = t0 + tt + w;
            pt.tstop = t1 + tt + w;
            pt.edges[plan.in_pin] = {{t0, tt}, {t1, tt}};
            b.drives.clear();
            for (const auto& in : input_pins(sk)) {
              if (in == plan.in_pin) b.drives.push_back({in, false, 2});
              else b.drives.push_back({in, side.at(in), 0});
            }
            const bool out_rise_a = !plan.inverting;  // input rises at t0
            pt.meas = {meas_delay("da", plan.in_pin, true, out, out_rise_a, t0, vdd),
                       meas_slew("sa", out, out_rise_a, t0, vdd, lo, hi),
                       meas_delay("db", plan.in_pin, false, out, !out_rise_a, t1, vdd),
                       meas_slew("sb", out, !out_rise_a, t1, vdd, lo, hi),
                       meas_at("va0", out, t0), meas_at("va1", out, t1),
                       meas_at("vb1", out, pt.tstop - 1e-12)};
            pt.names = {"da", "sa", "db", "sb", "va0", "va1", "vb1"};
            const double r0 = out_rise_a ? 0 : vdd, r1 = out_rise_a ? vdd : 0;
            meta.levels = {{"va0", r0}, {"va1", r1}, {"vb1", r0}};
            meta.levels_tol = {"start", "settle", "settle"};
          } else if (plan.kind == "gate") {
            // The clock's first edge at t0 (measured: GCLK rises), the latch inputs moving to the
            // side state at tM while the latch holds 1, the clock's second edge at t1 (measured:
            // GCLK falls). GCLK must still stand at 1 at t1.
            const auto& first = plan.first_states[s];
            const double t0 = kFirstEdge, tM = t0 + tt + w, t1 = tM + kFastEdge + kGap;
            pt.tstop = t1 + tt + w;
            b.drives.clear();
            for (const auto& in : input_pins(sk)) {
              if (in == plan.clock_pin) {
                b.drives.push_back({in, !plan.clock_first_rise, 2});
                pt.edges[in] = {{t0, tt}, {t1, tt}};
              } else if (first.at(in) != side.at(in)) {
                b.drives.push_back({in, first.at(in), 1});
                pt.edges[in] = {{tM, kFastEdge}};
              } else {
                b.drives.push_back({in, side.at(in), 0});
              }
            }
            const bool out_rise_a = !plan.inverting;
            pt.meas = {meas_delay("da", plan.in_pin, plan.clock_first_rise, out, out_rise_a, t0, vdd),
                       meas_slew("sa", out, out_rise_a, t0, vdd, lo, hi),
                       meas_delay("db", plan.in_pin, !plan.clock_first_rise, out, !out_rise_a, t1, vdd),
                       meas_slew("sb", out, !out_rise_a, t1, vdd, lo, hi),
                       meas_at("va0", out, t0), meas_at("va1", out, t1),
                       meas_at("vb1", out, pt.tstop - 1e-12)};
            pt.names = {"da", "sa", "db", "sb", "va0", "va1", "vb1"};
            const double r0 = out_rise_a ? 0 : vdd, r1 = out_rise_a ? vdd : 0;
            meta.levels = {{"va0", r0}, {"va1", r1}, {"vb1", r0}};
            meta.levels_tol = {"start", "settle", "settle"};
            if (first != side) meta.side += " (first edge at " + side_str(first) + ")";
          } else if (plan.kind == "clear") {
            // Clear arc: write 1 through the open latch (data 1 at t = 0), set the enable (tA)
            // and the data (tB) to the side state, then the clear's active edge (measured).
            const double tA = kFirstEdge;
            const double tB = tA + kFastEdge + kGap;
            const double t1 = tB + kFastEdge + kGap;
            pt.tstop = t1 + tt + w;
            b.drives.clear();
            for (const auto& in : input_pins(sk)) {
              if (in == plan.in_pin) {
                b.drives.push_back({in, !plan.clear_active_high, 1});
                pt.edges[in] = {{t1, tt}};
              } else if (in == plan.enable_pin) {
                const bool moves = side.at(in) != plan.enable_active_high;
                b.drives.push_back({in, plan.enable_active_high, moves ? 1 : 0});
                if (moves) pt.edges[in] = {{tA, kFastEdge}};
              } else if (in == plan.data_pin) {
                const bool moves = !side.at(in);
                b.drives.push_back({in, true, moves ? 1 : 0});
                if (moves) pt.edges[in] = {{tB, kFastEdge}};
              } else {
                b.drives.push_back({in, side.at(in), 0});
              }
            }
            const bool out_rise = plan.inverting;  // IQ falls with the clear
            pt.meas = {meas_delay("da", plan.in_pin, plan.clear_active_high, out, out_rise, t1, vdd),
                       meas_slew("sa", out, out_rise, t1, vdd, lo, hi), meas_at("va0", out, t1),
                       meas_at("vb1", out, pt.tstop - 1e-12)};
            pt.names = {"da", "sa", "va0", "vb1"};
            meta.levels = {{"va0", out_rise ? 0 : vdd}, {"vb1", out_rise ? vdd : 0}};
            meta.levels_tol = {"start", "settle"};
          } else {
            // Edge arc: close, data up, open (measured), close, data down, open (measured).
            const double tA = kFirstEdge;
            const double tB = tA + kFastEdge + kGap;
            const double t1 = tB + kFastEdge + kGap;
            const double tC = t1 + tt + w;
            const double tD = tC + kFastEdge + kGap;
            const double t2 = tD + kFastEdge + kGap;
            pt.tstop = t2 + tt + w;
            b.drives = {{plan.in_pin, plan.enable_active_high, 4}, {plan.data_pin, false, 2}};
            for (const auto& [in, v] : side) b.drives.push_back({in, v, 0});
            pt.edges[plan.in_pin] = {{tA, kFastEdge}, {t1, tt}, {tC, kFastEdge}, {t2, tt}};
            pt.edges[plan.data_pin] = {{tB, kFastEdge}, {tD, kFastEdge}};
            const bool open_rise = plan.enable_active_high;
            const bool out_rise_a = !plan.inverting;  // data is 1 at the first opening
            pt.meas = {meas_delay("da", plan.in_pin, open_rise, out, out_rise_a, t1, vdd),
                       meas_slew("sa", out, out_rise_a, t1, vdd, lo, hi),
                       meas_delay("db", plan.in_pin, open_rise, out, !out_rise_a, t2, vdd),
                       meas_slew("sb", out, !out_rise_a, t2, vdd, lo, hi),
                       meas_at("va0", out, t1), meas_at("va1", out, tC),
                       meas_at("vb0", out, t2), meas_at("vb1", out, pt.tstop - 1e-12)};
            pt.names = {"da", "sa", "db", "sb", "va0", "va1", "vb0", "vb1"};
            const double r0 = out_rise_a ? 0 : vdd, r1 = out_rise_a ? vdd : 0;
            meta.levels = {{"va0", r0}, {"va1", r1}, {"vb0", r1}, {"vb1", r0}};
            meta.levels_tol = {"start", "settle", "start", "settle"};
          }
          pt.tmax = step_bound(tt, cl);
          pts.push_back(pt);
          pm.push_back(meta);
        }
        const std::string jid = job_safe(fmt::format("{}.{}.{}.{}.r{}.s{}", sk.cell, plan.out_pin,
                                                     plan.in_pin, plan.key.timing_type, i, s) +
                                         (plan.key.when.empty() ? "" : ".w" + plan.key.when));
        if (pts.empty()) continue;  // a sample with no point in this row
        jobs.push_back(make_job(jid, b, pts));
        metas.push_back(pm);
      }
    }
  }

  if (opt.caps) {
    const size_t ci = 0, cj = 0;  // capacitance at index_1[0], index_2[0]
    const double tt = tmpl.index_1[ci] * ts / span, cl = tmpl.index_2[cj] * cs;
    const double w = settle_window(tt, cl);
    for (const auto& pin : input_pins(sk)) {
      const auto sides = cap_side_states(sk, pin);
      for (size_t s = 0; s < sides.size(); ++s) {
        Bench b = base;
        b.title = fmt::format("{} input capacitance of {}, side {}", sk.cell, pin, side_str(sides[s]));
        std::vector<BenchPoint> pts;
        std::vector<PointMeta> pm;
        BenchPoint pt;
        pt.id = "cap";
        for (const auto& o : b.outputs) pt.loads_f[o] = cl;
        const double t0 = kFirstEdge, t1 = t0 + tt + w;
        pt.tstop = t1 + tt + w;
        b.drives.clear();
        for (const auto& in : input_pins(sk)) {
          if (in == pin) b.drives.push_back({in, false, 2});
          else b.drives.push_back({in, sides[s].at(in), 0});
        }
        pt.edges[pin] = {{t0, tt}, {t1, tt}};
        pt.meas = {meas_charge("qr", pin, t0, t1), meas_charge("qf", pin, t1, pt.tstop)};
        pt.names = {"qr", "qf"};
        pt.tmax = step_bound(tt, cl);
        pts.push_back(pt);
        pm.push_back({"cap:" + pin, 0, 0, side_str(sides[s]), {}, {}});
        jobs.push_back(make_job(job_safe(fmt::format("{}.cap.{}.s{}", sk.cell, pin, s)), b, pts));
        metas.push_back(pm);
      }
    }
  }

  // Constraint jobs (§6.4)
  const size_t n_delay_jobs = jobs.size();
  const ConstraintSettings csettings;
  const auto cplans = opt.constraints ? plan_constraints(sk) : std::vector<ConstraintPlan>{};
  const auto cjobs = constraint_jobs(sk, hdr, base.ports, devices, cplans, opt, csettings);
  for (const auto& cj : cjobs) jobs.push_back(cj.job);

  spice::RunOptions ro;
  ro.run_root = (fs::path(opt.build_dir) / "run" /
                 (opt.run_tag.empty() ? "char-" + opt.corner : opt.run_tag) / sk.cell)
                    .string();
  ro.workers = opt.workers;
  ro.progress = opt.progress;
  const auto results = spice::run_jobs(jobs, ro);

  // Points stopped by "Timestep too small", once more at half the step bound (own run folder).
  std::map<std::pair<size_t, size_t>, std::pair<ConstraintJob, spice::JobResult>> retried;
  {
    std::vector<std::pair<size_t, size_t>> where;
    std::vector<ConstraintJob> rjobs;
    for (size_t c = 0; c < cjobs.size(); ++c) {
      const auto& jr = results[n_delay_jobs + c];
      for (size_t p = 0; p < cjobs[c].pts.size() && p < jr.points.size(); ++p) {
        if (jr.points[p].ok || !stopped_by_timestep(jr.points[p].error)) continue;
        const auto plan = std::find_if(cplans.begin(), cplans.end(),
                                       [&](const ConstraintPlan& cp) { return cp.key.str() == cjobs[c].arc; });
        if (plan == cplans.end()) throw Error("retry: no plan of " + cjobs[c].arc);
        auto one = constraint_jobs(sk, hdr, base.ports, devices, {*plan}, retry_options(opt, cjobs[c], p, *plan),
                                   csettings);
        if (one.size() != 1 || one[0].pts.size() != 1)
          throw Error("retry of " + cjobs[c].arc + " point " + cjobs[c].pts[p].spec.id + ": " +
                      std::to_string(one.size()) + " jobs planned, one of one point expected");
        one[0].job.id += ".retry";
        where.push_back({c, p});
        rjobs.push_back(std::move(one[0]));
      }
    }
    if (!rjobs.empty()) {
      spice::RunOptions rro = ro;
      rro.run_root = ro.run_root + "-retry";
      std::vector<spice::Job> js;
      for (const auto& cj : rjobs) js.push_back(cj.job);
      const auto rres = spice::run_jobs(js, rro);
      for (size_t k = 0; k < rjobs.size(); ++k) retried.emplace(where[k], std::make_pair(rjobs[k], rres[k]));
    }
  }

  json store;
  store["generator"] = "arcdelay characterise";
  store["cell"] = sk.cell;
  store["corner"] = opt.corner;
  store["shift_v"] = {{"dvth_p", opt.shift.dvth_p}, {"dvth_n", opt.shift.dvth_n}};
  if (!opt.netlist.empty()) store["netlist"] = opt.netlist;
  store["vdd"] = vdd;
  store["index_1_ns"] = ax1;
  store["index_2_pf"] = ax2;
  store["template"] = tmpl.name;
  store["cap_point"] = {{"slew_ns", tmpl.index_1[0]}, {"load_pf", tmpl.index_2[0]}};
  json arcs = json::object();
  for (const auto& plan : plans) {
    json a;
    a["key"] = {{"cell", plan.key.cell}, {"pin", plan.key.pin}, {"related_pin", plan.key.related_pin},
                {"timing_type", plan.key.timing_type}, {"when", plan.key.when}};
    a["kind"] = plan.kind;
    a["inverting"] = plan.inverting;
    a["points"] = json::array();
    arcs[plan.key.str()] = a;
  }
  json caps = json::object();
  double cpu = 0, cpu_delay = 0, cpu_caps = 0;
  long delay_points = 0, cap_points = 0;
  for (size_t k = 0; k < n_delay_jobs; ++k) {
    const auto& jr = results[k];
    cpu += jr.cpu_seconds;
    const bool cap_job = !metas[k].empty() && metas[k][0].arc.rfind("cap:", 0) == 0;
    (cap_job ? cpu_caps : cpu_delay) += jr.cpu_seconds;
    (cap_job ? cap_points : delay_points) += static_cast<long>(jr.points.size());
    for (size_t p = 0; p < jr.points.size(); ++p) {
      const auto& r = jr.points[p];
      const auto& m = metas[k][p];
      json e;
      e["job"] = jr.id;
      e["point"] = r.id;
      e["i"] = m.i;
      e["j"] = m.j;
      e["side"] = m.side;
      bool ok = r.ok;
      std::string err = r.error;
      if (ok) {
        for (size_t q = 0; q < m.levels.size(); ++q) {
          const double v = r.values.at(m.levels[q].first);
          const double tol = (m.levels_tol[q] == "start" ? kStartTol : kSettleTol) * vdd;
          if (std::fabs(v - m.levels[q].second) > tol) {
            ok = false;
            err = fmt::format("{}: point {}: output at {} is {:.4g} V, not within {:.3g} V of {:.3g} V ({})",
                              jr.run_dir, r.id, m.levels[q].first, v, tol, m.levels[q].second,
                              m.levels_tol[q] == "start" ? "did not start at its rail" : "did not settle");
            break;
          }
        }
      }
      if (ok && m.arc.rfind("cap:", 0) != 0) {
        for (const char* n : {"da", "sa", "db", "sb"})
          if (r.values.count(n) && !(r.values.at(n) > 0)) {
            ok = false;
            err = fmt::format("{}: point {}: {} = {:.4g} s is not positive", jr.run_dir, r.id, n,
                              r.values.at(n));
          }
      }
      e["ok"] = ok;
      if (ok) e["values"] = r.values;
      else e["error"] = err;
      if (m.arc.rfind("cap:", 0) == 0) {
        const std::string pin = m.arc.substr(4);
        if (!caps.contains(pin)) caps[pin] = {{"points", json::array()}};
        caps[pin]["points"].push_back(e);
      } else {
        arcs[m.arc]["points"].push_back(e);
      }
    }
  }
  store["arcs"] = arcs;
  store["caps"] = caps;

  // Constraints: every point with its job, bracket, trials and result or failure.
  json cons = json::object();
  long con_points = 0, con_trans = 0, con_steps = 0, con_unknown = 0;
  double cpu_cons = 0;
  json by_class = json::object();
  std::map<std::string, std::string> class_of;
  for (const auto& cp : cplans) {
    if (!wanted_arc(cp.key.str())) continue;
    const bool pulse = cp.kind == "pulse";
    const auto& ct = hdr.templates.at(pulse ? "mpw_CONSTRAINT_4x4" : "CONSTRAINT_4x4");
    json a;
    a["key"] = {{"cell", cp.key.cell}, {"pin", cp.key.pin}, {"related_pin", cp.key.related_pin},
                {"timing_type", cp.key.timing_type}, {"when", cp.key.when}};
    a["kind"] = cp.kind;
    a["bench"] = bench_family(cp);
    class_of[cp.key.str()] = bench_family(cp) + "/" + cp.kind;
    if (cp.icg) {
      // A clock gate's criterion follows the edge (and the side state; the first is named).
      json c = json::object();
      for (bool e : cp.edges)
        c[e ? "rise_constraint" : "fall_constraint"] = criterion_name(cp.crit(e, cp.sides(e).front()));
      a["criterion"] = c;
    } else if (cp.ff && cp.kind == "hold") {
      // A flip-flop's hold: the criterion of each history
      json c = json::object();
      for (const auto& h : constraint_histories(cp)) c[h] = criterion_name(history_criterion(cp, h));
      a["criterion"] = c;
    } else {
      a["criterion"] = criterion_name(cp.crit());
    }
    a["template"] = ct.name;
    const auto cax = constraint_axes(opt, ct, pulse);
    a["index_1_ns"] = cax.first;
    a["index_2_ns"] = cax.second;
    a["tables"] = json::array();
    for (bool e : cp.edges)
      if (table_wanted(opt, cp.key.str(), e ? "rise_constraint" : "fall_constraint"))
        a["tables"].push_back(e ? "rise_constraint" : "fall_constraint");
    json sides = json::array();
    for (const auto& st : cp.side_states) sides.push_back(side_str(st));
    a["side_states"] = sides;
    if (!cp.edge_side_states.empty()) {
      json by = json::object();
      for (bool e : cp.edges) {
        json v = json::array();
        for (const auto& st : cp.sides(e)) v.push_back(side_str(st));
        by[e ? "rise_constraint" : "fall_constraint"] = v;
      }
      a["side_states_by_table"] = by;
    }
    const auto hs = constraint_histories(cp);
    if (hs.size() > 1) a["histories"] = hs;
    a["settings"] = {{"max_steps", csettings.max_steps},       {"resolution_s", csettings.resolution_s},
                     {"pushout", csettings.pushout},           {"level_tol", csettings.level_tol},
                     {"seed_margin_s", csettings.seed_margin_s}, {"widenings", csettings.widenings},
                     {"flat_units", csettings.flat_units},     {"ref_lead_s", csettings.ref_lead_s},
                     {"step_s", opt.constraint_step_s > 0 ? opt.constraint_step_s : class_step_bound(cp)}};
    a["points"] = json::array();
    a["cost"] = json::object();
    cons[cp.key.str()] = a;
  }
  auto counts = [](json& c, long points, long transients, double cpu) {
    if (c.is_null()) c = {{"points", 0}, {"transients", 0}, {"cpu_s", 0.0}};
    c["points"] = c["points"].get<long>() + points;
    c["transients"] = c["transients"].get<long>() + transients;
    c["cpu_s"] = c["cpu_s"].get<double>() + cpu;
  };
  for (size_t c = 0; c < cjobs.size(); ++c) {
    const auto& cj = cjobs[c];
    const auto& jr = results[n_delay_jobs + c];
    cpu += jr.cpu_seconds;
    cpu_cons += jr.cpu_seconds;
    json& a = cons[cj.arc];
    json& cost = a["cost"][cj.table];
    if (cost.is_null())
      cost = {{"jobs", 0}, {"points", 0}, {"transients", 0}, {"proof_transients", 0}, {"narrowing_steps", 0},
              {"interpolations", 0}, {"reference_runs", 0}, {"points_without_count", 0}, {"cpu_s", 0.0}};
    cost["jobs"] = cost["jobs"].get<long>() + 1;
    cost["cpu_s"] = cost["cpu_s"].get<double>() + jr.cpu_seconds;
    auto decided = decide_constraint_job(cj, jr, vdd, csettings);
    long job_trans = 0;
    double job_cpu = jr.cpu_seconds;
    for (size_t p = 0; p < cj.pts.size(); ++p) {
      json retry;
      const auto rt = retried.find({c, p});
      if (rt != retried.end()) {
        const auto& [rcj, rjr] = rt->second;
        const auto rd = decide_constraint_job(rcj, rjr, vdd, csettings);
        retry = {{"stopped", decided[p].error}, {"job", rjr.id}, {"step_s", rcj.pts.at(0).step_s},
                 {"cpu_s", rjr.cpu_seconds}};
        cost["retried_points"] = cost.value("retried_points", 0L) + 1;
        cost["cpu_s"] = cost["cpu_s"].get<double>() + rjr.cpu_seconds;
        cpu += rjr.cpu_seconds;
        cpu_cons += rjr.cpu_seconds;
        job_cpu += rjr.cpu_seconds;
        decided[p] = rd.at(0);
      }
      const DecidedPoint& d = decided[p];
      const SearchSpec& sp = d.spec;
      const SearchResult& sr = d.result;
      json e;
      e["job"] = jr.id;
      e["point"] = sp.id;
      e["table"] = cj.table;
      e["i"] = cj.ij[p].first;
      e["j"] = cj.ij[p].second;
      e["side"] = cj.side;
      if (!cj.history.empty()) e["history"] = cj.history;
      e["criterion"] = criterion_name(sp.crit);
      e["q_rises"] = sp.q_rises;
      e["bracket_s"] = {sp.sep(sp.k_min), sp.sep(sp.k_max)};
      if (d.counted) {
        e["seeded"] = sp.seeded;
        if (sp.seeded) e["seed_s"] = sp.sep(sp.seed_k);
        e["first_bracket_s"] = {sr.first_lo_s, sr.first_hi_s};
        e["transients"] = sr.transients;
        e["proof_transients"] = sr.proofs;
        e["narrowing_steps"] = sr.steps;
        e["interpolations"] = sr.interpolations;
        json tr = json::array();
        for (const auto& t : sr.trials) tr.push_back({sp.sep(t.k), t.pass, t.m, t.e, t.y, t.u});
        e["trials"] = tr;  // [separation s, clean, metric, output's end level V, measure, usable]
        for (const auto& [k, v] : std::vector<std::pair<const char*, long>>{{"transients", sr.transients},
                                                                            {"proof_transients", sr.proofs},
                                                                            {"narrowing_steps", sr.steps},
                                                                            {"interpolations", sr.interpolations},
                                                                            {"reference_runs", sp.ref_runs}})
          cost[k] = cost[k].get<long>() + v;
        con_trans += sr.transients;
        con_steps += sr.steps;
        job_trans += sr.transients;
      } else {
        cost["points_without_count"] = cost["points_without_count"].get<long>() + 1;
        ++con_unknown;
      }
      cost["points"] = cost["points"].get<long>() + 1;
      ++con_points;
      e["ok"] = d.error.empty();
      if (d.error.empty()) {
        e["value_s"] = sr.value_s;
        e["final_bracket_s"] = {sr.lo_s, sr.hi_s};
        e["width_s"] = sr.width_s;
        e["resolved"] = sr.resolved;
        if (sp.capture()) {
          e["ref_delay_s"] = sr.ref_delay_s;
          e["ref_sep_s"] = sp.sep(sp.k_ref);
        }
      } else {
        e["error"] = d.error;
      }
      if (!retry.is_null()) e["retry"] = retry;
      a["points"].push_back(e);
    }
    // The run record counts each history's searches and the class's cost.
    if (!cj.history.empty())
      counts(cost["by_history"][cj.history], static_cast<long>(cj.pts.size()), job_trans, job_cpu);
    counts(by_class[class_of.at(cj.arc)], static_cast<long>(cj.pts.size()), job_trans, job_cpu);
  }
  store["constraints"] = cons;
  store["cost"] = {{"delay", {{"points", delay_points}, {"transients", delay_points}, {"cpu_s", cpu_delay}}},
                   {"capacitance", {{"points", cap_points}, {"transients", cap_points}, {"cpu_s", cpu_caps}}},
                   {"constraint", {{"points", con_points},
                                   {"transients", con_trans},
                                   {"narrowing_steps", con_steps},
                                   {"points_without_count", con_unknown},
                                   {"cpu_s", cpu_cons}}}};
  store["constraint_cost_by_class"] = by_class;
  store["cpu_seconds"] = cpu;
  store["jobs"] = jobs.size();
  const std::string path = store_path(opt.build_dir, opt.corner, sk.cell);
  if (opt.keep) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": no store to keep parts of (--keep)");
    json old;
    try {
      old = json::parse(in);
    } catch (const json::exception& e) {
      throw Error(path + ": not a JSON store: " + e.what());
    }
    store = keep_store_parts(store, old);
  }
  fs::create_directories(fs::path(path).parent_path());
  std::ofstream f(path);
  f << store.dump(1) << "\n";
  if (!f) throw Error(path + ": write failed");
  return store;
}

json keep_store_parts(const json& fresh, const json& old) {
  for (const char* k : {"cell", "corner", "vdd", "template", "index_1_ns", "index_2_pf", "shift_v"}) {
    if (!fresh.contains(k) || !old.contains(k))
      throw Error(std::string("keep: a store has no '") + k + "'");
    if (fresh.at(k) != old.at(k))
      throw Error(std::string("keep: the stores differ in '") + k + "': " + fresh.at(k).dump() + " against " +
                  old.at(k).dump());
  }
  json out = fresh;
  json kept = {{"arcs", json::array()}, {"constraints", json::array()}, {"caps", json::array()},
               {"from_jobs", old.value("jobs", 0)}, {"from_cpu_seconds", old.value("cpu_seconds", 0.0)}};
  for (const char* part : {"arcs", "constraints", "caps"}) {
    if (!old.contains(part)) continue;
    if (!out.contains(part)) out[part] = json::object();
    // An arc or constraint group that this run did not simulate stands in its store with no
    // points; a capacitance it did not measure is absent.
    auto measured = [&](const json& e) {
      return std::string(part) == "caps" || (e.contains("points") && !e.at("points").empty());
    };
    for (const auto& [k, v] : old.at(part).items())
      if (measured(v) && (!out[part].contains(k) || !measured(out[part].at(k)))) {
        out[part][k] = v;
        kept[part].push_back(k);
      }
  }
  out["kept"] = kept;
  return out;
}

namespace {

// Arcs whose output moves one way only: a latch's clear, a flip-flop's clear or preset.
bool one_edge(const std::string& kind) { return kind == "clear" || kind == "ff_async"; }

}  // namespace

liberty::CellData cell_data_from_store(const json& store, const liberty::Header& hdr,
                                       std::vector<std::string>* missing,
                                       std::vector<std::string>* notes, bool partial) {
  liberty::CellData cd;
  const double ts = hdr.time_scale(), cs = hdr.cap_scale();
  const double vdd = store.at("vdd").get<double>();
  cd.cell = store.at("cell").get<std::string>();
  const auto idx1 = store.at("index_1_ns").get<std::vector<double>>();
  const auto idx2 = store.at("index_2_pf").get<std::vector<double>>();
  const std::string tmpl = store.at("template").get<std::string>();
  for (const auto& [name, a] : store.at("arcs").items()) {
    liberty::ArcKey key{a["key"]["cell"], a["key"]["pin"], a["key"]["related_pin"],
                        a["key"]["timing_type"], a["key"]["when"]};
    const bool inverting = a.at("inverting").get<bool>();
    const size_t n1 = idx1.size(), n2 = idx2.size();
    // Slowest side state at each (i, j): the largest delay and the largest transition.
    std::vector<std::vector<double>> da(n1, std::vector<double>(n2, NAN)), sa = da, db = da, sb = da;
    std::vector<std::vector<int>> bad(n1, std::vector<int>(n2, 0)), seen = bad;
    std::string first_error;
    for (const auto& e : a.at("points")) {
      const int i = e.at("i"), j = e.at("j");
      if (i < 0 || j < 0 || i >= static_cast<int>(n1) || j >= static_cast<int>(n2))
        throw Error("store of " + cd.cell + ": point index out of range in " + name);
      seen[i][j] = 1;
      if (!e.at("ok").get<bool>()) {
        bad[i][j] = 1;
        if (first_error.empty()) first_error = e.value("error", std::string("failed"));
        continue;
      }
      const auto& v = e.at("values");
      auto upd = [](double& dst, double x) { dst = std::isnan(dst) ? x : std::max(dst, x); };
      upd(da[i][j], v.at("da").get<double>() / ts);
      upd(sa[i][j], v.at("sa").get<double>() / ts);
      if (!one_edge(a.value("kind", std::string()))) {
        upd(db[i][j], v.at("db").get<double>() / ts);
        upd(sb[i][j], v.at("sb").get<double>() / ts);
      }
    }
    std::string why;
    for (size_t i = 0; i < n1 && why.empty(); ++i)
      for (size_t j = 0; j < n2 && why.empty(); ++j) {
        if (!seen[i][j]) why = fmt::format("point ({}, {}) was not simulated", i, j);
        else if (bad[i][j]) why = fmt::format("point ({}, {}) failed: {}", i, j, first_error);
      }
    if (!why.empty()) {
      if (missing) missing->push_back(name + ": " + why);
      if (!partial) continue;
      for (size_t i = 0; i < n1; ++i)
        for (size_t j = 0; j < n2; ++j)
          if (bad[i][j] || !seen[i][j]) da[i][j] = sa[i][j] = db[i][j] = sb[i][j] = NAN;
    }
    // Input edge a rises (combinational) or opens with data 1 (edge): the output rises
    // at a unless the arc inverts.
    const auto& rise_d = inverting ? db : da;
    const auto& rise_s = inverting ? sb : sa;
    const auto& fall_d = inverting ? da : db;
    const auto& fall_s = inverting ? sa : sb;
    liberty::ArcTables at;
    at.key = key;
    auto mk = [&](const std::vector<std::vector<double>>& v) {
      return liberty::Table{tmpl, idx1, idx2, v};
    };
    if (one_edge(a.value("kind", std::string()))) {
      // One output edge: the clear's active edge at a. IQ falls; an IQN output rises.
      if (inverting) {
        at.tables["cell_rise"] = mk(da);
        at.tables["rise_transition"] = mk(sa);
      } else {
        at.tables["cell_fall"] = mk(da);
        at.tables["fall_transition"] = mk(sa);
      }
    } else {
      at.tables["cell_rise"] = mk(rise_d);
      at.tables["rise_transition"] = mk(rise_s);
      at.tables["cell_fall"] = mk(fall_d);
      at.tables["fall_transition"] = mk(fall_s);
    }
    cd.arcs[key] = at;
  }
  if (store.contains("constraints")) {
    for (const auto& [name, a] : store.at("constraints").items()) {
      liberty::ArcKey key{a["key"]["cell"], a["key"]["pin"], a["key"]["related_pin"],
                          a["key"]["timing_type"], a["key"]["when"]};
      const std::string tmpl_c = a.at("template").get<std::string>();
      const auto ci1 = a.at("index_1_ns").get<std::vector<double>>();
      const auto ci2 = a.at("index_2_ns").get<std::vector<double>>();
      const size_t n1 = ci1.size(), n2 = ci2.empty() ? 1 : ci2.size();
      liberty::ArcTables at;
      at.key = key;
      std::vector<std::string> why_tables;
      for (const auto& tn : a.at("tables")) {
        const std::string table = tn.get<std::string>();
        // Largest value over the side states at each point (§6.3).
        std::vector<std::vector<double>> v(n1, std::vector<double>(n2, NAN));
        std::vector<std::vector<int>> seen(n1, std::vector<int>(n2, 0)), bad = seen;
        std::string first_error;
        // A recovery or removal takes the larger of its histories: each must be there.
        std::vector<std::string> histories;
        if (a.contains("histories")) histories = a.at("histories").get<std::vector<std::string>>();
        std::map<std::tuple<int, int, std::string>, std::set<std::string>> histories_seen;
        for (const auto& e : a.at("points")) {
          if (e.at("table").get<std::string>() != table) continue;
          const int i = e.at("i"), j = e.at("j");
          if (i < 0 || j < 0 || i >= static_cast<int>(n1) || j >= static_cast<int>(n2))
            throw Error("store of " + cd.cell + ": constraint point index out of range in " + name);
          seen[i][j] = 1;
          histories_seen[{i, j, e.value("side", std::string("-"))}].insert(e.value("history", std::string()));
          if (!e.at("ok").get<bool>()) {
            bad[i][j] = 1;
            if (first_error.empty()) first_error = e.value("error", std::string("failed"));
            continue;
          }
          const double x = e.at("value_s").get<double>() / ts;
          v[i][j] = std::isnan(v[i][j]) ? x : std::max(v[i][j], x);
          if (notes && !e.value("resolved", true))
            notes->push_back(fmt::format("{} {} point ({}, {}) side {}: final bracket {:.3f} ps, wider than the resolution",
                                         name, table, i, j, e.value("side", std::string("-")),
                                         e.value("width_s", 0.0) * 1e12));
        }
        std::string why;
        for (const auto& [at, got] : histories_seen)
          for (const auto& h : histories)
            if (!got.count(h) && why.empty()) {
              const auto& [i, j, side] = at;
              why = fmt::format("point ({}, {}) side {} from history {} was not simulated", i, j, side, h);
              bad[i][j] = 1;
            }
        for (size_t i = 0; i < n1 && why.empty(); ++i)
          for (size_t j = 0; j < n2 && why.empty(); ++j) {
            if (!seen[i][j]) why = fmt::format("point ({}, {}) was not simulated", i, j);
            else if (bad[i][j]) why = fmt::format("point ({}, {}) failed: {}", i, j, first_error);
          }
        if (!why.empty()) {
          why_tables.push_back(table + ": " + why);
          if (!partial) continue;
          for (size_t i = 0; i < n1; ++i)
            for (size_t j = 0; j < n2; ++j)
              if (bad[i][j] || !seen[i][j]) v[i][j] = NAN;
        }
        liberty::Table t;
        t.template_name = tmpl_c;
        t.index_1 = ci1;
        if (ci2.empty()) {
          std::vector<double> row;
          for (size_t i = 0; i < n1; ++i) row.push_back(v[i][0]);
          t.values = {row};
        } else {
          t.index_2 = ci2;
          t.values = v;
        }
        at.tables[table] = t;
      }
      if (!why_tables.empty()) {
        if (missing)
          for (const auto& w : why_tables) missing->push_back(name + " " + w + " (constraint left out)");
        if (!partial) continue;
      }
      cd.arcs[key] = at;
    }
  }
  for (const auto& [pin, c] : store.at("caps").items()) {
    double cmax = NAN;
    std::string why;
    for (const auto& e : c.at("points")) {
      if (!e.at("ok").get<bool>()) {
        why = e.value("error", std::string("failed"));
        break;
      }
      const double cr = -e["values"]["qr"].get<double>() / vdd;  // charge drawn on the rise
      const double cf = e["values"]["qf"].get<double>() / vdd;   // charge returned on the fall
      if (!(cr > 0) || !(cf > 0)) {
        why = fmt::format("charge over swing not positive (rise {:.4g} F, fall {:.4g} F)", cr, cf);
        break;
      }
      const double m = std::max(cr, cf);
      cmax = std::isnan(cmax) ? m : std::max(cmax, m);
    }
    if (why.empty() && std::isnan(cmax)) why = "no point";
    if (!why.empty()) {
      if (missing) missing->push_back(cd.cell + "/" + pin + "/capacitance: " + why);
      continue;
    }
    cd.pin_cap_pf[pin] = cmax / cs;
  }
  return cd;
}

}  // namespace arcdelay::chr
