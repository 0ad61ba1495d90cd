#include "char/constraint.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include <fmt/format.h>

#include "char/bench.h"
#include "char/flipflop.h"
#include "char/latch.h"
#include "char/logic.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/skeleton.h"

namespace arcdelay::chr {

using spice::num;

Criterion ConstraintPlan::crit() const {
  if (kind == "setup" || kind == "recovery") return Criterion::Capture;
  if (kind == "hold" || kind == "removal") return Criterion::Keep;
  return Criterion::Pulse;
}

const std::vector<std::map<std::string, bool>>& ConstraintPlan::sides(bool edge) const {
  auto it = edge_side_states.find(edge);
  return it == edge_side_states.end() ? side_states : it->second;
}

Criterion ConstraintPlan::crit(bool edge, const std::map<std::string, bool>& side) const {
  if (!icg) return crit();
  const bool closing = !gate.transparent_high;  // the clock level after the closing edge
  if (kind == "pulse") return edge == gate.transparent_high ? Criterion::Pulse : Criterion::GclkPasses;
  auto v_old = side, v_new = side;
  v_old[pin] = !edge;
  v_new[pin] = edge;
  const bool g_old = gate.out_value(closing, gate.taken(v_old));
  const bool g_new = gate.out_value(closing, gate.taken(v_new));
  if (g_old == g_new) throw Error(key.str() + ": GCLK does not show " + pin + "'s edge in this side state");
  if (kind == "setup") return g_new ? Criterion::GclkPulse : Criterion::GclkLow;
  if (kind == "hold") return g_old ? Criterion::GclkWhole : Criterion::GclkLow;
  throw Error(key.str() + ": " + kind + " of a clock gate is not characterised");
}

namespace {

std::vector<std::string> input_names(const liberty::Skeleton& sk) {
  std::vector<std::string> v;
  for (const auto& p : sk.pins)
    if (p.direction == "input") v.push_back(p.name);
  return v;
}

std::string state_str(const std::map<std::string, bool>& s) {
  std::string out;
  for (const auto& [k, v] : s) out += (out.empty() ? "" : ",") + k + "=" + (v ? "1" : "0");
  return out.empty() ? "-" : out;
}

// A clock gate's constraints. The enable latch's transparent level comes from the
// statetable (icg_of); its closing edge is the clock's edge away from it. Setup and hold of a
// latch input are to that edge, in the side states (the other latch inputs) where the pin changes
// the latch's next value (the Boolean difference of the statetable's next value, §6.3). The
// clock's min_pulse_width: the pulse at the transparent level opens the latch, in every side
// state (the latch first holds the other value); the pulse at the other level is passed to GCLK,
// in the side states where the latch holds 1.
std::vector<ConstraintPlan> plan_icg_constraints(const liberty::Skeleton& sk, const IcgInfo& gi) {
  std::vector<ConstraintPlan> plans;
  const bool th = gi.transparent_high;
  const std::string closing = th ? "falling" : "rising";
  for (const auto& pin : sk.pins) {
    for (const auto& t : pin.timings) {
      const std::string& tt = t.key.timing_type;
      if (!liberty::is_constraint_type(tt)) continue;
      const std::string where = sk.source + ":" + std::to_string(t.line);
      ConstraintPlan p;
      p.key = t.key;
      p.pin = pin.name;
      p.related = t.key.related_pin;
      p.out_pin = gi.out;
      p.icg = true;
      p.gate = gi;
      p.enable = gi.clock;
      p.enable_high = th;
      if (p.related != gi.clock)
        throw Error(where + ": " + tt + " to " + p.related + ", which is not the clock gate's clock " + gi.clock);
      std::vector<std::string> side;
      for (const auto& i : gi.latch_inputs)
        if (i != p.pin) side.push_back(i);
      std::unique_ptr<Expr> when;
      if (!t.key.when.empty()) {
        when = std::make_unique<Expr>(Expr::parse(t.key.when, where));
        for (const auto& n : when->names())
          if (std::find(side.begin(), side.end(), n) == side.end())
            throw Error(where + ": when '" + t.key.when + "' names " + n + ", not a side input");
      }
      auto admitted = [&](const std::map<std::string, bool>& a) { return !when || when->eval(a); };
      if (tt == "min_pulse_width") {
        p.kind = "pulse";
        if (p.pin != gi.clock)
          throw Error(where + ": min_pulse_width on " + p.pin + ", which is not the clock gate's clock " + gi.clock);
        // Liberty: rise_constraint the high pulse, fall_constraint the low pulse.
        p.edges = {true, false};
        for (const bool high : p.edges) {
          auto& v = p.edge_side_states[high];
          for (const auto& a : all_assignments(side)) {
            if (!admitted(a)) continue;
            if (high == th) {
              // The opening pulse: with the latch holding !taken(a), the clock's level decides the
              // latch's next value (taken(a) open, the old value closed): the Boolean difference.
              v.push_back(a);
            } else if (gi.taken(a) && gi.out_value(!th, true) != gi.out_value(th, true)) {
              // The passed pulse: the latch holds 1 and the clock moves GCLK.
              v.push_back(a);
            }
          }
          if (v.empty())
            throw Error(where + ": no side state lets a " + (high ? "high" : "low") + " pulse of " + p.pin + " do its work");
        }
        p.side_states = p.edge_side_states.at(true);
      } else {
        const auto us = tt.find('_');
        p.kind = tt.substr(0, us);
        const std::string edge = tt.substr(us + 1);
        if (p.kind != "setup" && p.kind != "hold")
          throw Error(where + ": " + tt + " of a clock gate is not characterised");
        if (edge != closing)
          throw Error(where + ": " + tt + " is not on the closing edge of the enable latch, which the statetable makes "
                      "transparent while " + gi.clock + " is " + (th ? "high" : "low") + " (" + closing + ")");
        if (std::find(gi.latch_inputs.begin(), gi.latch_inputs.end(), p.pin) == gi.latch_inputs.end())
          throw Error(where + ": " + tt + " on " + p.pin + ", which is not an input of the statetable");
        p.edges = {true, false};
        for (const auto& a : all_assignments(side)) {
          if (!admitted(a)) continue;
          auto v0 = a, v1 = a;
          v0[p.pin] = false;
          v1[p.pin] = true;
          // §6.3: the pin changes the latch's next value (the Boolean difference of the statetable).
          if (gi.taken(v0) == gi.taken(v1))
            throw Error(where + ": when '" + t.key.when + "' admits " + state_str(a) + ", where " + p.pin +
                        " does not change " + gi.node + "'s next value");
          p.side_states.push_back(a);
        }
        if (p.side_states.empty())
          throw Error(where + ": no side state lets " + p.pin + " change " + gi.node + "'s next value");
      }
      plans.push_back(p);
    }
  }
  return plans;
}

}  // namespace

std::vector<ConstraintPlan> plan_constraints(const liberty::Skeleton& sk) {
  if (ff_of(sk).present) return plan_ff_constraints(sk);  // a flip-flop
  const IcgInfo gi = icg_of(sk);
  if (gi.present) return plan_icg_constraints(sk, gi);
  const LatchInfo li = latch_of(sk);
  const auto inputs = input_names(sk);
  std::vector<ConstraintPlan> plans;
  for (const auto& pin : sk.pins) {
    for (const auto& t : pin.timings) {
      const std::string& tt = t.key.timing_type;
      if (!liberty::is_constraint_type(tt)) continue;
      const std::string where = sk.source + ":" + std::to_string(t.line);
      if (!li.present)
        throw Error(where + ": " + tt + " on a cell without a latch group is not characterised yet");
      ConstraintPlan p;
      p.key = t.key;
      p.pin = pin.name;
      p.related = t.key.related_pin;
      if (!single_pin(li.enable, &p.enable, &p.enable_high))
        throw Error(where + ": latch enable '" + li.enable + "' is not one pin");
      bool data_high = true;
      if (!single_pin(li.data_in, &p.data, &data_high) || !data_high)
        throw Error(where + ": latch data_in '" + li.data_in + "' is not one pin: not characterised yet");
      if (!li.clear.empty() && !single_pin(li.clear, &p.clear, &p.clear_high))
        throw Error(where + ": latch clear '" + li.clear + "' is not one pin");
      if (!li.preset.empty()) throw Error(where + ": a latch with a preset is not characterised yet");
      for (const auto& o : sk.pins) {
        if (o.direction != "output") continue;
        if (o.function == "IQ" || o.function == "IQN" || o.function == "!IQ") {
          p.out_pin = o.name;
          p.out_inverting = o.function != "IQ";
          break;
        }
      }
      if (p.out_pin.empty()) throw Error(where + ": no output pin carries the latch state IQ or IQN");
      // The closing edge of the enable: falling for an active-high enable.
      const bool closing_rise = !p.enable_high;
      const std::string closing = closing_rise ? "rising" : "falling";
      std::vector<std::string> side;
      if (tt == "min_pulse_width") {
        p.kind = "pulse";
        if (p.related != p.pin)
          throw Error(where + ": min_pulse_width with related_pin " + p.related + " on pin " + p.pin);
        if (p.pin == p.enable) p.edges = {p.enable_high};
        else if (!p.clear.empty() && p.pin == p.clear) p.edges = {p.clear_high};
        else throw Error(where + ": min_pulse_width on " + p.pin + ", which is neither enable nor clear");
        for (const auto& i : inputs)
          if (i != p.pin) side.push_back(i);
      } else {
        const auto us = tt.find('_');
        p.kind = tt.substr(0, us);
        const std::string edge = tt.substr(us + 1);
        if (p.related != p.enable)
          throw Error(where + ": " + tt + " to " + p.related + ", which is not the latch enable " + p.enable);
        if (edge != closing)
          throw Error(where + ": " + tt + " is not on the closing edge of enable '" + li.enable +
                      "' (" + closing + ")");
        if (p.kind == "setup" || p.kind == "hold") {
          if (p.pin != p.data)
            throw Error(where + ": " + tt + " on " + p.pin + ", which is not data_in " + p.data);
          p.edges = {true, false};
        } else {
          if (p.clear.empty() || p.pin != p.clear)
            throw Error(where + ": " + tt + " on " + p.pin + ", which is not the latch clear");
          p.edges = {!p.clear_high};  // the release edge
        }
        for (const auto& i : inputs)
          if (i != p.pin && i != p.related) side.push_back(i);
      }
      std::unique_ptr<Expr> when;
      if (!t.key.when.empty()) when = std::make_unique<Expr>(Expr::parse(t.key.when, where));
      for (const auto& a : all_assignments(side)) {
        if (when) {
          for (const auto& n : when->names())
            if (!a.count(n))
              throw Error(where + ": when '" + t.key.when + "' names " + n + ", not a side input");
          if (!when->eval(a)) continue;
        }
        bool legal = false;
        if (p.kind == "pulse") {
          auto full = a;
          if (p.pin == p.enable) {
            // The pulse passes data to Q: the clear must be off.
            full[p.pin] = p.enable_high;
            legal = p.clear.empty() || !Expr::parse(li.clear, where).eval(full);
          } else {
            // The clear pulse clears a stored 1 that must stay cleared: the latch is closed.
            legal = a.at(p.enable) != p.enable_high;
          }
        } else {
          // §6.3: the constrained pin changes the stored value (Boolean difference).
          auto v0 = a, v1 = a;
          v0[p.pin] = false;
          v1[p.pin] = true;
          legal = stored_value(li, v0) != stored_value(li, v1);
        }
        if (legal) p.side_states.push_back(a);
      }
      if (p.side_states.empty())
        throw Error(where + ": no side state lets " + p.pin + " change the stored value");
      plans.push_back(p);
    }
  }
  return plans;
}

Bracket constraint_bracket(const std::string& kind, double slew_c, double slew_r,
                           const ConstraintSettings& s) {
  (void)slew_r;
  // A width of 2^12 x 0.25 ps = 1.024 ns: 12 halvings reach the resolution exactly.
  const double w = s.resolution_s * static_cast<double>(1L << s.max_steps);
  Bracket b;
  b.steps = s.max_steps;
  if (kind == "setup" || kind == "hold" || kind == "recovery" || kind == "removal") {
    // The probe of "The characteriser as built", section 6.5, found every value at the grid's
    // corners in -373 ... +406 ps: a fixed bracket centred on zero holds them with 106 ps to spare.
    b.lo_s = -w / 2;
    b.hi_s = w / 2;
  } else if (kind == "pulse") {
    // Two superposed ramps of 0-100 % time tt cross 50 % only when their separation exceeds
    // tt / 2; at the two slower slews the probe's widths lay from 29 ps below to 40 ps above
    // tt / 2, at the two faster ones at 51 to 469 ps. The bracket starts 512 ps below tt / 2
    // (at 0 for fast ramps).
    const double tt = slew_c / 0.6;  // 20-80 % slew to 0-100 % (read_header holds 20 / 80)
    b.lo_s = std::max(0.0, tt / 2 - w / 2);
    b.hi_s = b.lo_s + w;
  } else {
    throw Error("constraint_bracket: unknown kind " + kind);
  }
  return b;
}

namespace {

constexpr double kT0 = 0.2e-9;     // quiet start before the first edge, s
constexpr double kFast = 0.05e-9;  // 0-100 % time of the write phase's edges, s
constexpr double kGap = 0.4e-9;    // between write-phase edges, s


}  // namespace

// The step bound, shrunk by 3 % at a time until no ramp of the point is within 1 % of a whole
// number of steps. A bench whose 4.179 ns ramp was exactly 5572 steps of 0.75 ps ended a trial
// with "Timestep too small" at the ramp's end (dlhq_1 setup probe, k = 1736): the steps, at
// their bound through the quiet ramp, landed a fraction of an ulp short of its breakpoint.
double tmax_off_grid(double tmax, const std::vector<double>& ramps) {
  for (int it = 0; it < 100; ++it) {
    bool ok = true;
    for (double r : ramps) {
      if (!(r > 0)) continue;  // no ramp (a pulse has no related pin)
      const double q = r / tmax, f = q - std::floor(q);
      if (f < 0.01 || f > 0.99) ok = false;
    }
    if (ok) return tmax;
    tmax *= 0.97;
  }
  throw Error("no step bound keeps the ramps off the step grid");
}

std::string pwl_level(bool high) { return high ? "{vdd}" : "0"; }

// Two ramps that start together in exact arithmetic (sep = (T_r - T_c)/2 on the 0.25 ps grid)
// came out a few ulps apart, and ngspice stopped with "Timestep too small" at the pair of
// breakpoints. On a 1 fs grid they are one breakpoint.
std::string on_fs_grid(const std::string& t) {
  if (t.size() < 2 || t.front() != '{' || t.back() != '}') return t;
  return "{nint((" + t.substr(1, t.size() - 2) + ")*1e15)*1e-15}";
}

std::string pwl_source(const std::string& name, const std::string& np, const std::string& nn, bool start_high,
                       const std::vector<std::pair<std::string, std::string>>& pts) {
  std::string s = "V" + name + " " + np + " " + nn + " pwl(0 " + pwl_level(start_high);
  for (const auto& [t, l] : pts) s += " " + on_fs_grid(t) + " " + l;
  return s + ")\n";
}

double constraint_settle(double load_f) { return 0.5e-9 + 15e3 * load_f; }

std::string bench_family(const ConstraintPlan& p) { return p.ff ? "flip-flop" : p.icg ? "clock gate" : "latch"; }

std::vector<std::string> constraint_histories(const ConstraintPlan& p) {
  if (p.kind == "recovery" || p.kind == "removal") return {"op", "write"};
  if (!p.ff || (p.kind != "setup" && p.kind != "hold")) return {""};
  // A side pin can move before the edge only where next_state has one besides the pin.
  const auto names = Expr::parse(p.ff->next_state, p.ff->source + ": next_state").names();
  const bool idle = std::any_of(names.begin(), names.end(), [&](const std::string& n) { return n != p.pin; });
  if (p.kind == "setup") return idle ? std::vector<std::string>{"held", "moved"} : std::vector<std::string>{"held"};
  if (idle) return {"keep", "push", "keep-moved", "push-moved"};
  return {"keep", "push"};
}

bool history_pushes(const std::string& history) { return history.rfind("push", 0) == 0; }

bool history_moves(const std::string& history) {
  const std::string tail = "moved";
  return history.size() >= tail.size() && history.compare(history.size() - tail.size(), tail.size(), tail) == 0;
}

Criterion history_criterion(const ConstraintPlan& p, const std::string& history) {
  return p.ff && history_pushes(history) ? Criterion::Capture : p.crit();
}

double class_step_bound(const ConstraintPlan& p) {
  // The step-halving study at the grid's corners ("The characteriser as built", section 7), in ps
  static const std::map<std::string, double> bound = {
      {"latch/setup", 3},      {"latch/hold", 3},      {"latch/recovery", 6},      {"latch/removal", 3},
      {"latch/pulse", 24},     {"clock gate/setup", 3}, {"clock gate/hold", 3},     {"clock gate/pulse", 24},
      {"flip-flop/setup", 3},  {"flip-flop/hold", 3},  {"flip-flop/recovery", 1.5}, {"flip-flop/removal", 6},
      {"flip-flop/pulse", 24}};
  const std::string cls = bench_family(p) + "/" + p.kind;
  auto it = bound.find(cls);
  if (it == bound.end()) throw Error("no step bound for the constraint class " + cls);
  return it->second * 1e-12;
}

SearchSpec plan_search(const ConstraintPlan& p, double slew_c, double slew_r, const ConstraintSettings& s) {
  const Bracket br = p.ff ? ff_constraint_bracket(p.kind, slew_c, slew_r, s) : constraint_bracket(p.kind, slew_c, slew_r, s);
  const double ds = s.resolution_s;
  const double tt_c = slew_c / 0.6, tt_r = slew_r / 0.6;  // 20-80 % to 0-100 % (read_header holds 20 / 80)
  auto down = [&](double t) { return static_cast<long>(std::floor(t / ds + 1e-6)); };
  auto up = [&](double t) { return static_cast<long>(std::ceil(t / ds - 1e-6)); };
  SearchSpec sp;
  sp.crit = p.crit();
  sp.ds = ds;
  sp.k_lo = down(br.lo_s);
  sp.k_hi = up(br.hi_s);
  sp.k_min = sp.k_lo;
  sp.k_max = sp.k_hi;
  const bool setup_like = p.kind == "setup" || p.kind == "recovery";
  if (setup_like) sp.k_max = std::max(sp.k_hi, up(tt_c / 2 + s.ref_lead_s));
  sp.k_ref = sp.k_hi;
  if (p.kind != "pulse") sp.k_ref = std::max(sp.k_hi, up(tt_c / 2 + tt_r / 2 + s.ref_lead_s));
  sp.anchor = p.kind == "pulse" ? std::lround(tt_c / 2 / ds) : 0;
  sp.margin = std::max(1L, std::lround(s.seed_margin_s / ds));
  sp.widenings = s.widenings;
  sp.budget = s.budget();
  sp.flat = s.flat_units;
  return sp;
}

double TrialWindow::tc(double sep) const { return t_w + std::max(half_r, pre0 + pre1 * sep); }

double TrialWindow::tstop(double sep) const { return tc(sep) + std::max(half_r, post0 + post1 * sep) + settle; }

TrialWindow trial_window(const ConstraintBench& b, const ConstraintPoint& pt) {
  const ConstraintPlan& p = b.plan;
  const bool pulse = p.kind == "pulse";
  const bool setup_like = p.kind == "setup" || p.kind == "recovery";
  const double written = kT0 + 2 * kFast + 2 * kGap;  // after a write pulse (an edge pair)
  TrialWindow w;
  if (p.ff) {
    if (pulse) w.t_w = p.pin == p.ff->clock ? written + kFast + kGap : kT0 + kFast + kGap;
    else if (b.history == "op") w.t_w = kT0;
    else if (history_pushes(b.history) || history_moves(b.history))
      w.t_w = written + kFast + kGap;  // the pin back at its old level, or the side pin moved
    else w.t_w = written;
    w.t_obs = w.t_w;
  } else {
    w.t_w = pulse || b.history == "write" ? written : kT0;
    w.t_obs = b.history == "write" ? w.t_w : 0;
  }
  w.half_r = pulse ? 0 : pt.tt_r / 2;
  w.pre0 = w.post0 = pt.tt_c / 2;
  w.pre1 = pulse ? 0 : setup_like ? 1 : -1;
  w.post1 = pulse ? 1 : setup_like ? -1 : 1;
  w.settle = constraint_settle(pt.load_f);
  return w;
}

void check_point(const ConstraintBench& b, const ConstraintPoint& pt, const ConstraintSettings& s) {
  const SearchSpec& sp = pt.spec;
  auto bad = [&](const std::string& why) { throw Error("bench " + b.title + ": point " + sp.id + ": " + why); };
  if (sp.budget < 2 || sp.budget > s.budget()) bad(fmt::format("{} transients outside 2..{}", sp.budget, s.budget()));
  if (!(sp.ds > 0)) bad("no search grid");
  if (sp.k_min >= sp.k_max) bad("empty bracket");
  if (sp.k_lo < sp.k_min || sp.k_hi > sp.k_max || sp.k_lo >= sp.k_hi) bad("first bracket outside the rule's");
  if (sp.margin < 1 || sp.widenings < 0) bad("no seed margin");
  if (sp.capture() && sp.k_ref < sp.k_hi) bad("reference inside the first bracket");
  if (b.plan.kind == "pulse" && sp.sep(sp.k_min) < 0) bad("negative width");
}

namespace {

// One transient at grid index $kk: the window, the DELVTO alters, tran, Q's end level (eval).
std::string trial_sim(const SearchSpec& sp, const TrialWindow& w, const TrialProbe& pr,
                      const std::vector<std::string>& alters, double tmax) {
  std::ostringstream t;
  auto maxed = [&](const std::string& u) {
    return "(" + num(w.half_r) + " + " + u + " + abs(" + num(w.half_r) + " - " + u + ")) / 2";
  };
  t << "let xsg = " << num(sp.s0) << " + ($kk) * " << num(sp.ds) << "\n"
    << "let xu1 = " << num(w.pre0) << " + " << num(w.pre1) << " * xsg\n"
    << "let xtc = " << num(w.t_w) << " + " << maxed("xu1") << "\n"
    << "let xu2 = " << num(w.post0) << " + " << num(w.post1) << " * xsg\n"
    << "let xts = xtc + " << maxed("xu2") << " + " << num(w.settle) << "\n"
    << "let xte = xts * 1.01 + 1e-11\n"
    << "set tcs = \"$&xtc\"\n"
    << "set tss = \"$&xts\"\n"
    << "set tes = \"$&xte\"\n"
    << "alterparam tc=$tcs\n"
    << "alterparam k=$kk\n"
    << "reset\n";
  for (const auto& a : alters) t << a << "\n";
  t << "tran " << num(tmax) << " $tes 0 " << num(tmax) << "\n"
    << "meas tran qe find v(" << pr.out << ") at=$tss\n"
    << "set eval = \"$&qe\"\n";
  return t.str();
}

// A capture's delay into dq (1 where the output never crossed 50 %). GclkWhole takes the delay
// only where the pulse is whole: GCLK through 95 % of the supply, and from then to the end of the
// window no lower than level_tol below it.
std::string trial_delay(Criterion crit, const TrialWindow& w, const TrialProbe& pr, double vdd,
                        const ConstraintSettings& s) {
  const std::string vh = num(vdd / 2), tobs = num(w.t_obs);
  const std::string delay = "meas tran dqm trig v(" + pr.trig + ") val=" + vh + " td=" + tobs + " " +
                            (pr.trig_rise ? "rise" : "fall") + "=1 targ v(" + pr.out + ") val=" + vh + " td=" + tobs +
                            " " + (pr.q_rises ? "rise" : "fall") + "=1\n";
  std::ostringstream t;
  t << "set dq = 1\n";
  if (crit == Criterion::GclkWhole) {
    const std::string top = num(vdd - s.level_tol * vdd / 2);
    t << "let qx = vecmax(v(" << pr.out << "))\n"
      << "if qx gt " << top << "\n"
      << "  meas tran tw when v(" << pr.out << ")=" << top << " rise=1\n"
      << "  meas tran qn min v(" << pr.out << ") from=$&tw to=$tss\n"
      << "  if qn ge " << num((1 - s.level_tol) * vdd) << "\n"
      << "    " << delay
      << "    set dq = \"$&dqm\"\n"
      << "  end\n"
      << "end\n";
    return t.str();
  }
  t << "meas tran qx " << (pr.q_rises ? "max" : "min") << " v(" << pr.out << ") from=" << tobs << " to=$tss\n"
    << "if qx " << (pr.q_rises ? "gt " : "lt ") << vh << "\n"
    << "  " << delay
    << "  set dq = \"$&dqm\"\n"
    << "end\n";
  return t.str();
}

}  // namespace

std::string point_control(const ConstraintBench& b, const ConstraintPoint& pt, const TrialProbe& pr,
                          const ConstraintSettings& s) {
  const ConstraintPlan& p = b.plan;
  const SearchSpec& sp = pt.spec;
  const TrialWindow w = trial_window(b, pt);
  const double step = pt.step_s > 0 ? pt.step_s : class_step_bound(p);
  const double tmax = tmax_off_grid(step, {pt.tt_c, pt.tt_r, kFast, kGap});
  const auto alters = spice::bench_alters("xdut", b.devices, b.shift, b.netlist);
  const std::string sim = trial_sim(sp, w, pr, alters, tmax);
  const std::string tol = num(s.level_tol * b.vdd), vdd = num(b.vdd), tobs = num(w.t_obs);
  const std::string new_rail = pr.q_rises ? vdd : "0";
  const Criterion crit = sp.crit;

  // Judgement and measure of one trial, from the figures as printed
  std::ostringstream j;
  std::string held;  // the rail a non-capture criterion holds its figure to
  if (is_capture(crit)) {
    j << trial_delay(crit, w, pr, b.vdd, s)
      << "set mval = \"$dq\"\n"
      << "let p = (abs($eval - " << new_rail << ") le " << tol << ") and ($dq le " << num(s.pushout) << " * $dref)\n"
      << "set yu = 0\n"
      << "set yv = 0\n"
      << "if $dq lt 1\n"
      << "  if $dref lt 1\n"
      << "    if $dref gt 0\n"
      << "      let xy = floor(($dq / $dref - " << num(s.pushout) << ") * " << num(kMeasureUnits) << " + 0.5)\n"
      << "      if abs(xy) lt 900000\n"
      << "        set yv = \"$&xy\"\n"
      << "        set yu = 1\n"
      << "      end\n"
      << "    end\n"
      << "  end\n"
      << "end\n";
  } else {
    if (crit == Criterion::Keep) {
      held = pr.q_rises ? "0" : vdd;
      j << "meas tran qx " << (pr.q_rises ? "max" : "min") << " v(" << pr.out << ") from=" << tobs << " to=$tss\n"
        << "set mval = \"$&qx\"\n";
    } else if (crit == Criterion::GclkLow) {
      held = "0";
      j << "meas tran qx max v(" << pr.out << ") from=" << tobs << " to=$tss\n"
        << "set mval = \"$&qx\"\n";
    } else if (crit == Criterion::GclkPasses) {
      held = vdd;
      j << "let qx = vecmax(v(" << pr.out << "))\n"
        << "set mval = \"$&qx\"\n";
    } else {
      held = new_rail;
      j << "set mval = \"$eval\"\n";
    }
    j << "let p = abs($mval - " << held << ") le " << tol << "\n"
      << "let xy = floor((abs($mval - " << held << ") - " << tol << ") / " << vdd << " * " << num(kMeasureUnits)
      << " + 0.5)\n"
      << "set yv = \"$&xy\"\n"
      << "let xu = abs($mval - " << held << ") lt " << num((1 - s.level_tol) * b.vdd) << "\n"
      << "set yu = \"$&xu\"\n";
  }
  std::ostringstream tr;
  tr << sim << j.str() << "set pass = \"$&p\"\n"
     << "destroy all\n";
  for (const auto& [name, var] : std::vector<std::pair<std::string, std::string>>{
           {"k", "$kk"}, {"p", "$pass"}, {"m", "$mval"}, {"e", "$eval"}, {"y", "$yv"}, {"u", "$yu"}})
    tr << "echo \"@ " << sp.id << " " << name << "_$n " << var << "\"\n";
  tr << "let xnn = $n + 1\n"
     << "set n = \"$&xnn\"\n";

  // The capture's reference, a run of its own at k_ref
  std::string ref;
  if (is_capture(crit)) {
    std::ostringstream r;
    r << fmt::format("* The reference at {:.3f} ps.\n", sp.sep(sp.k_ref) * 1e12) << "set kk = " << sp.k_ref << "\n"
      << sim << trial_delay(crit, w, pr, b.vdd, s)
      << "let okr = (abs($eval - " << new_rail << ") le " << tol << ") and ($dq lt 1)\n"
      << "set rm = \"$dq\"\n"
      << "set re = \"$eval\"\n"
      << "set dref = 0\n"
      << "if okr eq 1\n"
      << "  set dref = \"$dq\"\n"
      << "else\n"
      << "  * A reference that did not capture leaves nothing to compare with: no search.\n"
      << "  set ph = -1\n"
      << "end\n"
      << "destroy all\n";
    ref = r.str();
  }

  std::ostringstream c;
  c << "echo \"@@ point " << sp.id << "\"\n"
    << fmt::format("* {} search of {}{}: separation = k x {:.2f} ps; the rule's bracket k = {} .. {} ({:.3f} to "
                   "{:.3f} ps), unseeded k = {} .. {}; step bound {:.4f} ps\n",
                   criterion_name(crit), p.key.str(), b.history.empty() ? "" : " from history " + b.history,
                   sp.ds * 1e12, sp.k_min, sp.k_max, sp.sep(sp.k_min) * 1e12, sp.sep(sp.k_max) * 1e12, sp.k_lo,
                   sp.k_hi, tmax * 1e12)
    << "alterparam ttc=" << num(pt.tt_c) << "\n"
    << "alterparam ttr=" << num(pt.tt_r > 0 ? pt.tt_r : pt.tt_c) << "\n"
    << "alterparam cl=" << num(pt.load_f) << "\n"
    << "alterparam s0=" << num(sp.s0) << "\n"
    << "alterparam ds=" << num(sp.ds) << "\n"
    << search_control(sp, tr.str(), ref);
  return c.str();
}

spice::Job make_constraint_job(const std::string& job_id, const ConstraintBench& b,
                               std::vector<ConstraintPoint>& points, const ConstraintSettings& s) {
  if (b.plan.ff) return make_ff_constraint_job(job_id, b, points, s);  // a flip-flop
  const ConstraintPlan& p = b.plan;
  if (points.empty()) throw Error("bench " + b.title + ": job " + job_id + " has no point");
  const auto hs = constraint_histories(p);
  if (std::find(hs.begin(), hs.end(), b.history) == hs.end())
    throw Error("bench " + b.title + ": " + p.kind + " has no history '" + b.history + "'");
  const Criterion crit = p.crit(b.edge_rise, b.side);
  const bool setup_like = p.kind == "setup" || p.kind == "recovery";
  const std::string out = lower(p.out_pin);
  // Q's old and new stored values, and the direction Q would move.
  bool q_rises = true;
  std::ostringstream src;
  const std::string tA = num(kT0), tA1 = num(kT0 + kFast);
  const std::string tB = num(kT0 + kFast + kGap), tB1 = num(kT0 + 2 * kFast + kGap);
  LatchInfo li;
  li.enable = (p.enable_high ? "" : "!") + p.enable;
  li.data_in = p.data;
  if (!p.clear.empty()) li.clear = (p.clear_high ? "" : "!") + p.clear;
  std::string x_node;  // the constrained pin (Capture's delay starts at its 50 %)
  bool x_rise = b.edge_rise;
  if (p.icg) {
    // A clock gate. The clock starts at the level at which the statetable makes the
    // enable latch transparent, so the operating point sets the latch from the inputs.
    const IcgInfo& g = p.gate;
    const bool th = g.transparent_high;
    const std::string clk = p.related;
    auto constant = [&](const std::string& in) {
      src << "V" << lower(in) << " " << in << " 0 " << (b.side.at(in) ? "{vdd}" : "0") << "\n";
    };
    if (p.kind != "pulse") {
      // The clock closes the latch at tc; the pin moves at tc -/+ sep; GCLK observed.
      auto v_old = b.side, v_new = b.side;
      v_old[p.pin] = !b.edge_rise;
      v_new[p.pin] = b.edge_rise;
      const bool g_old = g.out_value(!th, g.taken(v_old)), g_new = g.out_value(!th, g.taken(v_new));
      if (g_old == g_new) throw Error("bench " + b.title + ": GCLK does not show " + p.pin + "'s edge in this side state");
      q_rises = g_new || crit == Criterion::GclkWhole;  // a whole pulse: GCLK's rising edge is timed
      const std::string tx = setup_like ? "tc-sep" : "tc+sep";
      for (const auto& in : b.inputs) {
        if (in == clk) {
          src << pwl_source(lower(in), in, "0", th, {{"{tc-ttr/2}", pwl_level(th)}, {"{tc+ttr/2}", pwl_level(!th)}});
        } else if (in == p.pin) {
          src << pwl_source(lower(in), in, "0", !b.edge_rise,
                     {{"{" + tx + "-ttc/2}", pwl_level(!b.edge_rise)}, {"{" + tx + "+ttc/2}", pwl_level(b.edge_rise)}});
        } else {
          constant(in);
        }
      }
      // GclkPulse: CLK->GCLK, from the clock's closing edge.
      x_node = lower(clk);
      x_rise = !th;
    } else if (b.edge_rise == th) {
      // The opening pulse: the latch takes the other value (the first state of the latch inputs
      // whose taken value differs) while the clock is at its transparent level, the clock closes
      // (tA), the inputs move to the side state (tB), then the clock pulses open at tc and closes
      // at tc + sep. GCLK ends the next phase at the rail of the value taken.
      const bool v_new = g.taken(b.side);
      std::map<std::string, bool> w;
      bool found = false;
      for (const auto& a : all_assignments(g.latch_inputs))
        if (g.taken(a) != v_new) {
          w = a;
          found = true;
          break;
        }
      if (!found) throw Error("bench " + b.title + ": no state of the latch inputs makes it take " + (v_new ? "0" : "1"));
      q_rises = g.out_value(!th, v_new);
      if (q_rises == g.out_value(!th, !v_new)) throw Error("bench " + b.title + ": GCLK does not show the value taken");
      const std::string sgn = th ? "{-vdd}" : "{vdd}";  // the trailing edge's step
      for (const auto& in : b.inputs) {
        if (in == clk) {
          src << pwl_source(lower(in) + "a", in + "_a", "0", th,
                     {{tA, pwl_level(th)}, {tA1, pwl_level(!th)}, {"{tc-ttc/2}", pwl_level(!th)}, {"{tc+ttc/2}", pwl_level(th)}});
          src << pwl_source(lower(in) + "b", in, in + "_a", false,
              {{"{tc+sep-ttc/2}", "0"}, {"{tc+sep+ttc/2}", sgn}});
        } else if (w.count(in) && w.at(in) != b.side.at(in)) {
          src << pwl_source(lower(in), in, "0", w.at(in), {{tB, pwl_level(w.at(in))}, {tB1, pwl_level(b.side.at(in))}});
        } else {
          constant(in);
        }
      }
    } else {
      // The passed pulse: the latch holds 1 (the side state's taken value); the clock pulses away
      // from its transparent level at tc and back at tc + sep; GCLK must follow it to the rail.
      if (!g.taken(b.side)) throw Error("bench " + b.title + ": the latch does not hold 1 in this side state");
      q_rises = true;
      const std::string sgn = th ? "{vdd}" : "{-vdd}";
      for (const auto& in : b.inputs) {
        if (in == clk) {
          src << pwl_source(lower(in) + "a", in + "_a", "0", th, {{"{tc-ttc/2}", pwl_level(th)}, {"{tc+ttc/2}", pwl_level(!th)}});
          src << pwl_source(lower(in) + "b", in, in + "_a", false,
              {{"{tc+sep-ttc/2}", "0"}, {"{tc+sep+ttc/2}", sgn}});
        } else {
          constant(in);
        }
      }
    }
  } else if (p.kind != "pulse") {
    // The enable opens at t = 0 and closes at tc; the constrained pin moves at tc -/+ sep.
    auto v_old = b.side, v_new = b.side;
    v_old[p.pin] = !b.edge_rise;
    v_new[p.pin] = b.edge_rise;
    const bool q_old = stored_value(li, v_old) != p.out_inverting;
    const bool q_new = stored_value(li, v_new) != p.out_inverting;
    if (q_old == q_new) throw Error("bench " + b.title + ": the side state does not let " + p.pin + " change Q");
    q_rises = q_new;
    const std::string tx = setup_like ? "tc-sep" : "tc+sep";
    const bool open = p.enable_high;
    std::vector<std::pair<std::string, std::string>> enable;
    if (b.history == "write")  // the write pulse: the enable closes and opens again with the clear asserted
      enable = {{tA, pwl_level(open)}, {tA1, pwl_level(!open)}, {tB, pwl_level(!open)}, {tB1, pwl_level(open)}};
    enable.insert(enable.end(), {{"{tc-ttr/2}", pwl_level(open)}, {"{tc+ttr/2}", pwl_level(!open)}});
    for (const auto& in : b.inputs) {
      if (in == p.related) {
        src << pwl_source(lower(in), in, "0", open, enable);
      } else if (in == p.pin) {
        src << pwl_source(lower(in), in, "0", !b.edge_rise,
                   {{"{" + tx + "-ttc/2}", pwl_level(!b.edge_rise)}, {"{" + tx + "+ttc/2}", pwl_level(b.edge_rise)}});
      } else {
        src << "V" << lower(in) << " " << in << " 0 " << (b.side.at(in) ? "{vdd}" : "0") << "\n";
      }
    }
    x_node = lower(p.pin);
  } else {
    const bool high_pulse = b.edge_rise;
    const std::string sgn = high_pulse ? "{-vdd}" : "{vdd}";  // the trailing edge's step
    if (p.pin == p.enable) {
      // Write !D through the open latch, close it (tA), set D (tB), then pulse the enable open.
      if (high_pulse != p.enable_high) throw Error("bench " + b.title + ": pulse polarity does not open the latch");
      const bool d_new = b.side.at(p.data);
      auto v_new = b.side;
      v_new[p.pin] = p.enable_high;
      q_rises = stored_value(li, v_new) != p.out_inverting;
      for (const auto& in : b.inputs) {
        if (in == p.pin) {
          src << pwl_source(lower(in) + "a", in + "_a", "0", p.enable_high,
                     {{tA, pwl_level(p.enable_high)}, {tA1, pwl_level(!p.enable_high)},
                      {"{tc-ttc/2}", pwl_level(!p.enable_high)}, {"{tc+ttc/2}", pwl_level(p.enable_high)}});
          src << pwl_source(lower(in) + "b", in, in + "_a", false,
              {{"{tc+sep-ttc/2}", "0"}, {"{tc+sep+ttc/2}", sgn}});
        } else if (in == p.data) {
          src << pwl_source(lower(in), in, "0", !d_new, {{tB, pwl_level(!d_new)}, {tB1, pwl_level(d_new)}});
        } else {
          src << "V" << lower(in) << " " << in << " 0 " << (b.side.at(in) ? "{vdd}" : "0") << "\n";
        }
      }
    } else {
      // Write 1 through the open latch with D = 1, close it (tA), set D (tB), pulse the clear.
      if (high_pulse != p.clear_high) throw Error("bench " + b.title + ": pulse polarity does not clear");
      q_rises = p.out_inverting;  // a clear drives IQ to 0
      for (const auto& in : b.inputs) {
        if (in == p.pin) {
          src << pwl_source(lower(in) + "a", in + "_a", "0", !p.clear_high,
                     {{"{tc-ttc/2}", pwl_level(!p.clear_high)}, {"{tc+ttc/2}", pwl_level(p.clear_high)}});
          src << pwl_source(lower(in) + "b", in, in + "_a", false,
              {{"{tc+sep-ttc/2}", "0"}, {"{tc+sep+ttc/2}", sgn}});
        } else if (in == p.enable) {
          const bool e = b.side.at(in);
          if (e == p.enable_high) throw Error("bench " + b.title + ": the clear pulse needs the latch closed");
          src << pwl_source(lower(in), in, "0", p.enable_high, {{tA, pwl_level(p.enable_high)}, {tA1, pwl_level(e)}});
        } else if (in == p.data) {
          const bool d = b.side.at(in);
          if (d) src << "V" << lower(in) << " " << in << " 0 {vdd}\n";
          else src << pwl_source(lower(in), in, "0", true, {{tB, "{vdd}"}, {tB1, "0"}});
        } else {
          src << "V" << lower(in) << " " << in << " 0 " << (b.side.at(in) ? "{vdd}" : "0") << "\n";
        }
      }
    }
  }

  std::ostringstream loads;
  for (const auto& o : b.outputs) loads << "C" << lower(o) << " " << o << " 0 {cl}\n";
  std::string pins;
  for (const auto& port : b.ports) pins += (pins.empty() ? "" : " ") + port;
  const TrialProbe probe{out, x_node, x_rise, q_rises};

  std::ostringstream ctl;
  ctl << "set vfound = 0\n";
  std::vector<spice::PointSpec> specs;
  for (auto& pt : points) {
    SearchSpec& sp = pt.spec;
    sp.crit = crit;
    sp.q_rises = q_rises;
    check_point(b, pt, s);
    ctl << point_control(b, pt, probe, s);
    specs.push_back({sp.id, constraint_names(sp.budget, is_capture(crit))});
  }
  const auto& p0 = points.front();
  const std::string params =
      fmt::format(".param ttc={} ttr={} tc=1n s0=0 ds=1p k=0 cl={}\n.param sep={{s0+k*ds}}\n",
                  num(p0.tt_c), num(p0.tt_r > 0 ? p0.tt_r : p0.tt_c), num(p0.load_f));
  const std::string deck = spice::render(spice::read_deck_template("cell_constraint.sp"),
                                         {{"title", b.title + " (job " + job_id + ")"},
                                          {"vdd", num(b.vdd)},
                                          {"params", params},
                                          {"sources", src.str()},
                                          {"pins", pins},
                                          {"cell", b.cell},
                                          {"netlist", spice::cell_netlist(b.netlist)},
                                          {"loads", loads.str()},
                                          {"points", ctl.str()}},
                                         "decks/cell_constraint.sp");
  return spice::Job{job_id, deck, specs};
}

}  // namespace arcdelay::chr
