#include "char/flipflop.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "char/latch.h"
#include "char/logic.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/parser.h"
#include "liberty/skeleton.h"

namespace arcdelay::chr {

using spice::num;

namespace {

std::vector<std::string> input_pins(const liberty::Skeleton& sk) {
  std::vector<std::string> v;
  for (const auto& p : sk.pins)
    if (p.direction == "input") v.push_back(p.name);
  return v;
}

std::vector<std::string> without(const std::vector<std::string>& v, const std::set<std::string>& drop) {
  std::vector<std::string> out;
  for (const auto& x : v)
    if (!drop.count(x)) out.push_back(x);
  return out;
}

// The inputs of next_state in the skeleton's pin order.
std::vector<std::string> next_inputs(const FlipFlopInfo& ff, const std::vector<std::string>& inputs) {
  const auto names = Expr::parse(ff.next_state, ff.source + ": ff next_state").names();
  std::vector<std::string> v;
  for (const auto& i : inputs)
    if (names.count(i)) v.push_back(i);
  return v;
}

bool is_var(char c) { return c == 'L' || c == 'H' || c == 'N' || c == 'T' || c == 'X'; }

// The output pin observed by a constraint bench: the first output of IQ, else of IQN.
void state_output(const liberty::Skeleton& sk, const FlipFlopInfo& ff, const std::string& where,
                  std::string* pin, bool* inverting) {
  for (bool inv : {false, true})
    for (const auto& o : sk.pins) {
      if (o.direction != "output") continue;
      const bool is_iq = o.function == ff.iq;
      const bool is_iqn = o.function == ff.iqn || o.function == "!" + ff.iq;
      if ((!inv && is_iq) || (inv && is_iqn)) {
        *pin = o.name;
        *inverting = inv;
        return;
      }
    }
  throw Error(where + ": no output pin carries the flip-flop state " + ff.iq + " or " + ff.iqn);
}

std::unique_ptr<Expr> when_of(const liberty::ArcKey& key, const std::string& where,
                              const std::vector<std::string>& side) {
  if (key.when.empty()) return nullptr;
  auto w = std::make_unique<Expr>(Expr::parse(key.when, where));
  for (const auto& n : w->names())
    if (std::find(side.begin(), side.end(), n) == side.end())
      throw Error(where + ": when '" + key.when + "' names " + n + ", not a side input");
  return w;
}

}  // namespace

FlipFlopInfo ff_of(const liberty::Skeleton& sk) {
  FlipFlopInfo ff;
  ff.source = sk.source;
  const auto inputs = input_pins(sk);
  for (const auto& text : sk.state_groups) {
    const liberty::Group g = liberty::parse_string(text, sk.source);
    if (g.type != "ff") continue;
    const std::string where = sk.source + ": ff group";
    if (ff.present) throw Error(where + ": a second ff group; one flip-flop a skeleton");
    ff.present = true;
    if (g.args.size() != 2) throw Error(where + ": needs two state names, ff (IQ, IQN)");
    ff.iq = g.args[0];
    ff.iqn = g.args[1];
    std::string v1, v2;
    for (const auto& a : g.attrs) {
      if (a.complex || a.values.size() != 1)
        throw Error(where + ": " + a.name + " must be a simple attribute");
      const std::string& v = a.values[0];
      if (a.name == "clocked_on") ff.clocked_on = v;
      else if (a.name == "next_state") ff.next_state = v;
      else if (a.name == "clear") ff.clear = v;
      else if (a.name == "preset") ff.preset = v;
      else if (a.name == "clear_preset_var1") v1 = v;
      else if (a.name == "clear_preset_var2") v2 = v;
      else throw Error(where + ": attribute " + a.name + " is not characterised");
    }
    if (ff.clocked_on.empty()) throw Error(where + ": no clocked_on");
    if (ff.next_state.empty()) throw Error(where + ": no next_state");
    bool high = true;
    if (!single_pin(ff.clocked_on, &ff.clock, &high))
      throw Error(where + ": clocked_on '" + ff.clocked_on + "' is not one pin");
    ff.clock_rising = high;
    if (!ff.clear.empty() && !single_pin(ff.clear, &ff.clear_pin, &ff.clear_high))
      throw Error(where + ": clear '" + ff.clear + "' is not one pin");
    if (!ff.preset.empty() && !single_pin(ff.preset, &ff.preset_pin, &ff.preset_high))
      throw Error(where + ": preset '" + ff.preset + "' is not one pin");
    const Expr next = Expr::parse(ff.next_state, where + ": next_state");
    for (const auto& n : next.names())
      if (std::find(inputs.begin(), inputs.end(), n) == inputs.end() || n == ff.clock)
        throw Error(where + ": next_state '" + ff.next_state + "' names " + n + ", not a data input");
    for (const auto* p : {&ff.clock, &ff.clear_pin, &ff.preset_pin})
      if (!p->empty() && std::find(inputs.begin(), inputs.end(), *p) == inputs.end())
        throw Error(where + ": " + *p + " is not an input pin");
    for (auto [name, text, out] : {std::make_tuple("clear_preset_var1", &v1, &ff.var1),
                                   std::make_tuple("clear_preset_var2", &v2, &ff.var2)}) {
      if (text->empty()) continue;
      if (text->size() != 1 || !is_var((*text)[0]))
        throw Error(where + ": " + name + " is '" + *text + "', not one of L H N T X");
      *out = (*text)[0];
    }
    const bool both = !ff.clear.empty() && !ff.preset.empty();
    if (both && (!ff.var1 || !ff.var2))
      throw Error(where + ": clear and preset without clear_preset_var1 and clear_preset_var2: "
                          "what IQ and IQN do with both asserted is not said");
    if (!both && (ff.var1 || ff.var2))
      throw Error(where + ": clear_preset_var without both clear and preset");
  }
  return ff;
}

bool ff_clear_on(const FlipFlopInfo& ff, const std::map<std::string, bool>& v) {
  if (ff.clear_pin.empty()) return false;
  auto it = v.find(ff.clear_pin);
  if (it == v.end()) throw Error(ff.source + ": no value for the clear " + ff.clear_pin);
  return it->second == ff.clear_high;
}

bool ff_preset_on(const FlipFlopInfo& ff, const std::map<std::string, bool>& v) {
  if (ff.preset_pin.empty()) return false;
  auto it = v.find(ff.preset_pin);
  if (it == v.end()) throw Error(ff.source + ": no value for the preset " + ff.preset_pin);
  return it->second == ff.preset_high;
}

bool ff_stored_value(const FlipFlopInfo& ff, const std::map<std::string, bool>& v) {
  const bool c = ff_clear_on(ff, v), p = ff_preset_on(ff, v);
  if (c && p) {
    if (ff.var1 == 'L') return false;
    if (ff.var1 == 'H') return true;
    throw Error(ff.source + ": clear and preset both asserted: clear_preset_var1 " +
                std::string(1, ff.var1 ? ff.var1 : '?') + " gives IQ no one value");
  }
  if (c) return false;
  if (p) return true;
  return Expr::parse(ff.next_state, ff.source + ": next_state").eval(v);
}

std::string ff_toggle_pin(const FlipFlopInfo& ff, const std::vector<std::string>& inputs,
                          const std::map<std::string, bool>& side) {
  const auto cand = next_inputs(ff, inputs);
  std::vector<std::string> missing;
  for (const auto& c : cand)
    if (!side.count(c)) missing.push_back(c);
  if (missing.size() == 1) return missing[0];
  if (missing.size() > 1)
    throw Error(ff.source + ": side state leaves out " + std::to_string(missing.size()) +
                " inputs of next_state");
  const Expr next = Expr::parse(ff.next_state, ff.source + ": next_state");
  for (const auto& c : cand)
    if (sensitive(next, c, side)) return c;
  std::string s;
  for (const auto& [k, x] : side) s += (s.empty() ? "" : ",") + k + "=" + (x ? "1" : "0");
  throw Error(ff.source + ": next_state '" + ff.next_state + "' is sensitive to no input at " + s);
}

std::string ff_idle_pin(const FlipFlopInfo& ff, const std::vector<std::string>& inputs,
                        const std::map<std::string, bool>& written, const std::string& constrained) {
  const Expr next = Expr::parse(ff.next_state, ff.source + ": next_state");
  for (const auto& c : next_inputs(ff, inputs))
    if (c != constrained && !sensitive(next, c, written)) return c;
  std::string s;
  for (const auto& [k, x] : written) s += (s.empty() ? "" : ",") + k + "=" + (x ? "1" : "0");
  throw Error(ff.source + ": no input of next_state '" + ff.next_state + "' but " + constrained +
              " can move without changing the value written at " + s);
}

std::vector<ArcPlan> plan_ff_arcs(const liberty::Skeleton& sk) {
  const auto ffp = std::make_shared<const FlipFlopInfo>(ff_of(sk));
  const FlipFlopInfo& ff = *ffp;
  if (!ff.present) throw Error(sk.source + ": plan_ff_arcs on a skeleton without an ff group");
  const auto inputs = input_pins(sk);
  const Expr next = Expr::parse(ff.next_state, sk.source + ": next_state");
  std::vector<ArcPlan> plans;
  for (const auto& pin : sk.pins) {
    if (pin.direction != "output") continue;
    for (const auto& t : pin.timings) {
      const std::string& tt = t.key.timing_type;
      if (!liberty::is_delay_type(tt)) continue;
      const std::string where = sk.source + ":" + std::to_string(t.line);
      ArcPlan p;
      p.key = t.key;
      p.in_pin = t.key.related_pin;
      p.out_pin = pin.name;
      p.ff = ffp;
      bool inverting = false;
      if (pin.function == ff.iq) inverting = false;
      else if (pin.function == ff.iqn || pin.function == "!" + ff.iq) inverting = true;
      else throw Error(where + ": " + tt + " arc on output " + pin.name + ", whose function '" + pin.function +
                       "' is not the flip-flop state " + ff.iq + " or " + ff.iqn);
      if (tt == "rising_edge" || tt == "falling_edge") {
        if (p.in_pin != ff.clock)
          throw Error(where + ": " + tt + " arc from " + p.in_pin + ", which is not the clock " + ff.clock);
        if ((tt == "rising_edge") != ff.clock_rising)
          throw Error(where + ": " + tt + " is not the active edge of clocked_on '" + ff.clocked_on + "'");
        if (t.timing_sense != "non_unate")
          throw Error(where + ": a clock arc carries non_unate, not " + t.timing_sense);
        p.kind = "ff_edge";
        p.inverting = inverting;
        p.enable_pin = ff.clock;
        p.enable_active_high = ff.clock_rising;
        std::unique_ptr<Expr> when;
        if (!t.key.when.empty()) {
          when = std::make_unique<Expr>(Expr::parse(t.key.when, where));
          if (when->names().count(ff.clock))
            throw Error(where + ": when '" + t.key.when + "' names the clock " + ff.clock);
          for (const auto& n : when->names())
            if (std::find(inputs.begin(), inputs.end(), n) == inputs.end())
              throw Error(where + ": when '" + t.key.when + "' names " + n + ", not an input");
        }
        // §6.3: every legal side state. The bench moves one input of next_state (the one the
        // side state leaves out) where next_state is sensitive to it; clear and preset are off.
        for (const auto& mover : next_inputs(ff, inputs)) {
          if (when && when->names().count(mover)) continue;  // a moving pin holds no when
          for (const auto& a : all_assignments(without(inputs, {ff.clock, mover}))) {
            if (ff_clear_on(ff, a) || ff_preset_on(ff, a)) continue;
            if (!sensitive(next, mover, a)) continue;
            if (when && !when->eval(a)) continue;
            p.side_states.push_back(a);
          }
        }
        if (p.side_states.empty())
          throw Error(where + ": no legal side state for " + tt + " from " + p.in_pin);
      } else if (tt == "clear" || tt == "preset") {
        const bool is_clear = !ff.clear_pin.empty() && p.in_pin == ff.clear_pin;
        const bool is_preset = !ff.preset_pin.empty() && p.in_pin == ff.preset_pin;
        if (!is_clear && !is_preset)
          throw Error(where + ": " + tt + " arc from " + p.in_pin + ", which is neither the clear '" + ff.clear +
                      "' nor the preset '" + ff.preset + "'");
        const bool active_high = is_clear ? ff.clear_high : ff.preset_high;
        const bool out_rises = (is_preset) != inverting;  // IQ goes to 1 under a preset
        const std::string want_tt = out_rises ? "preset" : "clear";
        if (tt != want_tt)
          throw Error(where + ": " + p.in_pin + " drives " + pin.name + (out_rises ? " up" : " down") +
                      ": timing_type " + want_tt + ", not " + tt);
        // The pin's asserting edge moves the output one way: with it (positive) or against it.
        const std::string want_sense = (active_high == out_rises) ? "positive_unate" : "negative_unate";
        if (t.timing_sense != want_sense)
          throw Error(where + ": " + p.in_pin + (active_high ? " rising" : " falling") + " drives " + pin.name +
                      (out_rises ? " up" : " down") + ": timing_sense " + want_sense + ", not " + t.timing_sense);
        if (ff.clear_pin.empty() || ff.preset_pin.empty())
          throw Error(where + ": a flip-flop " + tt + " arc needs both clear and preset (the other writes "
                      "the old value): not characterised yet");
        p.kind = "ff_async";
        p.inverting = out_rises;  // the store's one-edge table: cell_rise when the output rises
        p.clear_active_high = active_high;
        const auto side = without(inputs, {p.in_pin});
        auto when = when_of(t.key, where, side);
        for (const auto& a : all_assignments(side)) {
          // The other asynchronous pin off: this one alone moves the output (§6.3).
          if (is_clear ? ff_preset_on(ff, a) : ff_clear_on(ff, a)) continue;
          if (when && !when->eval(a)) continue;
          p.side_states.push_back(a);
        }
        if (p.side_states.empty()) throw Error(where + ": no legal side state for " + tt + " from " + p.in_pin);
      } else {
        throw Error(where + ": " + tt + " arc of a flip-flop output is not characterised");
      }
      plans.push_back(p);
    }
  }
  return plans;
}

std::vector<ConstraintPlan> plan_ff_constraints(const liberty::Skeleton& sk) {
  const auto ffp = std::make_shared<const FlipFlopInfo>(ff_of(sk));
  const FlipFlopInfo& ff = *ffp;
  if (!ff.present) throw Error(sk.source + ": plan_ff_constraints on a skeleton without an ff group");
  const auto inputs = input_pins(sk);
  const Expr next = Expr::parse(ff.next_state, sk.source + ": next_state");
  const auto data = next_inputs(ff, inputs);
  const std::string active_edge = ff.clock_rising ? "rising" : "falling";
  std::vector<ConstraintPlan> plans;
  for (const auto& pin : sk.pins) {
    for (const auto& t : pin.timings) {
      const std::string& tt = t.key.timing_type;
      if (!liberty::is_constraint_type(tt)) continue;
      const std::string where = sk.source + ":" + std::to_string(t.line);
      ConstraintPlan p;
      p.key = t.key;
      p.pin = pin.name;
      p.related = t.key.related_pin;
      p.ff = ffp;
      p.enable = ff.clock;
      p.enable_high = ff.clock_rising;
      state_output(sk, ff, where, &p.out_pin, &p.out_inverting);
      const bool is_clear = !ff.clear_pin.empty() && p.pin == ff.clear_pin;
      const bool is_preset = !ff.preset_pin.empty() && p.pin == ff.preset_pin;
      const bool is_async = is_clear || is_preset;
      const bool active_high = is_clear ? ff.clear_high : ff.preset_high;
      auto other_on = [&](const std::map<std::string, bool>& a) {
        return is_clear ? ff_preset_on(ff, a) : ff_clear_on(ff, a);
      };
      std::vector<std::string> side;
      if (tt == "min_pulse_width") {
        p.kind = "pulse";
        if (p.related != p.pin)
          throw Error(where + ": min_pulse_width with related_pin " + p.related + " on pin " + p.pin);
        side = without(inputs, {p.pin});
        auto when = when_of(t.key, where, side);
        if (p.pin == ff.clock) {
          // Both levels: a high pulse (rise_constraint) and a low pulse (fall_constraint).
          p.edges = {true, false};
          for (const auto& a : all_assignments(side)) {
            if (ff_clear_on(ff, a) || ff_preset_on(ff, a)) continue;
            if (when && !when->eval(a)) continue;
            bool moves = false;
            for (const auto& d : data) moves = moves || sensitive(next, d, a);
            if (moves) p.side_states.push_back(a);  // IQ written to !next_state first
          }
        } else if (is_async) {
          if (ff.clear_pin.empty() || ff.preset_pin.empty())
            throw Error(where + ": min_pulse_width of " + p.pin + " needs both clear and preset (the other "
                        "writes the old value): not characterised yet");
          p.edges = {active_high};  // the asserting pulse
          for (const auto& a : all_assignments(side)) {
            if (other_on(a)) continue;
            if (when && !when->eval(a)) continue;
            p.side_states.push_back(a);
          }
        } else {
          throw Error(where + ": min_pulse_width on " + p.pin + ", which is neither clock, clear nor preset");
        }
      } else {
        const auto us = tt.find('_');
        p.kind = tt.substr(0, us);
        const std::string edge = tt.substr(us + 1);
        if (p.related != ff.clock)
          throw Error(where + ": " + tt + " to " + p.related + ", which is not the clock " + ff.clock);
        if (edge != active_edge)
          throw Error(where + ": " + tt + " is not on the active edge of clocked_on '" + ff.clocked_on + "' (" +
                      active_edge + ")");
        side = without(inputs, {p.pin, ff.clock});
        auto when = when_of(t.key, where, side);
        if (p.kind == "setup" || p.kind == "hold") {
          if (std::find(data.begin(), data.end(), p.pin) == data.end())
            throw Error(where + ": " + tt + " on " + p.pin + ", which next_state '" + ff.next_state +
                        "' does not name");
          p.edges = {true, false};
          for (const auto& a : all_assignments(side)) {
            if (ff_clear_on(ff, a) || ff_preset_on(ff, a)) continue;
            if (when && !when->eval(a)) continue;
            // §6.3: the pin changes the stored value (Boolean difference of next_state).
            if (sensitive(next, p.pin, a)) p.side_states.push_back(a);
          }
        } else {
          if (!is_async) throw Error(where + ": " + tt + " on " + p.pin + ", which is neither clear nor preset");
          if (ff.clear_pin.empty() || ff.preset_pin.empty())
            throw Error(where + ": " + tt + " of a flip-flop with only a " + (is_clear ? "clear" : "preset") +
                        ": not characterised yet");
          p.edges = {!active_high};  // the release edge
          for (const auto& a : all_assignments(side)) {
            if (other_on(a)) continue;
            if (when && !when->eval(a)) continue;
            auto on = a, off = a;
            on[p.pin] = active_high;
            off[p.pin] = !active_high;
            // The release changes the stored value: the clock edge stores next_state, not the
            // value the pin forced.
            if (ff_stored_value(ff, on) != ff_stored_value(ff, off)) p.side_states.push_back(a);
          }
        }
      }
      if (p.side_states.empty())
        throw Error(where + ": no side state lets " + p.pin + " change the stored value");
      plans.push_back(p);
    }
  }
  return plans;
}

Bracket ff_constraint_bracket(const std::string& kind, double slew_c, double slew_r,
                              const ConstraintSettings& s) {
  if (kind == "pulse") return constraint_bracket(kind, slew_c, slew_r, s);
  double sign = 0;
  if (kind == "setup" || kind == "recovery") sign = 1;
  else if (kind == "hold" || kind == "removal") sign = -1;
  else throw Error("ff_constraint_bracket: unknown kind " + kind);
  // The probe found setup above +512 ps at a slow constrained ramp and a fast clock, and hold
  // below -512 ps there; a slow clock moves both the other way, by about half as much.
  const double tt_c = slew_c / 0.6, tt_r = slew_r / 0.6;  // 20-80 % to 0-100 % (read_header holds 20 / 80)
  const double c = std::round(sign * (0.10 * tt_c - 0.05 * tt_r) / 1e-12) * 1e-12;
  const double w = s.resolution_s * static_cast<double>(1L << s.max_steps);
  Bracket b;
  b.steps = s.max_steps;
  b.lo_s = c - w / 2;
  b.hi_s = c + w / 2;
  return b;
}

namespace {

constexpr double kT0 = 0.2e-9;     // quiet start before the first edge, s
constexpr double kFast = 0.05e-9;  // 0-100 % time of the write phase's edges, s
constexpr double kGap = 0.4e-9;    // between write-phase edges, s


}  // namespace

void ff_delay_point(const ArcPlan& plan, size_t side_index, const std::vector<std::string>& inputs,
                    double tt, double w, double vdd, double lo_pct, double hi_pct,
                    std::vector<DriveShape>* drives, BenchPoint* pt, FfLevels* lv_out) {
  if (!plan.ff) throw Error("ff_delay_point: arc " + plan.key.str() + " has no ff group");
  const FlipFlopInfo& ff = *plan.ff;
  const auto& side = plan.side_states.at(side_index);
  const std::string& out = plan.out_pin;
  drives->clear();
  *lv_out = {};
  if (plan.kind == "ff_edge") {
    // Write 0 into IQ (a fast clock edge with next_state 0), move the data pin so that
    // next_state is 1, the active edge at the index slew (measured: IQ rises); inactive edge,
    // data back, active edge at the index slew (measured: IQ falls).
    const std::string mover = ff_toggle_pin(ff, inputs, side);
    auto v1 = side;
    v1[mover] = true;
    const Expr next = Expr::parse(ff.next_state, ff.source + ": next_state");
    const bool m_for_1 = next.eval(v1);  // level of the mover that makes next_state 1
    const double tA = kT0, tA1 = tA + kFast + kGap, tB = tA1 + kFast + kGap;
    // The operating point may hold IQ at 1; then the write edge at tA moves the output, and it
    // must settle before the first measured edge: the window w less the index ramp (0.3 ns and
    // 15 kOhm times the load) after the write edge ends. Below 66.7 fF the write-phase gaps
    // are the longer.
    const double t1 = std::max(tB + kFast + kGap, tA + kFast + (w - tt));
    const double tC = t1 + tt + w, tD = tC + kFast + kGap, t2 = tD + kFast + kGap;
    pt->tstop = t2 + tt + w;
    const bool act = ff.clock_rising;
    for (const auto& in : inputs) {
      if (in == ff.clock) drives->push_back({in, !act, 5});
      else if (in == mover) drives->push_back({in, !m_for_1, 2});
      else drives->push_back({in, side.at(in), 0});
    }
    pt->edges[ff.clock] = {{tA, kFast}, {tA1, kFast}, {t1, tt}, {tC, kFast}, {t2, tt}};
    pt->edges[mover] = {{tB, kFast}, {tD, kFast}};
    const bool out_rise_a = !plan.inverting;
    pt->meas = {meas_delay("da", ff.clock, act, out, out_rise_a, t1, vdd),
                meas_slew("sa", out, out_rise_a, t1, vdd, lo_pct, hi_pct),
                meas_delay("db", ff.clock, act, out, !out_rise_a, t2, vdd),
                meas_slew("sb", out, !out_rise_a, t2, vdd, lo_pct, hi_pct),
                meas_at("va0", out, t1), meas_at("va1", out, tC),
                meas_at("vb0", out, t2), meas_at("vb1", out, pt->tstop - 1e-12)};
    pt->names = {"da", "sa", "db", "sb", "va0", "va1", "vb0", "vb1"};
    const double r0 = out_rise_a ? 0 : vdd, r1 = out_rise_a ? vdd : 0;
    lv_out->levels = {{"va0", r0}, {"va1", r1}, {"vb0", r1}, {"vb1", r0}};
    lv_out->tol = {"start", "settle", "start", "settle"};
  } else if (plan.kind == "ff_async") {
    // The other asynchronous pin writes the opposite value (asserted from t = 0, released at
    // tA), then this pin's asserting edge at the index slew (measured).
    const bool is_clear = plan.in_pin == ff.clear_pin;
    const std::string other = is_clear ? ff.preset_pin : ff.clear_pin;
    const bool other_high = is_clear ? ff.preset_high : ff.clear_high;
    const bool act = plan.clear_active_high;
    const double tA = kT0, t1 = tA + kFast + kGap;
    pt->tstop = t1 + tt + w;
    for (const auto& in : inputs) {
      if (in == plan.in_pin) {
        drives->push_back({in, !act, 1});
        pt->edges[in] = {{t1, tt}};
      } else if (in == other) {
        if (side.at(in) == other_high) throw Error("ff_delay_point: " + plan.key.str() + ": side state asserts " + other);
        drives->push_back({in, other_high, 1});
        pt->edges[in] = {{tA, kFast}};
      } else {
        drives->push_back({in, side.at(in), 0});
      }
    }
    const bool out_rise = plan.inverting;
    pt->meas = {meas_delay("da", plan.in_pin, act, out, out_rise, t1, vdd),
                meas_slew("sa", out, out_rise, t1, vdd, lo_pct, hi_pct), meas_at("va0", out, t1),
                meas_at("vb1", out, pt->tstop - 1e-12)};
    pt->names = {"da", "sa", "va0", "vb1"};
    lv_out->levels = {{"va0", out_rise ? 0 : vdd}, {"vb1", out_rise ? vdd : 0}};
    lv_out->tol = {"start", "settle"};
  } else {
    throw Error("ff_delay_point: arc kind " + plan.kind + " is not a flip-flop arc");
  }
}

spice::Job make_ff_constraint_job(const std::string& job_id, const ConstraintBench& b,
                                  std::vector<ConstraintPoint>& points, const ConstraintSettings& s) {
  const ConstraintPlan& p = b.plan;
  if (!p.ff) throw Error("bench " + b.title + ": not a flip-flop constraint");
  const FlipFlopInfo& ff = *p.ff;
  if (points.empty()) throw Error("bench " + b.title + ": job " + job_id + " has no point");
  const auto hs = constraint_histories(p);
  if (std::find(hs.begin(), hs.end(), b.history) == hs.end())
    throw Error("bench " + b.title + ": " + p.kind + " has no history '" + b.history + "'");
  const Criterion crit = history_criterion(p, b.history);
  const bool setup_like = p.kind == "setup" || p.kind == "recovery";
  const std::string out = lower(p.out_pin);
  const bool act = ff.clock_rising;  // the clock level after its active edge
  const std::string tA = num(kT0), tA0 = num(kT0 + kFast);
  const std::string tA1 = num(kT0 + kFast + kGap), tA11 = num(kT0 + 2 * kFast + kGap);
  const std::string tB = num(kT0 + 2 * kFast + 2 * kGap), tB1 = num(kT0 + 3 * kFast + 2 * kGap);
  auto q_of = [&](const std::map<std::string, bool>& v) { return ff_stored_value(ff, v) != p.out_inverting; };
  bool q_old = false, q_new = false;
  std::ostringstream src;
  auto static_src = [&](const std::string& in) {
    src << "V" << lower(in) << " " << in << " 0 " << (b.side.at(in) ? "{vdd}" : "0") << "\n";
  };
  if (p.kind != "pulse") {
    // The clock: an edge pair (tA, tA1) writes the old value, then the related edge at tc.
    const bool async = p.pin == ff.clear_pin || p.pin == ff.preset_pin;
    auto v_old = b.side, v_new = b.side;
    if (async) {
      const bool active_high = p.pin == ff.clear_pin ? ff.clear_high : ff.preset_high;
      if (b.edge_rise == active_high) throw Error("bench " + b.title + ": " + p.kind + " is on the release edge");
      v_old[p.pin] = active_high;
      v_new[p.pin] = !active_high;
    } else {
      v_old[p.pin] = !b.edge_rise;
      v_new[p.pin] = b.edge_rise;
    }
    q_old = q_of(v_old);
    q_new = q_of(v_new);
    const std::string tx = setup_like ? "tc-sep" : "tc+sep";
    std::vector<std::pair<std::string, std::string>> clock;
    if (b.history != "op")
      clock = {{tA, pwl_level(!act)}, {tA0, pwl_level(act)}, {tA1, pwl_level(act)}, {tA11, pwl_level(!act)}};
    clock.insert(clock.end(), {{"{tc-ttr/2}", pwl_level(!act)}, {"{tc+ttr/2}", pwl_level(act)}});
    // Push: the write phase stores the new level's value, the pin goes back to its old level, and
    // the edge under test moves Q to the old value, so that its CLK->Q can be pushed out.
    const bool push = history_pushes(b.history);
    std::vector<std::pair<std::string, std::string>> moves;
    if (push) moves = {{tB, pwl_level(b.edge_rise)}, {tB1, pwl_level(!b.edge_rise)}};
    moves.insert(moves.end(), {{"{" + tx + "-ttc/2}", pwl_level(!b.edge_rise)}, {"{" + tx + "+ttc/2}", pwl_level(b.edge_rise)}});
    // Moved: a side pin that the written value does not depend on stands at its other level
    // through the write phase and moves to the side state with the pin's return. It leaves the
    // nodes between series transistors at a rail, where the operating point leaves them at their
    // leakage levels.
    std::string idle;
    if (history_moves(b.history)) {
      auto written = b.side;
      written[p.pin] = push ? b.edge_rise : !b.edge_rise;
      idle = ff_idle_pin(ff, b.inputs, written, p.pin);
    }
    for (const auto& in : b.inputs) {
      if (in == ff.clock) {
        src << pwl_source(lower(in), in, "0", !act, clock);
      } else if (in == p.pin) {
        src << pwl_source(lower(in), in, "0", push ? b.edge_rise : !b.edge_rise, moves);
      } else if (in == idle) {
        const bool level = b.side.at(in);
        src << pwl_source(lower(in), in, "0", !level, {{tB, pwl_level(!level)}, {tB1, pwl_level(level)}});
      } else {
        static_src(in);
      }
    }
  } else if (p.pin == ff.clock) {
    // A pulse of level L (b.edge_rise): write !next_state through a clock edge pair (L at the
    // active level) or one active edge (L at the inactive level), move the data pin to the side
    // state, then the pulse, whose trailing ramp is a second source in series.
    const bool L = b.edge_rise;
    const std::string mover = ff_toggle_pin(ff, b.inputs, b.side);
    auto v_old = b.side;
    v_old[mover] = !b.side.at(mover);
    q_old = q_of(v_old);
    q_new = q_of(b.side);
    std::vector<std::pair<std::string, std::string>> pts = {{tA, pwl_level(!act)}, {tA0, pwl_level(act)}};
    if (L == act) pts.insert(pts.end(), {{tA1, pwl_level(act)}, {tA11, pwl_level(!act)}});
    pts.insert(pts.end(), {{"{tc-ttc/2}", pwl_level(!L)}, {"{tc+ttc/2}", pwl_level(L)}});
    for (const auto& in : b.inputs) {
      if (in == ff.clock) {
        src << pwl_source(lower(in) + "a", in + "_a", "0", !act, pts);
        src << pwl_source(lower(in) + "b", in, in + "_a", false,
            {{"{tc+sep-ttc/2}", "0"}, {"{tc+sep+ttc/2}", (L ? "{-vdd}" : "{vdd}")}});
      } else if (in == mover) {
        const bool m = b.side.at(in);
        src << pwl_source(lower(in), in, "0", !m, {{tB, pwl_level(!m)}, {tB1, pwl_level(m)}});
      } else {
        static_src(in);
      }
    }
  } else {
    // A clear or preset pulse: the other pin writes the opposite value (asserted from t = 0,
    // released at tA), then the asserting pulse.
    const bool is_clear = p.pin == ff.clear_pin;
    if (!is_clear && p.pin != ff.preset_pin)
      throw Error("bench " + b.title + ": pulse on " + p.pin + ", neither clock, clear nor preset");
    const bool L = b.edge_rise;
    const bool active_high = is_clear ? ff.clear_high : ff.preset_high;
    if (L != active_high) throw Error("bench " + b.title + ": the pulse does not assert " + p.pin);
    const std::string other = is_clear ? ff.preset_pin : ff.clear_pin;
    const bool other_high = is_clear ? ff.preset_high : ff.clear_high;
    if (b.side.at(other) == other_high) throw Error("bench " + b.title + ": side state asserts " + other);
    q_new = (!is_clear) != p.out_inverting;  // a clear stores 0 (IQ low), a preset 1
    q_old = !q_new;                          // written by the other pin
    for (const auto& in : b.inputs) {
      if (in == p.pin) {
        src << pwl_source(lower(in) + "a", in + "_a", "0", !L, {{"{tc-ttc/2}", pwl_level(!L)}, {"{tc+ttc/2}", pwl_level(L)}});
        src << pwl_source(lower(in) + "b", in, in + "_a", false,
            {{"{tc+sep-ttc/2}", "0"}, {"{tc+sep+ttc/2}", (L ? "{-vdd}" : "{vdd}")}});
      } else if (in == other) {
        src << pwl_source(lower(in), in, "0", other_high, {{tA, pwl_level(other_high)}, {tA0, pwl_level(!other_high)}});
      } else {
        static_src(in);
      }
    }
  }
  if (q_old == q_new) throw Error("bench " + b.title + ": the side state does not let " + p.pin + " change Q");
  const bool q_rises = history_pushes(b.history) ? q_old : q_new;

  std::ostringstream loads;
  for (const auto& o : b.outputs) loads << "C" << lower(o) << " " << o << " 0 {cl}\n";
  std::string pins;
  for (const auto& port : b.ports) pins += (pins.empty() ? "" : " ") + port;
  // A capture's delay is the clock's: its active edge's 50 % to Q's 50 %, after the write phase.
  const TrialProbe probe{out, lower(ff.clock), act, q_rises};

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
  const std::string deck = spice::render(spice::read_deck_template("ff_constraint.sp"),
                                         {{"title", b.title + " (job " + job_id + ")"},
                                          {"vdd", num(b.vdd)},
                                          {"params", params},
                                          {"sources", src.str()},
                                          {"pins", pins},
                                          {"cell", b.cell},
                                          {"netlist", spice::cell_netlist(b.netlist)},
                                          {"loads", loads.str()},
                                          {"points", ctl.str()}},
                                         "decks/ff_constraint.sp");
  return spice::Job{job_id, deck, specs};
}

}  // namespace arcdelay::chr
