#include "fit/gate.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"

namespace arcdelay::fit {

namespace {

int latch_index(const std::string& latch) {
  if (latch == "dfrbp2") return 0;
  if (latch == "dlhq1") return 1;
  throw Error("unknown latch '" + latch + "' (known: dfrbp2, dlhq1)");
}

bool usable(const sense::GridRow& r, int l) {
  const auto& lr = r.latch[l];
  return r.ring_ok && lr.ok && lr.governing >= 0;
}

}  // namespace

PairFit fit_pair(const std::vector<sense::GridRow>& rows, const std::string& latch, bool all_points) {
  const int l = latch_index(latch);
  PairFit pf;
  pf.latch = latch;
  pf.branchwise = (latch == "dlhq1");
  std::vector<Sample> f, v, b0, b1, f_ho, v_ho, b0_ho, b1_ho;
  for (const auto& r : rows) {
    const bool in_fit = all_points || r.pt.fit;
    auto& fs = in_fit ? f : f_ho;
    auto& vs = in_fit ? v : v_ho;
    auto& s0 = in_fit ? b0 : b0_ho;
    auto& s1 = in_fit ? b1 : b1_ho;
    if (!usable(r, l)) {
      if (in_fit) ++pf.fit_points_missing;
      continue;
    }
    const double p = r.pt.p_mv, n = r.pt.n_mv;
    const auto& lr = r.latch[l];
    fs.push_back({p, n, r.f_mhz, r.pt.id()});
    vs.push_back({p, n, lr.vdr_max_mv, r.pt.id()});
    if (!lr.cens[0]) s0.push_back({p, n, lr.vdr_mv[0], r.pt.id()});
    if (!lr.cens[1]) s1.push_back({p, n, lr.vdr_mv[1], r.pt.id()});
  }
  pf.f = fit_surface(f);
  pf.v = fit_surface(v);
  pf.s_f = recommended_s_f(pf.f.s);
  if (!f_ho.empty()) residuals(pf.f.s, f_ho, &pf.f_rms_ho, &pf.f_max_ho, &pf.f_max_ho_id);
  if (!v_ho.empty()) residuals(pf.v.s, v_ho, &pf.v_rms_ho, &pf.v_max_ho, &pf.v_max_ho_id);
  if (pf.branchwise) {
    // A branch bracketed at fewer than 9 fit-set points has no surface: its points cannot be
    // inverted on it (each such point is a miss of the pair), and it is left out of the max.
    std::vector<Sample>* bs[2] = {&b0, &b1};
    for (int b = 0; b < 2; ++b)
      if (!bs[b]->empty() && bs[b]->size() < 9) {
        pf.branch_note[b] = fmt::format("bracketed at {} fit-set points, fewer than the 9 coefficients", bs[b]->size());
        bs[b]->clear();
      }
    if (b0.empty() && b1.empty()) throw Error("dlhq1: neither branch can be fitted");
    pf.b = fit_branches(b0, b1);
    if (pf.b.b.has0 && !b0_ho.empty()) residuals(pf.b.b.s0, b0_ho, &pf.b_rms_ho[0], &pf.b_max_ho[0], &pf.b_max_ho_id[0]);
    if (pf.b.b.has1 && !b1_ho.empty()) residuals(pf.b.b.s1, b1_ho, &pf.b_rms_ho[1], &pf.b_max_ho[1], &pf.b_max_ho_id[1]);
  }
  return pf;
}

Solution locate_die(const PairFit& pf, const Die& die) {
  if (die.latch != pf.latch)
    throw Error(die.path + ": latch " + die.latch + " but the surfaces are " + pf.latch + "'s");
  return pf.branchwise ? solve(pf.b.b, die.governing, pf.f.s, die.vdr_mv, die.f_mhz, pf.s_f)
                       : solve(pf.v.s, pf.f.s, die.vdr_mv, die.f_mhz, pf.s_f);
}

std::vector<Inversion> invert_rows(const PairFit& pf, const std::vector<sense::GridRow>& rows,
                                   const std::string& which, double bound_mv) {
  const int l = latch_index(pf.latch);
  std::vector<Inversion> out;
  for (const auto& r : rows) {
    if (which == "held-out" && r.pt.fit) continue;
    Inversion inv;
    inv.id = r.pt.id();
    inv.p_true = r.pt.p_mv;
    inv.n_true = r.pt.n_mv;
    if (!usable(r, l)) {
      inv.miss = true;
      inv.why = !r.ring_ok ? "ring failed in the grid"
                           : (!r.latch[l].ok ? "retention failed in the grid" : "V_DR censored: nothing to invert");
      out.push_back(inv);
      continue;
    }
    const auto& lr = r.latch[l];
    Die die;
    die.path = "grid row " + r.pt.id();
    die.ring_cell = "sg13g2_inv_1";
    die.stages = 19;
    die.f_mhz = r.f_mhz;
    die.latch = pf.latch;
    die.vdr_mv = lr.vdr_max_mv;
    die.governing = lr.governing;
    inv.sol = locate_die(pf, die);
    if (!inv.sol.ok) {
      inv.miss = true;
      inv.why = "solve failed: " + inv.sol.error;
    } else {
      inv.err_p = inv.sol.p - inv.p_true;
      inv.err_n = inv.sol.n - inv.n_true;
      if (std::fabs(inv.err_p) > bound_mv || std::fabs(inv.err_n) > bound_mv) {
        inv.miss = true;
        inv.why = fmt::format("error ({:+.3f}, {:+.3f}) mV beyond {} mV", inv.err_p, inv.err_n, bound_mv);
      }
    }
    out.push_back(inv);
  }
  return out;
}

GateResult heldout_gate(const std::vector<sense::GridRow>& rows, double bound_mv,
                        const std::string& latch) {
  GateResult g;
  const auto pf = fit_pair(rows, latch, false);
  g.inversions = invert_rows(pf, rows, "held-out", bound_mv);
  g.points = static_cast<int>(g.inversions.size());
  for (const auto& inv : g.inversions) {
    if (inv.miss) ++g.misses;
    for (double e : {inv.err_p, inv.err_n})
      if (std::isfinite(e) && std::fabs(e) > g.worst_mv) {
        g.worst_mv = std::fabs(e);
        g.worst_id = inv.id;
      }
  }
  // 56 held-out points in the grid, all of them present.
  g.pass = g.misses == 0 && g.points == 56;
  return g;
}

PairFit check_die(const Die& die, const std::vector<sense::GridRow>& rows) {
  // 1. Supply.
  const double vro = sense::grid_vro(rows);
  if (std::fabs(die.v_ro - vro) > 1e-9)
    fail_at(die.path, 0, fmt::format("V_RO {} V is not the grid's {} V", die.v_ro, vro));
  // 2. Calibration of the pair on this grid.
  const int l = latch_index(die.latch);
  const auto g = heldout_gate(rows, 1.0, die.latch);
  if (!g.pass)
    fail_at(die.path, 0,
            fmt::format("the sensor pair {} and ring is not calibrated on this grid: its held-out "
                        "gate (architecture §5.4) misses {} of {} points, largest error {:.3f} mV at {}; "
                        "a die is located only through a pair whose held-out gate passes",
                        die.latch, g.misses, g.points, g.worst_mv, g.worst_id.empty() ? "-" : g.worst_id));
  PairFit pf = fit_pair(rows, die.latch, false);
  // 3. The governing value has a fitted surface.
  bool fitted = false;
  if (pf.branchwise) {
    fitted = die.governing == 0 ? pf.b.b.has0 : pf.b.b.has1;
  } else {
    for (const auto& r : rows)
      if (r.pt.fit && usable(r, l) && r.latch[l].governing == die.governing) fitted = true;
  }
  if (!fitted)
    fail_at(die.path, 0,
            fmt::format("V_DR governed by stored {}: the {} surface is fitted on no point governed by "
                        "stored {}, so the die lies outside the fitted model",
                        die.governing, die.latch, die.governing));
  // 4. Range.
  double fmin = INFINITY, fmax = -INFINITY, vmin = INFINITY, vmax = -INFINITY;
  for (const auto& r : rows) {
    if (!usable(r, l)) continue;
    fmin = std::min(fmin, r.f_mhz);
    fmax = std::max(fmax, r.f_mhz);
    vmin = std::min(vmin, r.latch[l].vdr_max_mv);
    vmax = std::max(vmax, r.latch[l].vdr_max_mv);
  }
  check_in_range(die, fmin, fmax, vmin, vmax);
  return pf;
}

namespace {

std::string coeff_row(const std::string& name, const FitReport& f) {
  std::string s = "| " + name;
  for (double a : f.s.a) s += fmt::format(" | {:.6g}", a);
  return s + " |\n";
}

std::string inv_table(const std::vector<Inversion>& inv) {
  std::ostringstream o;
  o << "| point | true (p, n) mV | solved (p, n) mV | error (p, n) mV | iterations | note |\n"
    << "|---|---|---|---|---|---|\n";
  for (const auto& i : inv) {
    if (!i.sol.ok)
      o << fmt::format("| {} | ({}, {}) | — | — | — | MISS: {} |\n", i.id, i.p_true, i.n_true, i.why);
    else
      o << fmt::format("| {} | ({}, {}) | ({:.3f}, {:.3f}) | ({:+.3f}, {:+.3f}) | {} | {}{} |\n", i.id, i.p_true,
                       i.n_true, i.sol.p, i.sol.n, i.err_p, i.err_n, i.sol.iterations,
                       i.miss ? "MISS " : "", i.sol.note);
  }
  return o.str();
}

void worst(const std::vector<Inversion>& inv, double* w, std::string* id, int* misses) {
  *w = 0;
  *misses = 0;
  for (const auto& i : inv) {
    if (i.miss) ++*misses;
    for (double e : {i.err_p, i.err_n})
      if (std::isfinite(e) && std::fabs(e) > *w) {
        *w = std::fabs(e);
        *id = i.id;
      }
  }
}

}  // namespace

std::string fit_report(const std::vector<sense::GridRow>& rows, const std::string& grid_path,
                       const std::string& run_line, std::vector<std::string>* dlhq1_misses) {
  std::ostringstream o;
  const auto d = fit_pair(rows, "dfrbp2", false);
  const auto q = fit_pair(rows, "dlhq1", false);
  o << "# Surfaces and inversion: the fits of architecture §5\n\n"
    << "Generated by `arcdelay fit` (src/fit/) from " << grid_path << "; do not edit. " << run_line << "\n\n"
    << "## 1. Model\n\n"
    << "With p = ΔV_TH,p and n = ΔV_TH,n in mV, each sensor value is fitted by the biquadratic\n\n"
    << "    S(p, n) = a1 p² + a2 n² + a3 p² n² + a4 p² n + a5 p n² + a6 p n + a7 p + a8 n + a9      (3), (4)\n\n"
    << "(k1…k9 for V_DR in mV, c1…c9 for F in MHz) by least squares (column-pivoting QR) on the 25\n"
    << "fit-set points; the 56 held-out points are never used in a fit. The Newton solve inverts\n"
    << "(V_DR*, F*) with s_F = |∇F̂(0, 0)| (MHz/mV).\n\n"
    << "## 2. Coefficients\n\n"
    << "| surface | a1 | a2 | a3 | a4 | a5 | a6 | a7 | a8 | a9 |\n|---|---|---|---|---|---|---|---|---|---|\n"
    << coeff_row("F (MHz)", d.f) << coeff_row("V_DR dfrbp_2 (mV)", d.v) << coeff_row("V_DR dlhq_1, across the kink (mV)", q.v);
  if (q.b.b.has0) o << coeff_row("V_DR,0 dlhq_1 (mV)", q.b.f0);
  if (q.b.b.has1) o << coeff_row("V_DR,1 dlhq_1 (mV)", q.b.f1);
  o << "\n## 3. Residuals\n\n"
    << "| surface | points (fit) | RMS fit | largest fit (where) | RMS held-out | largest held-out (where) |\n"
    << "|---|---|---|---|---|---|\n"
    << fmt::format("| F (MHz) | {} | {:.3g} | {:.3g} ({}) | {:.3g} | {:.3g} ({}) |\n", d.f.n_fit, d.f.rms_fit, d.f.max_fit,
                   d.f.max_fit_id, d.f_rms_ho, d.f_max_ho, d.f_max_ho_id)
    << fmt::format("| V_DR dfrbp_2 (mV) | {} | {:.3g} | {:.3g} ({}) | {:.3g} | {:.3g} ({}) |\n", d.v.n_fit, d.v.rms_fit,
                   d.v.max_fit, d.v.max_fit_id, d.v_rms_ho, d.v_max_ho, d.v_max_ho_id)
    << fmt::format("| V_DR dlhq_1 across the kink (mV) | {} | {:.3g} | {:.3g} ({}) | {:.3g} | {:.3g} ({}) |\n", q.v.n_fit,
                   q.v.rms_fit, q.v.max_fit, q.v.max_fit_id, q.v_rms_ho, q.v_max_ho, q.v_max_ho_id);
  for (int b = 0; b < 2; ++b) {
    if (!q.b.b.has(b)) {
      o << fmt::format("| V_DR,{} dlhq_1 (mV) | 0 | — | no surface: {} | — | — |\n", b,
                       q.branch_note[b].empty() ? "censored everywhere" : q.branch_note[b]);
      continue;
    }
    const auto& fr = b ? q.b.f1 : q.b.f0;
    o << fmt::format("| V_DR,{} dlhq_1 (mV) | {} | {:.3g} | {:.3g} ({}) | {:.3g} | {:.3g} ({}) |\n", b, fr.n_fit,
                     fr.rms_fit, fr.max_fit, fr.max_fit_id, q.b_rms_ho[b], q.b_max_ho[b], q.b_max_ho_id[b]);
  }
  // The paper's claim, recomputed (§5.3): fit on all 81 and invert each.
  const auto all = fit_pair(rows, "dfrbp2", true);
  const auto inv_all = invert_rows(all, rows, "all", 1.0);
  double w_all = 0;
  std::string w_all_id;
  int m_all = 0;
  worst(inv_all, &w_all, &w_all_id, &m_all);
  int failed_all = 0;
  for (const auto& i : inv_all)
    if (!i.sol.ok) ++failed_all;
  o << "\n## 4. The paper's claim, recomputed (§5.3)\n\n"
    << "Fit on all 81 points and invert each of them (dfrbp_2 master and ring). Compared, not adopted;\n"
    << "it gates nothing.\n\n"
    << "| | largest error (mV) | where | solves failed | paper |\n|---|---|---|---|---|\n"
    << fmt::format("| all 81 points | {:.4f} | {} | {} | ±0.25 mV over ±20 mV |\n", w_all, w_all_id, failed_all);
  // The gate.
  const auto g = heldout_gate(rows);
  o << "\n## 5. The held-out gate (§5.4): dfrbp_2 master and ring\n\n"
    << fmt::format("Fit on the 25, invert the {} held-out points: {} miss(es); largest error {:.4f} mV at {}. "
                   "Bound 1 mV in each axis. Gate: **{}**.\n\n",
                   g.points, g.misses, g.worst_mv, g.worst_id, g.pass ? "PASS" : "FAIL")
    << inv_table(g.inversions);
  // dlhq_1: reported; its misses stand on the pending list.
  const auto iq = invert_rows(q, rows, "held-out", 1.0);
  double wq = 0;
  std::string wq_id;
  int mq = 0;
  worst(iq, &wq, &wq_id, &mq);
  o << "\n## 6. dlhq_1 and ring, branch-wise (reported; misses stand in signoff/pending)\n\n"
    << fmt::format("{} held-out points: {} miss(es); largest error {:.4f} mV at {}.\n\n", iq.size(), mq, wq, wq_id)
    << inv_table(iq);
  if (dlhq1_misses)
    for (const auto& i : iq)
      if (i.miss) dlhq1_misses->push_back(i.id + ": " + i.why);
  return o.str();
}

}  // namespace arcdelay::fit
