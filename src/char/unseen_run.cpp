// The unseen-point gate's runs (architecture §8.2): the fixed sample at each default die's
// estimated point and at its true offsets, judged by eq. (U1), with the sensitivity of eq. (U2).
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "char/constraint.h"
#include "char/unseen.h"
#include "common/error.h"
#include "liberty/lookup.h"
#include "liberty/read_tables.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace arcdelay::chr {

namespace {

const char* const kClasses[] = {"setup", "hold", "recovery", "removal", "pulse"};
const char* const kDelayTables[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// The table's value at a grid point (i, j) (a 1-D table: index i), in Liberty units; NaN where
// the table or the point is missing.
double at_point(const liberty::Table* t, size_t i, size_t j) {
  if (!t) return NAN;
  if (t->index_2.empty()) return i < t->values.at(0).size() ? t->values[0][i] : NAN;
  return i < t->values.size() && j < t->values[i].size() ? t->values[i][j] : NAN;
}

const liberty::Table* table_of(const liberty::CellData& cd, const std::string& arc, const std::string& name) {
  for (const auto& [k, a] : cd.arcs)
    if (k.str() == arc) {
      auto it = a.tables.find(name);
      return it == a.tables.end() ? nullptr : &it->second;
    }
  return nullptr;
}

}  // namespace

UnseenSample unseen_sample(const std::vector<liberty::Skeleton>& cells) {
  UnseenSample s;
  // Delay arcs: for each kind, the arc of the library with the fewest side states (ties: cell
  // order, then skeleton order); then, for each cell that has none yet, its arc with the fewest.
  struct Cand {
    std::string arc, cell, kind;
    size_t sides;
  };
  std::vector<Cand> arcs;
  for (const auto& sk : cells)
    for (const auto& p : plan_arcs(sk)) {
      const std::string& t = p.key.timing_type;
      const std::string kind = t == "combinational" ? "combinational"
                               : (t == "clear" || t == "preset") ? "clear" : "edge";
      arcs.push_back({p.key.str(), sk.cell, kind, p.side_states.size()});
    }
  auto fewest = [](const std::vector<const Cand*>& v) {
    const Cand* best = nullptr;
    for (const Cand* c : v)
      if (!best || c->sides < best->sides) best = c;
    return best;
  };
  std::set<std::string> covered;
  for (const char* kind : {"combinational", "edge", "clear"}) {
    std::vector<const Cand*> v;
    for (const auto& c : arcs)
      if (c.kind == kind) v.push_back(&c);
    if (const Cand* b = fewest(v)) {
      s.delay_arcs.insert(b->arc);
      covered.insert(b->cell);
    }
  }
  for (const auto& sk : cells) {
    if (covered.count(sk.cell)) continue;
    std::vector<const Cand*> v;
    for (const auto& c : arcs)
      if (c.cell == sk.cell) v.push_back(&c);
    if (const Cand* b = fewest(v)) s.delay_arcs.insert(b->arc);
  }
  // Constraints: the classes in order of scarcity (recovery, removal, setup, hold, pulse); each
  // from a cell that has not given one yet where there is one, then the fewest side states of the
  // rise_constraint, then cell order.
  std::set<std::string> used;
  for (const char* cls : {"recovery", "removal", "setup", "hold", "pulse"}) {
    std::string pick, pick_cell;
    size_t pick_sides = 0;
    bool pick_fresh = false;
    for (const auto& sk : cells)
      for (const auto& cp : plan_constraints(sk)) {
        if (cp.kind != cls || std::find(cp.edges.begin(), cp.edges.end(), true) == cp.edges.end()) continue;
        const bool fresh = !used.count(sk.cell);
        const size_t n = cp.sides(true).size();
        if (pick.empty() || (fresh && !pick_fresh) || (fresh == pick_fresh && n < pick_sides)) {
          pick = cp.key.str();
          pick_cell = sk.cell;
          pick_sides = n;
          pick_fresh = fresh;
        }
      }
    if (pick.empty()) continue;
    s.constraint_by_class[cls] = pick;
    used.insert(pick_cell);
  }
  return s;
}

UnseenRun run_unseen_gate(const std::vector<liberty::Skeleton>& cells, const liberty::Header& hdr,
                          const spice::KitPaths& kit, const std::vector<UnseenDie>& dies,
                          const UnseenOptions& opt, const std::string& run_line) {
  if (dies.empty()) throw Error("unseen-point gate: no die");
  const auto& tmpl = hdr.templates.at("TIMING_DELAY_7x7ds1");
  const double ts = hdr.time_scale();
  const UnseenSample smp = unseen_sample(cells);
  const double g_slew = tmpl.index_1.at(smp.gi), g_load = tmpl.index_2.at(smp.gj);
  const double o_slew = (tmpl.index_1.at(smp.oi) + tmpl.index_1.at(smp.oi + 1)) / 2;
  const double o_load = (tmpl.index_2.at(smp.oj) + tmpl.index_2.at(smp.oj + 1)) / 2;
  const std::string g_text = fmt::format("grid ({:g} ns, {:g} pF)", g_slew, g_load);
  const std::string o_text = fmt::format("off-grid ({:g} ns, {:g} pF)", o_slew, o_load);
  std::set<std::string> sampled_constraints;
  for (const auto& [k, a] : smp.constraint_by_class) sampled_constraints.insert(a);

  UnseenRun run;
  std::vector<UnseenValue> values;
  // Values at each die's estimate, for the sensitivity plane: key -> (die, value in s).
  std::map<std::string, std::vector<std::pair<std::string, double>>> at_estimate;
  std::map<std::string, std::string> what;  // key -> "cell arc table point"

  for (const auto& d : dies) {
    for (const auto& sk : cells) {
      std::vector<std::string> arcs;
      for (const auto& p : plan_arcs(sk))
        if (smp.delay_arcs.count(p.key.str())) arcs.push_back(p.key.str());
      for (const auto& cp : plan_constraints(sk))
        if (sampled_constraints.count(cp.key.str())) arcs.push_back(cp.key.str());
      if (arcs.empty()) continue;
      CharOptions base;
      base.workers = opt.workers;
      base.build_dir = opt.build_dir;
      base.arcs = arcs;
      base.caps = false;
      base.tables = {"rise_constraint"};
      base.cpoints = {{static_cast<int>(smp.ci), static_cast<int>(smp.cj)}};
      base.progress = false;
      CharOptions est = base, tru = base;
      est.corner = "unseen-" + d.name + "-estimate";
      est.shift = {d.est_p * 1e-3, d.est_n * 1e-3};
      est.points = {{static_cast<int>(smp.oi), static_cast<int>(smp.oj)},
                    {static_cast<int>(smp.oi), static_cast<int>(smp.oj + 1)},
                    {static_cast<int>(smp.oi + 1), static_cast<int>(smp.oj)},
                    {static_cast<int>(smp.oi + 1), static_cast<int>(smp.oj + 1)},
                    {static_cast<int>(smp.gi), static_cast<int>(smp.gj)}};
      tru.corner = "unseen-" + d.name + "-true";
      tru.shift = {d.true_p * 1e-3, d.true_n * 1e-3};
      tru.index_1_ns = {g_slew, o_slew};
      tru.index_2_pf = {g_load, o_load};
      tru.points = {{0, 0}, {1, 1}};
      const json se = characterise_cell(sk, hdr, kit, est);
      const json st = characterise_cell(sk, hdr, kit, tru);
      for (const json* s : {&se, &st}) {
        run.cpu_s += s->at("cpu_seconds").get<double>();
        for (const auto& [kind, c] : s->at("cost").items()) run.transients += c.value("transients", 0L);
      }
      std::vector<std::string> miss_e, miss_t;
      const auto ce = cell_data_from_store(se, hdr, &miss_e, nullptr, true);
      const auto ct = cell_data_from_store(st, hdr, &miss_t, nullptr, true);
      auto why_of = [](const std::vector<std::string>& m, const std::string& arc) {
        for (const auto& x : m)
          if (x.rfind(arc, 0) == 0) return x;
        return std::string();
      };
      for (const auto& p : plan_arcs(sk)) {
        const std::string arc = p.key.str();
        if (!smp.delay_arcs.count(arc)) continue;
        for (const char* tn : kDelayTables) {
          const liberty::Table* te = table_of(ce, arc, tn);
          const liberty::Table* tt = table_of(ct, arc, tn);
          if (!te && !tt && p.kind == "clear") continue;  // a clear has one output edge
          for (int which = 0; which < 2; ++which) {
            UnseenValue v;
            v.die = d.name;
            v.cell = sk.cell;
            v.arc = arc;
            v.table = tn;
            v.point = which == 0 ? g_text : o_text;
            if (te) {
              const double x = which == 0 ? at_point(te, smp.gi, smp.gj) : liberty::lookup(*te, o_slew, o_load);
              v.estimate_s = x * ts;
            }
            if (tt) v.truth_s = at_point(tt, which == 0 ? 0 : 1, which == 0 ? 0 : 1) * ts;
            if (!std::isfinite(v.estimate_s)) v.why = why_of(miss_e, arc);
            else if (!std::isfinite(v.truth_s)) v.why = why_of(miss_t, arc);
            if (!te) v.why = "no " + std::string(tn) + " table at the estimate";
            values.push_back(v);
            const std::string key = arc + " " + tn + " " + v.point;
            what[key] = key;
            at_estimate[key].push_back({d.name, v.estimate_s});
          }
        }
      }
      for (const auto& cp : plan_constraints(sk)) {
        if (!sampled_constraints.count(cp.key.str())) continue;
        const std::string arc = cp.key.str();
        UnseenValue v;
        v.die = d.name;
        v.cell = sk.cell;
        v.arc = arc;
        v.table = "rise_constraint";
        v.constraint = true;
        v.point = cp.kind == "pulse" ? fmt::format("index_1[{}]", smp.ci)
                                     : fmt::format("(index_1[{}], index_2[{}])", smp.ci, smp.cj);
        v.estimate_s = at_point(table_of(ce, arc, "rise_constraint"), smp.ci, smp.cj) * ts;
        v.truth_s = at_point(table_of(ct, arc, "rise_constraint"), smp.ci, smp.cj) * ts;
        if (!std::isfinite(v.estimate_s)) v.why = why_of(miss_e, arc);
        else if (!std::isfinite(v.truth_s)) v.why = why_of(miss_t, arc);
        values.push_back(v);
        const std::string key = arc + " rise_constraint " + v.point;
        what[key] = key;
        at_estimate[key].push_back({d.name, v.estimate_s});
      }
    }
  }
  run.verdict = judge_unseen(values);

  // Sensitivity (eq. U2): the committed typ tables at (0, 0) and the three estimates.
  std::ostringstream sens;
  if (!opt.typ_lib.empty()) {
    const auto typ = liberty::read_library_tables(opt.typ_lib);
    struct Row { std::string key; Sensitivity s; double bound_pct; };
    std::vector<Row> rows;
    for (const auto& [key, ests] : at_estimate) {
      // key: "ARC TABLE POINT..."
      const std::string arc = key.substr(0, key.find(' '));
      const std::string rest = key.substr(key.find(' ') + 1);
      const std::string tn = rest.substr(0, rest.find(' '));
      const std::string cell = arc.substr(0, arc.find('/'));
      auto cit = typ.find(cell);
      if (cit == typ.end()) continue;
      const liberty::Table* t = table_of(cit->second, arc, tn);
      if (!t) continue;
      double v0 = NAN;
      if (tn == "rise_constraint") v0 = at_point(t, smp.ci, smp.cj);
      else if (rest.find("off-grid") != std::string::npos) v0 = liberty::lookup(*t, o_slew, o_load);
      else v0 = at_point(t, smp.gi, smp.gj);
      std::vector<std::pair<std::pair<double, double>, double>> pts = {{{0, 0}, v0 * ts}};
      bool all = std::isfinite(v0);
      for (const auto& [die, x] : ests) {
        const auto it = std::find_if(dies.begin(), dies.end(), [&](const UnseenDie& u) { return u.name == die; });
        pts.push_back({{it->est_p, it->est_n}, x});
        all = all && std::isfinite(x);
      }
      if (!all || pts.size() < 3) continue;
      Row r{key, fit_sensitivity(pts), 0};
      const bool cons = tn == "rise_constraint";
      r.bound_pct = cons ? 100 * 5e-12 / std::fabs(r.s.v0) : std::max(5.0, 100 * 2e-12 / std::fabs(r.s.v0));
      rows.push_back(r);
    }
    std::sort(rows.begin(), rows.end(), [](const Row& a, const Row& b) {
      const double sa = std::max(std::fabs(a.s.a_pct_per_mv), std::fabs(a.s.b_pct_per_mv));
      const double sb = std::max(std::fabs(b.s.a_pct_per_mv), std::fabs(b.s.b_pct_per_mv));
      if (sa != sb) return sa > sb;
      return a.key < b.key;
    });
    sens << "| table and point | value at (0, 0) (ps) | a (% per mV of ΔV_TH,p) | b (% per mV of ΔV_TH,n) | bound (%) | location error to miss in p (mV) | in n (mV) |\n"
         << "|---|---|---|---|---|---|---|\n";
    for (size_t k = 0; k < rows.size() && k < 5; ++k) {
      const auto& r = rows[k];
      sens << fmt::format("| {} | {:.3f} | {:+.4f} | {:+.4f} | {:.2f} | {:.1f} | {:.1f} |\n", r.key, r.s.v0 * 1e12,
                          r.s.a_pct_per_mv, r.s.b_pct_per_mv, r.bound_pct, r.bound_pct / std::fabs(r.s.a_pct_per_mv),
                          r.bound_pct / std::fabs(r.s.b_pct_per_mv));
    }
    if (rows.empty()) sens << "| (no table with values at every offset) | | | | | | |\n";
  }

  std::ostringstream o;
  o << "# Unseen-point gate: tables at each die's estimated point against direct runs at its true offsets\n\n"
    << "Generated by `arcdelay unseen-gate` (src/char/unseen_run.cpp); do not edit. " << run_line << "\n\n"
    << "## 1. Sample\n\n"
    << "Delay and slew tables: for each kind of delay arc (combinational, edge, clear or preset) the arc of the\n"
    << "library with the fewest side states, then for each cell without one its arc with the fewest; every table\n"
    << "at the grid point G and at the point O, off the grid in both axes. At the estimate, O is the bilinear\n"
    << "interpolation (eq. L1) of the four grid points around it. Constraints: one point a class, each from a cell\n"
    << "that has not given one where there is one, its bisection (the characteriser's bracket, proved at both ends)\n"
    << "re-run at the true offsets. Bounds (eq. U1): delay and slew within 5 % or 2 ps, whichever is larger;\n"
    << "constraints within 5 ps.\n\n"
    << "| part | sample |\n|---|---|\n"
    << "| G | " << g_text << " |\n| O | " << o_text << " |\n";
  for (const auto& a : smp.delay_arcs) o << "| delay arc | " << a << " |\n";
  for (const auto& [cls, arc] : smp.constraint_by_class)
    o << "| " << cls << " | " << arc << " rise_constraint at (index_1[" << smp.ci << "]"
      << (cls == "pulse" ? "" : fmt::format(", index_2[{}]", smp.cj)) << ") |\n";
  for (const char* c : kClasses)
    if (!smp.constraint_by_class.count(c)) o << "| " << c << " | no cell of the sample has this class |\n";
  o << "\n## 2. Dies\n\n| die | estimated (p, n) (mV) | true (p, n) (mV) | location error (p, n) (mV) |\n|---|---|---|---|\n";
  for (const auto& d : dies)
    o << fmt::format("| {} | ({:+.3f}, {:+.3f}) | ({:+.3f}, {:+.3f}) | ({:+.3f}, {:+.3f}) |\n", d.name, d.est_p, d.est_n,
                     d.true_p, d.true_n, d.est_p - d.true_p, d.est_n - d.true_n);
  o << fmt::format("\n## 3. Verdict\n\n{} values, {} misses: {}. Largest use of its bound: {:.3f} ({}).\n\n",
                   run.verdict.values, run.verdict.misses, run.verdict.pass ? "PASS" : "FAIL", run.verdict.worst_use,
                   run.verdict.worst);
  if (run.verdict.misses) {
    o << "Misses:\n\n";
    for (const auto& j : run.verdict.judged)
      if (j.miss) o << "- " << j.line << "\n";
    o << "\n";
  }
  o << "## 4. What the gate can see\n\n"
    << "A threshold shift of ±20 mV moves a delay by a few per cent, so the 5 % bound cannot detect a location error;\n"
    << "the held-out inversion gate does that. The gate holds the tables, their interpolation and the DELVTO\n"
    << "characterisation against direct runs. The most sensitive sampled tables, by the plane of eq. (U2),\n"
    << "v(p, n) = v0 (1 + a p + b n), fitted to the committed typ table (0, 0) and the values at the estimates:\n\n"
    << sens.str()
    << "\nThe last two columns give the location error, in one axis, at which the table's own change would reach its bound.\n\n";
  o << fmt::format("## 5. Cost\n\n{} transients, {:.0f} s of ngspice CPU.\n\n## 6. Every value\n\n", run.transients, run.cpu_s)
    << "| die | arc | table | point | table at estimate (ps) | direct run (ps) | error (ps) | allowed (ps) | verdict |\n"
    << "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& j : run.verdict.judged)
    o << fmt::format("| {} | {} | {} | {} | {:.3f} | {:.3f} | {:+.3f} | {:.3f} | {} |\n", j.v.die, j.v.arc, j.v.table, j.v.point,
                     j.v.estimate_s * 1e12, j.v.truth_s * 1e12, j.error_s * 1e12, j.allowed_s * 1e12, j.miss ? "miss" : "pass");
  run.report = o.str();
  return run;
}

}  // namespace arcdelay::chr
