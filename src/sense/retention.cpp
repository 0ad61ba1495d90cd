#include "sense/retention.h"

#include <algorithm>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "spice/kit.h"

namespace arcdelay::sense {

using spice::num;

const LatchSensor& dfrbp2_master() {
  // Master latch of the flip-flop: transparent while CLK is low, opaque while CLK is high.
  // net4 holds D and net6 its complement (design review O4).
  static const LatchSensor s{
      "dfrbp2", "sg13g2_dfrbp_2", "net4", "net6", {{"RESET_B", "VDD"}, {"Q_N", "QN"}},
      "* CLK: low while writing (master transparent), then high, following the supply.\n"
      "Vcen cen 0 pwl(0 {dcm} {tw} {dcm} {tw+50p} 1)\n"
      "Bclk CLK 0 V=v(VDD)*v(cen)"};
  return s;
}

const LatchSensor& dlhq1() {
  // Transparent while GATE is high; qint holds D and qint_b its complement (O4).
  static const LatchSensor s{
      "dlhq1", "sg13g2_dlhq_1", "qint", "qint_b", {},
      "* GATE: high while writing (transparent), then low (opaque) at 0 V.\n"
      "Vgen gen 0 pwl(0 {1-dcm} {tw} {1-dcm} {tw+50p} 0)\n"
      "Bg GATE 0 V=v(VDD)*v(gen)\n"
      "* Q carries 1 fF: left unloaded, its node stopped ngspice with \"timestep too small\" at\n"
      "* the ramp's corner at grid points (-10, +10) and (+5, +20).\n"
      "Cq Q 0 1f"};
  return s;
}

const LatchSensor& latch_by_name(const std::string& name) {
  if (name == "dfrbp2") return dfrbp2_master();
  if (name == "dlhq1") return dlhq1();
  throw Error("unknown retention sensor '" + name + "' (known: dfrbp2, dlhq1)");
}

std::vector<std::string> retention_names(const RetentionSettings& s) {
  std::vector<std::string> n = {"vf", "nofold", "ntrials"};
  for (int k = 0; k < s.max_trials(); ++k) {
    n.push_back(fmt::format("tv_{}", k));
    n.push_back(fmt::format("tp_{}", k));
    n.push_back(fmt::format("th_{}", k));
  }
  return n;
}

namespace {

constexpr double kTw = 10e-9;        // write phase step, as decks/retention.sp's tw
constexpr double kSettle = 20e-6;    // after the ramp back up, before the nodes are read
constexpr double kReadBefore = 5e-6; // read this long before the stop time

// The transient test of one supply $tv held for $hm times t_hold; sets $pass and records
// the trial as tv_$n, tp_$n, th_$n.
std::string trial_block(const std::string& id, const LatchSensor& l, const RetentionSettings& s,
                        const std::vector<std::string>& alters) {
  const double fixed = 3 * kTw + 2 * s.t_ramp_s + kSettle;
  const double tmax = s.step_bound_s;
  std::ostringstream o;
  o << "let thx = " << num(s.t_hold_s) << " * $hm\n"
    << "alterparam dcm=0\n"
    << "alterparam vret=$tv\n"
    << "alterparam th=$&thx\n"
    << "reset\n";
  for (const auto& a : alters) o << a << "\n";
  o << "let tstopx = " << num(fixed) << " + thx\n"
    << "let treadx = tstopx - " << num(kReadBefore) << "\n"
    << "tran " << num(tmax / 10) << " $&tstopx 0 " << num(tmax) << "\n"
    << "meas tran pd find v(xdut." << l.node_d << ") at=" << num(2.5 * kTw) << "\n"
    << "meas tran pc find v(xdut." << l.node_c << ") at=" << num(2.5 * kTw) << "\n"
    << "meas tran ed find v(xdut." << l.node_d << ") at=$&treadx\n"
    << "meas tran ec find v(xdut." << l.node_c << ") at=$&treadx\n"
    << "let ok = (abs(ed-pd) lt " << num(s.return_tol_frac * 1.2) << ") and (abs(ec-pc) lt "
    << num(s.return_tol_frac * 1.2) << ")\n"
    << "set pass = \"$&ok\"\n"
    << "destroy all\n"
    << "echo \"@ " << id << " tv_$n $tv\"\n"
    << "echo \"@ " << id << " tp_$n $pass\"\n"
    << "echo \"@ " << id << " th_$n $hm\"\n"
    << "let nn = $n + 1\n"
    << "set n = \"$&nn\"\n";
  return o.str();
}

// Bisection between the variables $HI (passes) and $LO (fails), at most bisection_steps
// trials, until the bracket is at most the resolution.
std::string bisection(const std::string& hi, const std::string& lo, const std::string& trial,
                      const RetentionSettings& s) {
  std::ostringstream o;
  o << "  repeat " << s.bisection_steps << "\n"
    << "    let w = $" << hi << " - $" << lo << "\n"
    << "    let narrow = w le " << num(s.resolution_v) << "\n"
    << "    if narrow eq 1\n"
    << "      break\n"
    << "    end\n"
    << "    let tmp = ($" << hi << " + $" << lo << ") / 2\n"
    << "    set tv = \"$&tmp\"\n"
    << trial
    << "    if $pass eq 1\n"
    << "      set " << hi << " = \"$tv\"\n"
    << "    else\n"
    << "      set " << lo << " = \"$tv\"\n"
    << "    end\n"
    << "  end\n";
  return o.str();
}

// The search of one stored value (architecture §4.2) as a .control block.
std::string value_block(int v, const LatchSensor& l, const RetentionSettings& s,
                        const std::vector<std::string>& alters) {
  const std::string id = fmt::format("v{}", v);
  const std::string trial = trial_block(id, l, s, alters);
  // s > 0 while the stored state holds: the node that was high stays above its complement.
  const std::string sdiff = v == 1 ? fmt::format("v(xdut.{}) - v(xdut.{})", l.node_d, l.node_c)
                                   : fmt::format("v(xdut.{}) - v(xdut.{})", l.node_c, l.node_d);
  std::ostringstream o;
  o << "echo \"@@ point " << id << "\"\n"
    << "* DC fold: the supply swept down from the stored state until the pair flips.\n"
    << "alterparam dcm=1\n"
    << "alterparam dv=" << v << "\n"
    << "alterparam ns_d=" << (v ? "1.2" : "0") << "\n"
    << "alterparam ns_c=" << (v ? "0" : "1.2") << "\n"
    << "reset\n";
  for (const auto& a : alters) o << a << "\n";
  o << "dc vdd 1.2 " << num(s.floor_v) << " -" << num(s.dc_step_v) << "\n"
    << "let sd = (" << sdiff << ") / v(vdd)\n"
    << "let smin = vecmin(sd)\n"
    << "set vf = 0\n"
    << "set nofold = 1\n"
    << "if smin lt 0\n"
    << "  meas dc vfm when sd=0 cross=1\n"
    << "  set vf = \"$&vfm\"\n"
    << "  set nofold = 0\n"
    << "end\n"
    << "destroy all\n"
    << "echo \"@ " << id << " vf $vf\"\n"
    << "echo \"@ " << id << " nofold $nofold\"\n"
    << "* Transient search; the data value is written through the pins at 1.20 V.\n"
    << "alterparam dv=" << v << "\n"
    << "set n = 0\n"
    << "set hm = 1\n"
    << "set found = 0\n"
    << "if $nofold eq 1\n"
    << "  set tv = " << num(s.floor_v) << "\n"
    << trial
    << "else\n"
    << "  let tmp = $vf + " << num(s.start_above_fold_v) << "\n"
    << "  set tv = \"$&tmp\"\n"
    << trial
    << "  if $pass eq 1\n"
    << "    set hi = \"$tv\"\n"
    << "    set dstep = " << num(s.descent_step_v) << "\n"
    << "    set kd = 0\n"
    << "    repeat " << s.descent_steps + s.far_steps << "\n"
    << "      let kdn = $kd + 1\n"
    << "      set kd = \"$&kdn\"\n"
    << "      let farv = kdn gt " << s.descent_steps << "\n"
    << "      if farv eq 1\n"
    << "        set dstep = " << num(s.far_step_v) << "\n"
    << "      end\n"
    << "      let tmp = $tv - $dstep\n"
    << "      let atfloor = tmp le " << num(s.floor_v) << "\n"
    << "      if atfloor eq 1\n"
    << "        let tmp = " << num(s.floor_v) << "\n"
    << "      end\n"
    << "      set atf = \"$&atfloor\"\n"
    << "      set tv = \"$&tmp\"\n"
    << trial
    << "      if $pass eq 1\n"
    << "        set hi = \"$tv\"\n"
    << "        if $atf eq 1\n"
    << "          break\n"
    << "        end\n"
    << "      else\n"
    << "        set lo = \"$tv\"\n"
    << "        set found = 1\n"
    << "        break\n"
    << "      end\n"
    << "    end\n"
    << "  end\n"
    << "end\n"
    << "if $found eq 1\n"
    << bisection("hi", "lo", trial, s)
    << "  * Checks: just above the result passes, just below the bracket fails.\n"
    << "  let tmp = $hi + " << num(s.resolution_v / 2) << "\n"
    << "  set tv = \"$&tmp\"\n"
    << trial
    << "  let tmp = $lo - " << num(s.resolution_v / 2) << "\n"
    << "  set tv = \"$&tmp\"\n"
    << trial;
  if (s.doubled_hold) {
    o << "  * The same search with t_hold doubled, from 0.02 mV outside the bracket.\n"
      << "  set hm = 2\n"
      << "  let tmp = $hi + " << num(s.doubled_bracket_v) << "\n"
      << "  set tv = \"$&tmp\"\n"
      << trial
      << "  set hi2 = \"$tv\"\n"
      << "  let tmp = $lo - " << num(s.doubled_bracket_v) << "\n"
      << "  set tv = \"$&tmp\"\n"
      << trial
      << "  set lo2 = \"$tv\"\n"
      << bisection("hi2", "lo2", trial, s);
  }
  o << "end\n"
    << "echo \"@ " << id << " ntrials $n\"\n"
    << "* Unused trial slots: tp = -1.\n"
    << "repeat " << s.max_trials() << "\n"
    << "  let more = $n lt " << s.max_trials() << "\n"
    << "  if more eq 0\n"
    << "    break\n"
    << "  end\n"
    << "  echo \"@ " << id << " tv_$n 0\"\n"
    << "  echo \"@ " << id << " tp_$n -1\"\n"
    << "  echo \"@ " << id << " th_$n 0\"\n"
    << "  let nn = $n + 1\n"
    << "  set n = \"$&nn\"\n"
    << "end\n";
  return o.str();
}

}  // namespace

namespace {

std::string render_retention_deck(const std::string& title, const LatchSensor& l,
                                  const RetentionSettings& s, const std::string& points) {
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  std::string pins;
  for (const auto& p : lib.at(l.cell).ports) {
    auto it = l.tie.find(p);
    pins += (pins.empty() ? "" : " ") + (it == l.tie.end() ? p : it->second);
  }
  return spice::render(spice::read_deck_template("retention.sp"),
                       {{"title", title},
                        {"t_ramp", num(s.t_ramp_s)},
                        {"t_hold", num(s.t_hold_s)},
                        {"clock", l.clock},
                        {"pins", pins},
                        {"cell", l.cell},
                        {"node_d", l.node_d},
                        {"node_c", l.node_c},
                        {"points", points}},
                       "decks/retention.sp");
}

std::vector<std::string> latch_alters(const LatchSensor& l, const spice::Shift& shift) {
  const auto lib = spice::read_subckts(spice::kit_paths().stdcell_spice);
  return spice::delvto_alters("xdut", spice::flatten_cell(lib, l.cell), shift);
}

}  // namespace

spice::Job retention_job(const std::string& job_id, const LatchSensor& l,
                         const spice::Shift& shift, const RetentionSettings& s) {
  const auto alters = latch_alters(l, shift);
  std::string points;
  for (int v : {0, 1}) points += value_block(v, l, s, alters);
  const std::string deck = render_retention_deck(
      fmt::format("retention of {} ({}), dVth_p = {} mV, dVth_n = {} mV (job {})", l.name, l.cell,
                  num(shift.dvth_p * 1e3), num(shift.dvth_n * 1e3), job_id),
      l, s, points);
  const auto names = retention_names(s);
  return spice::Job{job_id, deck, {{"v0", names}, {"v1", names}}};
}

spice::Job trial_job(const std::string& job_id, const LatchSensor& l, const spice::Shift& shift,
                     int v, double v_supply, const RetentionSettings& s) {
  if (v != 0 && v != 1) throw Error("trial_job: stored value must be 0 or 1");
  if (!(v_supply > 0 && v_supply <= 1.2)) throw Error("trial_job: supply outside (0, 1.2] V");
  std::ostringstream o;
  o << "echo \"@@ point t\"\n"
    << "alterparam dv=" << v << "\n"
    << "set n = 0\n"
    << "set hm = 1\n"
    << "set tv = " << num(v_supply) << "\n"
    << trial_block("t", l, s, latch_alters(l, shift));
  const std::string deck = render_retention_deck(
      fmt::format("one retention trial of {} ({}), stored {} at {} V (job {})", l.name, l.cell, v,
                  num(v_supply), job_id),
      l, s, o.str());
  return spice::Job{job_id, deck, {{"t", {"tv_0", "tp_0", "th_0"}}}};
}

ValueResult decide_trials(const std::vector<Trial>& trials, const RetentionSettings& s) {
  ValueResult r;
  r.trials = trials;
  auto fail = [&](const std::string& why) {
    r.ok = false;
    r.censored = false;
    r.vdr_v = NAN;
    r.error = why;
    return r;
  };
  auto group = [&](int hm, double* vdr, double* bracket, bool* censored, std::string* err) {
    double min_pass = INFINITY, max_fail = -INFINITY;
    int n = 0;
    for (const auto& t : trials) {
      if (t.hold_mult != hm) continue;
      ++n;
      if (t.pass) min_pass = std::min(min_pass, t.v);
      else max_fail = std::max(max_fail, t.v);
    }
    *censored = false;
    if (n == 0) { *err = "no trial"; return false; }
    if (!std::isfinite(min_pass)) {
      *err = fmt::format("no supply passed (highest tried {:.4f} mV)", max_fail * 1e3);
      return false;
    }
    if (std::isfinite(max_fail) && max_fail >= min_pass) {
      *err = fmt::format("survival not monotonic: fails at {:.5f} mV, passes at {:.5f} mV",
                         max_fail * 1e3, min_pass * 1e3);
      return false;
    }
    // Survives at V_floor (within the printed precision): censored.
    if (min_pass <= s.floor_v * (1 + 1e-6)) {
      *censored = true;
      return true;
    }
    if (!std::isfinite(max_fail)) {
      *err = fmt::format("no failure below the lowest pass {:.5f} mV: bracket not proved",
                         min_pass * 1e3);
      return false;
    }
    *bracket = min_pass - max_fail;
    // The bracket of 0.01 mV is taken with the 6 printed digits of the supply.
    if (*bracket > s.resolution_v * (1 + 1e-3)) {
      *err = fmt::format("bracket {:.5f} mV wider than {:.5f} mV after the bisection count",
                         *bracket * 1e3, s.resolution_v * 1e3);
      return false;
    }
    *vdr = min_pass;
    return true;
  };
  double vdr = NAN, br = NAN;
  bool cens = false;
  std::string err;
  if (!group(1, &vdr, &br, &cens, &err)) return fail(err);
  r.ok = true;
  r.censored = cens;
  r.vdr_v = cens ? NAN : vdr;
  r.bracket_v = br;
  const bool has2 = std::any_of(trials.begin(), trials.end(), [](const Trial& t) { return t.hold_mult == 2; });
  if (has2) {
    double vdr2 = NAN, br2 = NAN;
    bool cens2 = false;
    std::string err2;
    if (!group(2, &vdr2, &br2, &cens2, &err2)) return fail("with t_hold doubled: " + err2);
    if (cens != cens2) return fail("with t_hold doubled the censoring changes");
    r.doubled = true;
    r.vdr_doubled_v = vdr2;
    if (!cens && !(std::fabs(vdr2 - vdr) < s.converge_v))
      return fail(fmt::format("not converged in t_hold: {:.5f} mV, with t_hold doubled {:.5f} mV",
                              vdr * 1e3, vdr2 * 1e3));
  }
  return r;
}

ValueResult value_result(const spice::PointResult& p, const RetentionSettings& s) {
  if (!p.ok) {
    ValueResult r;
    r.error = p.error;
    return r;
  }
  const auto& v = p.values;
  const int n = static_cast<int>(v.at("ntrials"));
  std::vector<Trial> trials;
  for (int k = 0; k < s.max_trials(); ++k) {
    const double tp = v.at(fmt::format("tp_{}", k));
    const double tv = v.at(fmt::format("tv_{}", k));
    const double th = v.at(fmt::format("th_{}", k));
    if (k < n) {
      if ((tp != 0 && tp != 1) || (th != 1 && th != 2) || !(tv > 0)) {
        ValueResult r;
        r.error = fmt::format("{}: trial {} garbled (tv {}, tp {}, th {})", p.id, k, tv, tp, th);
        return r;
      }
      trials.push_back({tv, tp == 1, static_cast<int>(th)});
    } else if (tp != -1) {
      ValueResult r;
      r.error = fmt::format("{}: trial slot {} used past ntrials = {}", p.id, k, n);
      return r;
    }
  }
  if (n < 1 || n > s.max_trials()) {
    ValueResult r;
    r.error = fmt::format("{}: ntrials = {} outside 1..{}", p.id, n, s.max_trials());
    return r;
  }
  ValueResult r = decide_trials(trials, s);
  r.folds = v.at("nofold") == 0;
  r.fold_v = r.folds ? v.at("vf") : NAN;
  if (!r.ok) r.error = p.id + ": " + r.error;
  return r;
}

LatchResult combine(const ValueResult& v0, const ValueResult& v1) {
  LatchResult r;
  r.v[0] = v0;
  r.v[1] = v1;
  if (!v0.ok || !v1.ok) {
    r.error = !v0.ok ? "stored 0: " + v0.error : "stored 1: " + v1.error;
    return r;
  }
  r.ok = true;
  if (v0.censored && v1.censored) {
    r.censored = true;
    return r;
  }
  // A censored value lies below V_floor, so below any bracketed one.
  if (v0.censored) { r.vdr_v = v1.vdr_v; r.governing = 1; return r; }
  if (v1.censored) { r.vdr_v = v0.vdr_v; r.governing = 0; return r; }
  r.governing = v1.vdr_v >= v0.vdr_v ? 1 : 0;
  r.vdr_v = std::max(v0.vdr_v, v1.vdr_v);
  return r;
}

}  // namespace arcdelay::sense
