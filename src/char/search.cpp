#include "char/search.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <sstream>

#include <fmt/format.h>

#include "spice/deck.h"

namespace arcdelay::chr {

using spice::num;

namespace {

// A number as the deck writes it: the same decimal text, read back.
double lit(double x) { return std::strtod(num(x).c_str(), nullptr); }

long half(long y) { return y < 0 ? -(-y / 2) : y / 2; }

std::string ps(double t) { return fmt::format("{:.3f}", t * 1e12); }

// The rail a non-capture criterion holds its output to, and which figure it measures.
double held_rail(Criterion c, bool q_rises, double vdd) {
  switch (c) {
    case Criterion::Keep: return q_rises ? 0.0 : vdd;
    case Criterion::Pulse: return q_rises ? vdd : 0.0;
    case Criterion::GclkLow: return 0.0;
    default: return vdd;
  }
}

}  // namespace

const char* criterion_name(Criterion c) {
  switch (c) {
    case Criterion::Capture: return "capture";
    case Criterion::Keep: return "keep";
    case Criterion::Pulse: return "pulse";
    case Criterion::GclkPulse: return "gclk-pulse";
    case Criterion::GclkLow: return "gclk-low";
    case Criterion::GclkWhole: return "gclk-whole";
    case Criterion::GclkPasses: return "gclk-passes";
  }
  return "?";
}

bool is_capture(Criterion c) {
  return c == Criterion::Capture || c == Criterion::GclkPulse || c == Criterion::GclkWhole;
}

namespace {

// a <= b; *tie is set where the two sides lie within 4 units in the last place of the largest
// figure that went into them.
bool le(double a, double b, double scale, bool* tie) {
  const double m = std::max({std::fabs(a), std::fabs(b), scale});
  if (std::fabs(a - b) <= 4 * std::numeric_limits<double>::epsilon() * m) *tie = true;
  return a <= b;
}

// The criterion's verdict, and whether one of its comparisons is a tie.
bool judge(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s, double vdd,
           const ConstraintSettings& s, bool* tie) {
  const double tol = s.level_tol * vdd;
  const double new_rail = q_rises ? vdd : 0.0;
  auto level = [&](double v, double rail) {
    return le(std::fabs(v - rail), tol, std::max(std::fabs(v), std::fabs(rail)), tie);
  };
  auto in_time = [&] { return le(metric, s.pushout * ref_delay_s, 0, tie); };
  switch (c) {
    case Criterion::Capture: {
      const bool ended = level(end_v, new_rail), timed = in_time();
      return ended && timed;
    }
    case Criterion::Keep:
      return level(metric, q_rises ? 0.0 : vdd);  // a disturbance moves Q away from its old rail
    case Criterion::Pulse:
      return level(end_v, new_rail);
    case Criterion::GclkPulse:
    case Criterion::GclkWhole: {
      const bool ended = level(end_v, vdd), timed = in_time();
      return ended && timed;
    }
    case Criterion::GclkLow:
      return level(metric, 0.0);
    case Criterion::GclkPasses:
      return level(metric, vdd);
  }
  return false;
}

}  // namespace

bool trial_passes(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s,
                  double vdd, const ConstraintSettings& s) {
  bool tie = false;
  return judge(c, q_rises, metric, end_v, ref_delay_s, vdd, s, &tie);
}

bool trial_at_tie(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s,
                  double vdd, const ConstraintSettings& s) {
  bool tie = false;
  judge(c, q_rises, metric, end_v, ref_delay_s, vdd, s, &tie);
  return tie;
}

TrialMeasure trial_measure(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s,
                           double vdd, const ConstraintSettings& s) {
  TrialMeasure r;
  if (is_capture(c)) {
    if (metric < 1 && ref_delay_s < 1 && ref_delay_s > 0) {
      const double x = std::floor((metric / ref_delay_s - lit(s.pushout)) * kMeasureUnits + 0.5);
      if (std::fabs(x) < 900000) {
        r.usable = true;
        r.y = static_cast<long>(x);
      }
    }
    return r;
  }
  const double v = c == Criterion::Pulse ? end_v : metric;
  const double dist = std::fabs(v - lit(held_rail(c, q_rises, vdd)));
  r.y = static_cast<long>(std::floor((dist - lit(s.level_tol * vdd)) / lit(vdd) * kMeasureUnits + 0.5));
  r.usable = dist < lit((1 - s.level_tol) * vdd);
  return r;
}

long narrowing_trial(long kd, const TrialMeasure& md, long kc, const TrialMeasure& mc, int left, long flat,
                     bool* by_interpolation) {
  const long w = kc - kd;
  int need = 0;
  for (long span = 1; span < w; span *= 2) ++need;
  long k = static_cast<long>(std::floor(static_cast<double>(kc + kd) / 2));
  bool rf = false;
  // Halving alone where it closes the bracket in exactly the transients left.
  if (left != need && mc.usable && md.usable && md.y > 0 && mc.y <= 0 && md.y - mc.y >= flat) {
    // The deck's expression, in its order: kd + yd (kc - kd) / (yd - yc) + 0.5.
    const double x = std::floor(static_cast<double>(kd) + static_cast<double>(md.y) * static_cast<double>(kc - kd) /
                                                              static_cast<double>(md.y - mc.y) + 0.5);
    k = std::clamp(static_cast<long>(x), kd + 1, kc - 1);
    rf = true;
  }
  if (by_interpolation) *by_interpolation = rf;
  return k;
}

SearchRule::SearchRule(const SearchSpec& sp) : sp_(sp) {
  if (sp.seeded) {
    lo0_ = std::max(sp.k_min, sp.seed_k - sp.margin);
    hi0_ = std::min(sp.k_max, sp.seed_k + sp.margin);
  } else {
    lo0_ = sp.k_lo;
    hi0_ = sp.k_hi;
  }
  a_ = hi0_;
  b_ = lo0_;
  ga_ = gb_ = 2 * sp.margin;
}

bool SearchRule::next(long* k, bool* by_interpolation) const {
  if (by_interpolation) *by_interpolation = false;
  switch (phase_) {
    case kCleanEnd: *k = a_; return true;
    case kDisturbedEnd: *k = b_; return true;
    case kNarrow:
      if (kc_ - kd_ <= 1 || n_ >= sp_.budget) return false;
      *k = narrowing_trial(kd_, md_, kc_, mc_, sp_.budget - n_, sp_.flat, by_interpolation);
      return true;
    default: return false;
  }
}

void SearchRule::observe(long k, bool pass, const TrialMeasure& m) {
  ++n_;
  if (phase_ == kCleanEnd) {
    ++proofs_;
    if (pass) {
      kc_ = k;
      mc_ = m;
      phase_ = has_d_ ? kNarrow : kDisturbedEnd;
    } else {
      kd_ = k;
      md_ = m;
      has_d_ = true;
      if (sp_.reference_first() && n_ == 1) {
        phase_ = kFailed;
        why_ = "reference";
      } else if (k >= sp_.k_max) {
        phase_ = kFailed;
        why_ = "long";
      } else if (wa_ < sp_.widenings) {
        a_ = std::min(sp_.k_max, a_ + ga_);
        ga_ *= 2;
        ++wa_;
      } else {
        a_ = sp_.k_max;
      }
    }
  } else if (phase_ == kDisturbedEnd) {
    ++proofs_;
    if (!pass) {
      kd_ = k;
      md_ = m;
      has_d_ = true;
      phase_ = kNarrow;
    } else {
      kc_ = k;
      mc_ = m;
      if (k <= sp_.k_min) {
        phase_ = kFailed;
        why_ = "short";
      } else if (wb_ < sp_.widenings) {
        b_ = std::max(sp_.k_min, b_ - gb_);
        gb_ *= 2;
        ++wb_;
      } else {
        b_ = sp_.k_min;
      }
    }
  } else if (phase_ == kNarrow) {
    if (pass) {
      kc_ = k;
      mc_ = m;
      if (last_ == 1) md_.y = half(md_.y);  // the Illinois step: the disturbed end kept twice
      last_ = 1;
    } else {
      kd_ = k;
      md_ = m;
      if (last_ == 2) mc_.y = half(mc_.y);
      last_ = 2;
    }
  }
  if ((phase_ == kCleanEnd || phase_ == kDisturbedEnd) && n_ >= sp_.budget) {
    phase_ = kFailed;
    why_ = "count";
  }
}

SearchResult decide_search(const SearchSpec& spec, const std::vector<TrialRecord>& trials, double vdd,
                           const ConstraintSettings& s) {
  SearchResult r;
  r.trials = trials;
  r.transients = static_cast<int>(trials.size()) + spec.ref_runs;
  auto fail = [&](const std::string& why) {
    r.ok = false;
    r.error = why;
    return r;
  };
  r.found = deck_outcome(spec, trials, &r.found_k);
  SearchRule rule(spec);
  r.first_lo_s = spec.sep(rule.first_lo());
  r.first_hi_s = spec.sep(rule.first_hi());
  if (static_cast<int>(trials.size()) > spec.budget)
    return fail(fmt::format("{} transients, more than the count {} ({} steps after the two proofs)", trials.size(),
                            spec.budget, spec.budget - 2));
  if (spec.ref_runs < 0 || spec.ref_runs > 1) return fail(fmt::format("reference runs {} is not 0 or 1", spec.ref_runs));

  // The reference: apart, or the first attempt at the clean end.
  double ref = 0;
  if (spec.capture()) {
    if (spec.reference_first() != (spec.ref_runs == 0))
      return fail(fmt::format("the deck took its reference {} and the search rule {}",
                              spec.ref_runs ? "apart" : "from the clean end",
                              spec.reference_first() ? "from the clean end" : "apart"));
    if (spec.ref_runs == 1) {
      const double new_rail = spec.crit != Criterion::Capture || spec.q_rises ? vdd : 0.0;
      if (!(spec.ref_delay_s > 0) || !(spec.ref_delay_s < 1) ||
          std::fabs(spec.ref_end_v - new_rail) > s.level_tol * vdd)
        return fail(fmt::format("the reference at {} ps: the output did not reach its new value (delay {} s, end {} V)",
                                ps(spec.sep(spec.k_ref)), spec.ref_delay_s, spec.ref_end_v));
      ref = spec.ref_delay_s;
    } else {
      ref = 1;  // the first trial is judged as the deck judged it; it is then the reference
    }
  }

  // Each trial: the grid index the rule gives, the verdict and measure the criterion gives.
  for (size_t t = 0; t < trials.size(); ++t) {
    const TrialRecord& tr = trials[t];
    long want = 0;
    bool rf = false;
    if (!rule.next(&want, &rf))
      return fail(fmt::format("trial {} at {} ps: the search had ended after {} trial(s)", t, ps(spec.sep(tr.k)), t));
    if (tr.k != want)
      return fail(fmt::format("trial {}: the deck tried {} ps (k = {}) where the search rule gives {} ps (k = {})", t,
                              ps(spec.sep(tr.k)), tr.k, ps(spec.sep(want)), want));
    const bool mine = trial_passes(spec.crit, spec.q_rises, tr.m, tr.e, ref, vdd, s);
    if (mine != (tr.pass == 1) && !trial_at_tie(spec.crit, spec.q_rises, tr.m, tr.e, ref, vdd, s))
      return fail(fmt::format("trial {} at {} ps: the deck judged {} and the criterion {} (metric {}, end {} V)", t,
                              ps(spec.sep(tr.k)), tr.pass ? "clean" : "disturbed", mine ? "clean" : "disturbed", tr.m,
                              tr.e));
    const TrialMeasure m = trial_measure(spec.crit, spec.q_rises, tr.m, tr.e, ref, vdd, s);
    // ngspice reads a decimal to within an ulp of the C library, so the last unit may differ.
    if (m.usable != (tr.u == 1) || (m.usable && std::labs(m.y - tr.y) > 1))
      return fail(fmt::format("trial {} at {} ps: the deck's measure {} ({}) does not follow from its figures: {} ({})",
                              t, ps(spec.sep(tr.k)), tr.y, tr.u ? "usable" : "unusable", m.y,
                              m.usable ? "usable" : "unusable"));
    rule.observe(tr.k, tr.pass == 1, TrialMeasure{tr.u == 1, tr.y});
    if (rf) ++r.interpolations;
    if (t == 0 && spec.capture() && spec.ref_runs == 0 && tr.pass == 1) {
      if (!(tr.m > 0) || !(tr.m < 1))
        return fail(fmt::format("clean end {} ps: the output did not cross 50 % or its delay {} s is not positive",
                                ps(spec.sep(tr.k)), tr.m));
      ref = tr.m;
    }
  }
  long more = 0;
  if (rule.next(&more))
    return fail(fmt::format("the deck stopped after {} trial(s) where the search rule goes on at {} ps",
                            trials.size(), ps(spec.sep(more))));
  r.proofs = rule.proofs();
  r.steps = rule.transients() - rule.proofs();
  r.ref_delay_s = spec.capture() ? ref : 0;
  const int deck_phase = rule.phase() == SearchRule::kNarrow ? 3 : -1;
  if (spec.deck_phase != deck_phase)
    return fail(fmt::format("the deck ended in phase {} and the search rule in phase {}", spec.deck_phase, deck_phase));

  if (rule.phase() == SearchRule::kFailed) {
    const TrialRecord& lt = trials.back();
    if (rule.why() == "reference")
      return fail(fmt::format("bracket not proved: its long end {} ps, the reference, is disturbed (metric {}, end {} V)",
                              ps(spec.sep(lt.k)), lt.m, lt.e));
    if (rule.why() == "long")
      return fail(fmt::format("bracket not proved: its long end {} ps is disturbed (metric {}, end {} V)",
                              ps(spec.sep(lt.k)), lt.m, lt.e));
    if (rule.why() == "short")
      return fail(fmt::format("bracket not proved: its short end {} ps is clean (metric {}, end {} V)",
                              ps(spec.sep(lt.k)), lt.m, lt.e));
    return fail(fmt::format("bracket not proved within {} transients (last trial at {} ps)", spec.budget,
                            ps(spec.sep(lt.k))));
  }
  r.ok = true;
  r.value_s = spec.sep(rule.clean_k());
  r.lo_s = spec.sep(rule.disturbed_k());
  r.hi_s = r.value_s;
  r.width_s = r.hi_s - r.lo_s;
  r.resolved = rule.clean_k() - rule.disturbed_k() == 1;
  return r;
}

bool deck_outcome(const SearchSpec& spec, const std::vector<TrialRecord>& trials, long* found_k) {
  SearchRule rule(spec);
  for (const auto& t : trials) {
    long k = 0;
    if (!rule.next(&k) || k != t.k) return false;
    rule.observe(t.k, t.pass == 1, TrialMeasure{t.u == 1, t.y});
  }
  if (rule.phase() != SearchRule::kNarrow) return false;
  *found_k = rule.clean_k();
  return true;
}

bool expected_seed(const SearchResult* previous, long previous_anchor, const SearchSpec& spec, long* seed_k) {
  if (!previous || !previous->found) return false;
  *seed_k = std::clamp(previous->found_k - previous_anchor + spec.anchor, spec.k_min, spec.k_max);
  return true;
}

std::vector<std::string> constraint_names(int budget, bool capture) {
  std::vector<std::string> n = {"ntrials"};
  for (int t = 0; t < budget; ++t)
    for (const char* p : {"k", "p", "m", "e", "y", "u"}) n.push_back(fmt::format("{}_{}", p, t));
  for (const char* p : {"sf", "sk", "ph"}) n.push_back(p);
  if (capture)
    for (const char* p : {"rm", "re", "rn"}) n.push_back(p);
  return n;
}

std::string read_search(const std::map<std::string, double>& v, SearchSpec* spec, std::vector<TrialRecord>* out) {
  out->clear();
  auto get = [&](const std::string& name, double* x) {
    auto it = v.find(name);
    if (it == v.end()) return false;
    *x = it->second;
    return true;
  };
  auto whole = [](double x) { return x == std::floor(x) && std::fabs(x) < 1e9; };
  double nt = 0, sf = 0, sk = 0, ph = 0;
  if (!get("ntrials", &nt)) return "result 'ntrials' missing";
  if (!whole(nt) || nt < 0 || nt > spec->budget)
    return fmt::format("ntrials = {} is not a count in 0..{}", nt, spec->budget);
  const int n = static_cast<int>(nt);
  for (int t = 0; t < spec->budget; ++t) {
    double k = 0, p = 0, m = 0, e = 0, y = 0, u = 0;
    if (!get(fmt::format("k_{}", t), &k) || !get(fmt::format("p_{}", t), &p) || !get(fmt::format("m_{}", t), &m) ||
        !get(fmt::format("e_{}", t), &e) || !get(fmt::format("y_{}", t), &y) || !get(fmt::format("u_{}", t), &u))
      return fmt::format("trial slot {} missing", t);
    if (t >= n) {
      if (p != -1) return fmt::format("trial slot {} used past ntrials = {}", t, n);
      continue;
    }
    if (!whole(k) || k < spec->k_min || k > spec->k_max)
      return fmt::format("trial {}: k = {} is not a grid index in {}..{}", t, k, spec->k_min, spec->k_max);
    if (p != 0 && p != 1) return fmt::format("trial {}: verdict {} is not 0 or 1", t, p);
    if (u != 0 && u != 1) return fmt::format("trial {}: usable flag {} is not 0 or 1", t, u);
    if (!whole(y)) return fmt::format("trial {}: measure {} is not a whole number", t, y);
    out->push_back({static_cast<long>(k), static_cast<int>(p), m, e, static_cast<long>(y), static_cast<int>(u)});
  }
  if (!get("sf", &sf) || !get("sk", &sk) || !get("ph", &ph)) return "result 'sf', 'sk' or 'ph' missing";
  if (sf != 0 && sf != 1) return fmt::format("seed flag {} is not 0 or 1", sf);
  if (!whole(sk) || (sf == 1 && (sk < spec->k_min || sk > spec->k_max)))
    return fmt::format("seed k = {} is not a grid index in {}..{}", sk, spec->k_min, spec->k_max);
  if (ph != 3 && ph != -1) return fmt::format("final phase {} is not 3 or -1", ph);
  spec->seeded = sf == 1;
  spec->seed_k = static_cast<long>(sk);
  spec->deck_phase = static_cast<int>(ph);
  if (spec->capture()) {
    double rm = 0, re = 0, rn = 0;
    if (!get("rm", &rm) || !get("re", &re) || !get("rn", &rn)) return "result 'rm', 're' or 'rn' missing";
    if (rn != 0 && rn != 1) return fmt::format("reference runs {} is not 0 or 1", rn);
    spec->ref_runs = static_cast<int>(rn);
    spec->ref_delay_s = rm;
    spec->ref_end_v = re;
  }
  return "";
}

std::string search_control(const SearchSpec& sp, const std::string& trial, const std::string& reference) {
  const std::string kmin = std::to_string(sp.k_min), kmax = std::to_string(sp.k_max);
  const std::string id = sp.id, budget = std::to_string(sp.budget), g0 = std::to_string(2 * sp.margin);
  const std::string wid = std::to_string(sp.widenings), anchor = std::to_string(sp.anchor);
  std::ostringstream c;
  auto clamp_to = [&](const std::string& vec, const std::string& op, const std::string& bound) {
    c << "if " << vec << " " << op << " " << bound << "\n  let " << vec << " = " << bound << "\nend\n";
  };

  // The seed
  c << "set n = 0\n"
    << "set dref = 1\n"
    << "set sf = 0\n"
    << "set sk = 0\n"
    << "set lo = " << sp.k_lo << "\n"
    << "set hi = " << sp.k_hi << "\n"
    << "if $vfound eq 1\n"
    << "  let xsv = $kv - $av + " << anchor << "\n";
  clamp_to("xsv", "lt", kmin);
  clamp_to("xsv", "gt", kmax);
  c << "  set sk = \"$&xsv\"\n"
    << "  set sf = 1\n"
    << "  let xlv = $sk - " << sp.margin << "\n";
  clamp_to("xlv", "lt", kmin);
  c << "  set lo = \"$&xlv\"\n"
    << "  let xhv = $sk + " << sp.margin << "\n";
  clamp_to("xhv", "gt", kmax);
  c << "  set hi = \"$&xhv\"\n"
    << "end\n"
    << "set vfound = 0\n"
    << "echo \"@ " << id << " sf $sf\"\n"
    << "echo \"@ " << id << " sk $sk\"\n"
    << "set ph = 1\n";

  // The reference of a capture
  const bool first_ref = sp.capture() && sp.k_hi == sp.k_ref;
  if (sp.capture()) {
    c << "set rn = 1\n"
      << "set rm = 0\n"
      << "set re = 0\n";
    if (first_ref)
      c << "* Unseeded, the first clean end is the reference.\n"
        << "if $sf eq 0\n"
        << "  set rn = 0\n"
        << "end\n";
    c << "if $rn eq 1\n" << reference << "end\n";
  }

  // Proofs and narrowing, one transient an iteration
  c << "set a = $hi\n"
    << "set b = $lo\n"
    << "set ga = " << g0 << "\n"
    << "set gb = " << g0 << "\n"
    << "set wa = 0\n"
    << "set wb = 0\n"
    << "set hd = 0\n"
    << "set kc = 0\n"
    << "set kd = 0\n"
    << "set yc = 0\n"
    << "set yd = 0\n"
    << "set uc = 0\n"
    << "set ud = 0\n"
    << "set last = 0\n"
    << "repeat " << budget << "\n"
    << "set go = 0\n"
    << "if $ph eq 1\n"
    << "  set kk = $a\n"
    << "  set go = 1\n"
    << "end\n"
    << "if $ph eq 2\n"
    << "  set kk = $b\n"
    << "  set go = 1\n"
    << "end\n"
    << "if $ph eq 3\n"
    << "  let xw = $kc - $kd\n"
    << "  if xw gt 1\n"
    << "    * Regula falsi where the measures allow it, unless halving closes the bracket in exactly the\n"
    << "    * transients left; else the midpoint.\n"
    << "    let xneed = 0\n"
    << "    let xspan = 1\n"
    << "    repeat 40\n"
    << "      if xspan ge xw\n"
    << "        break\n"
    << "      end\n"
    << "      let xspan = xspan * 2\n"
    << "      let xneed = xneed + 1\n"
    << "    end\n"
    << "    let xleft = " << budget << " - $n\n"
    << "    let xkn = floor(($kc + $kd) / 2)\n"
    << "    if xleft ne xneed\n"
    << "      if $uc eq 1\n"
    << "        if $ud eq 1\n"
    << "          if $yd gt 0\n"
    << "            if $yc le 0\n"
    << "              let xfl = $yd - $yc\n"
    << "              if xfl ge " << sp.flat << "\n"
    << "                let xkn = floor($kd + $yd * ($kc - $kd) / ($yd - $yc) + 0.5)\n"
    << "                if xkn le $kd\n"
    << "                  let xkn = $kd + 1\n"
    << "                end\n"
    << "                if xkn ge $kc\n"
    << "                  let xkn = $kc - 1\n"
    << "                end\n"
    << "              end\n"
    << "            end\n"
    << "          end\n"
    << "        end\n"
    << "      end\n"
    << "    end\n"
    << "    set kk = \"$&xkn\"\n"
    << "    set go = 1\n"
    << "  end\n"
    << "end\n"
    << "if $go eq 0\n"
    << "  break\n"
    << "end\n"
    << trial
    << "set ph0 = $ph\n"
    // The clean end
    << "if $ph0 eq 1\n"
    << "  if $pass eq 1\n"
    << "    set kc = $kk\n"
    << "    set yc = $yv\n"
    << "    set uc = $yu\n"
    << "    set ph = 2\n"
    << "    if $hd eq 1\n"
    << "      set ph = 3\n"
    << "    end\n";
  if (sp.capture())
    c << "    if $rn eq 0\n"
      << "      if $n eq 1\n"
      << "        set dref = \"$mval\"\n"
      << "        set rm = \"$mval\"\n"
      << "        set re = \"$eval\"\n"
      << "      end\n"
      << "    end\n";
  c << "  else\n"
    << "    set kd = $kk\n"
    << "    set yd = $yv\n"
    << "    set ud = $yu\n"
    << "    set hd = 1\n"
    << "    if $wa lt " << wid << "\n"
    << "      let xna = $a + $ga\n";
  clamp_to("xna", "gt", kmax);
  c << "      set a = \"$&xna\"\n"
    << "      let xng = $ga * 2\n"
    << "      set ga = \"$&xng\"\n"
    << "      let xnw = $wa + 1\n"
    << "      set wa = \"$&xnw\"\n"
    << "    else\n"
    << "      set a = " << kmax << "\n"
    << "    end\n"
    << "    if $kk ge " << kmax << "\n"
    << "      set ph = -1\n"
    << "    end\n";
  if (sp.capture())
    c << "    if $rn eq 0\n"
      << "      if $n eq 1\n"
      << "        set ph = -1\n"
      << "      end\n"
      << "    end\n";
  c << "  end\n"
    << "end\n"
    // The disturbed end
    << "if $ph0 eq 2\n"
    << "  if $pass eq 0\n"
    << "    set kd = $kk\n"
    << "    set yd = $yv\n"
    << "    set ud = $yu\n"
    << "    set ph = 3\n"
    << "  else\n"
    << "    set kc = $kk\n"
    << "    set yc = $yv\n"
    << "    set uc = $yu\n"
    << "    if $wb lt " << wid << "\n"
    << "      let xnb = $b - $gb\n";
  clamp_to("xnb", "lt", kmin);
  c << "      set b = \"$&xnb\"\n"
    << "      let xng = $gb * 2\n"
    << "      set gb = \"$&xng\"\n"
    << "      let xnw = $wb + 1\n"
    << "      set wb = \"$&xnw\"\n"
    << "    else\n"
    << "      set b = " << kmin << "\n"
    << "    end\n"
    << "    if $kk le " << kmin << "\n"
    << "      set ph = -1\n"
    << "    end\n"
    << "  end\n"
    << "end\n"
    // Narrowing, with the Illinois step on the end kept twice
    << "if $ph0 eq 3\n"
    << "  if $pass eq 1\n"
    << "    set kc = $kk\n"
    << "    set yc = $yv\n"
    << "    set uc = $yu\n"
    << "    if $last eq 1\n"
    << "      let xh = floor(abs($yd) / 2)\n"
    << "      if $yd lt 0\n"
    << "        let xh = 0 - xh\n"
    << "      end\n"
    << "      set yd = \"$&xh\"\n"
    << "    end\n"
    << "    set last = 1\n"
    << "  else\n"
    << "    set kd = $kk\n"
    << "    set yd = $yv\n"
    << "    set ud = $yu\n"
    << "    if $last eq 2\n"
    << "      let xh = floor(abs($yc) / 2)\n"
    << "      if $yc lt 0\n"
    << "        let xh = 0 - xh\n"
    << "      end\n"
    << "      set yc = \"$&xh\"\n"
    << "    end\n"
    << "    set last = 2\n"
    << "  end\n"
    << "end\n"
    << "if $n ge " << budget << "\n"
    << "  if $ph lt 3\n"
    << "    set ph = -1\n"
    << "  end\n"
    << "end\n"
    << "end\n"

    // What the point leaves for the next one
    << "echo \"@ " << id << " ntrials $n\"\n"
    << "repeat " << budget << "\n"
    << "  let xmore = $n lt " << budget << "\n"
    << "  if xmore eq 0\n"
    << "    break\n"
    << "  end\n";
  for (const char* name : {"k", "p"}) c << "  echo \"@ " << id << " " << name << "_$n -1\"\n";
  for (const char* name : {"m", "e", "y", "u"}) c << "  echo \"@ " << id << " " << name << "_$n 0\"\n";
  c << "  let xnn = $n + 1\n"
    << "  set n = \"$&xnn\"\n"
    << "end\n"
    << "echo \"@ " << id << " ph $ph\"\n"
    << "if $ph eq 3\n"
    << "  set vfound = 1\n"
    << "  set kv = $kc\n"
    << "  set av = " << anchor << "\n"
    << "end\n";
  if (sp.capture())
    c << "echo \"@ " << id << " rm $rm\"\n"
      << "echo \"@ " << id << " re $re\"\n"
      << "echo \"@ " << id << " rn $rn\"\n";
  return c.str();
}

}  // namespace arcdelay::chr
