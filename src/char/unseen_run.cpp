#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "char/characterise.h"
#include "char/unseen.h"
#include "common/error.h"
#include "liberty/read_tables.h"
#include "spice/deck.h"

using nlohmann::json;

namespace arcdelay::chr {

namespace {

struct Cost {
  long transients = 0, uncounted = 0;
  double cpu_s = 0;
  void add(const json& store) {
    cpu_s += store.at("cpu_seconds").get<double>();
    const json& c = store.at("cost").at("constraint");
    transients += c.value("transients", 0L);
    uncounted += c.value("points_without_count", 0L);
  }
};

// The picked groups of one cell simulated on its twin at (p, n) mV, on the sample axes.
json twin_run(const liberty::Skeleton& sk, const liberty::Header& hdr, const spice::KitPaths& kit,
              const std::map<std::string, spice::Subckt>& subckts, const std::vector<const UnseenPick*>& picks,
              double p_mv, double n_mv, const std::string& tag, const std::vector<double>& axis_1,
              const std::vector<double>& axis_2, const std::vector<std::pair<int, int>>& points,
              const UnseenOptions& opt) {
  CharOptions o;
  o.corner = tag;
  o.build_dir = opt.build_dir;
  o.workers = opt.workers;
  o.caps = false;
  o.constraint_index_1_ns = axis_1;
  o.constraint_index_2_ns = axis_2;
  o.cpoints = points;
  for (const auto* pk : picks) {
    o.arcs.push_back(pk->arc);
    o.constraint_table[pk->arc] = pk->table;
  }
  o.netlist = spice::twin_subckt(subckts.at(sk.cell), spice::flatten_cell(subckts, sk.cell),
                                 spice::Shift{p_mv * 1e-3, n_mv * 1e-3});
  return characterise_cell(sk, hdr, kit, o);
}

std::string point_text(bool grid, bool pulse, const UnseenPoints& p) {
  const double x1 = grid ? p.g1 : p.o1, x2 = grid ? p.g2 : p.o2;
  return pulse ? fmt::format("{} {:g} ns", grid ? "grid" : "off-grid", x1)
               : fmt::format("{} ({:g}, {:g}) ns", grid ? "grid" : "off-grid", x1, x2);
}

}  // namespace

UnseenRun run_unseen_gate(const std::vector<liberty::Skeleton>& cells, const liberty::Header& hdr,
                          const spice::KitPaths& kit, const std::vector<UnseenLibrary>& libraries,
                          const UnseenOptions& opt, const std::string& run_line) {
  if (libraries.empty()) throw Error("unseen-point gate: no library");
  const double ts = hdr.time_scale();
  const UnseenPoints two = unseen_points(hdr.templates.at("CONSTRAINT_4x4"));
  const UnseenPoints one = unseen_points(hdr.templates.at("mpw_CONSTRAINT_4x4"));
  // One twin run a cell takes every picked group on one pair of axes.
  if (one.g1 != two.g1 || one.o1 != two.o1)
    throw Error(hdr.source + ": CONSTRAINT_4x4 and mpw_CONSTRAINT_4x4 differ on index_1");
  const auto subckts = spice::read_subckts(kit.stdcell_spice);
  std::map<std::string, liberty::CellData> typ;
  if (!opt.typ_lib.empty()) typ = liberty::read_library_tables(opt.typ_lib);

  UnseenRun run;
  Cost judged_cost, sens_cost;
  std::vector<UnseenValue> values;
  std::ostringstream sample;
  std::vector<TableChange> changes;
  struct Source {
    const UnseenLibrary* lib;
    const liberty::Skeleton* sk;
    const UnseenPick* pick;
    double est_s, truth_s;
  };
  std::vector<Source> sources;
  std::vector<std::vector<UnseenPick>> picks_of(libraries.size());
  std::vector<std::set<std::string>> not_carried_of(libraries.size());

  for (size_t l = 0; l < libraries.size(); ++l) {
    const auto& L = libraries[l];
    not_carried_of[l] = groups_not_carried(cells, L);
    auto skipped = L.left_out;
    skipped.insert(not_carried_of[l].begin(), not_carried_of[l].end());
    picks_of[l] = unseen_sample(cells, skipped);
    const auto& picks = picks_of[l];
    const auto written = liberty::read_library_tables(L.path);
    for (const auto& sk : cells) {
      std::vector<const UnseenPick*> mine;
      for (const auto& pk : picks)
        if (pk.cell == sk.cell) mine.push_back(&pk);
      if (mine.empty()) continue;
      const json store = twin_run(sk, hdr, kit, subckts, mine, L.true_p, L.true_n, "unseen-" + L.die,
                                  {two.g1, two.o1}, {two.g2, two.o2}, {{0, 0}, {1, 1}}, opt);
      judged_cost.add(store);
      auto wit = written.find(sk.cell);
      const liberty::CellData* wcell = wit == written.end() ? nullptr : &wit->second;
      for (const auto* pk : mine) {
        const bool pulse = pk->kind == "pulse";
        const UnseenPoints& pts = pulse ? one : two;
        for (const bool grid : {true, false}) {
          UnseenValue v;
          v.die = L.die;
          v.cell = sk.cell;
          v.arc = pk->arc;
          v.table = pk->table;
          v.point = point_text(grid, pulse, pts);
          std::string why_e, why_t;
          v.estimate_s = library_value(wcell, pk->arc, pk->table, grid ? pts.g1 : pts.o1, grid ? pts.g2 : pts.o2,
                                       grid, &why_e) * ts;
          const int k = grid ? 0 : 1;
          v.truth_s = truth_from_store(store, pk->arc, pk->table, k, pulse ? 0 : k, &why_t);
          v.why = !std::isfinite(v.estimate_s) ? L.path + ": " + why_e : why_t;
          values.push_back(v);
          if (grid) {
            std::string why;
            const liberty::CellData* tcell = typ.count(sk.cell) ? &typ.at(sk.cell) : nullptr;
            TableChange c;
            c.key = fmt::format("{} {} at {}", pk->arc, pk->table, v.point);
            c.typ_s = tcell ? library_value(tcell, pk->arc, pk->table, pts.g1, pts.g2, true, &why) * ts : NAN;
            c.die_s = v.estimate_s;
            c.distance_mv = std::hypot(L.est_p, L.est_n);
            changes.push_back(c);
            sources.push_back({&L, &sk, pk, v.estimate_s, v.truth_s});
          }
        }
      }
    }
  }
  run.verdict = judge_unseen(values);

  // Sensitivity: the most sensitive table at G, its plane (eq. U1) through the typ library at
  // (0, 0), each library's estimate, each judged twin run and the further dies' twin runs.
  std::ostringstream sens;
  const int best = most_sensitive(changes);
  if (best < 0) {
    sens << "No sampled table has a value in both the typ library and a die library, so no plane was fitted.\n";
  } else {
    const Source& src = sources[best];
    const UnseenPick& pk = *src.pick;
    const bool pulse = pk.kind == "pulse";
    const UnseenPoints& pts = pulse ? one : two;
    std::vector<std::pair<std::pair<double, double>, double>> samples;
    std::ostringstream rows;
    auto add = [&](const std::string& what, double p, double n, double v) {
      rows << fmt::format("| {} | ({:+.3f}, {:+.3f}) | {} |\n", what, p, n,
                          std::isfinite(v) ? fmt::format("{:.3f}", v * 1e12) : std::string("failed"));
      if (std::isfinite(v)) samples.push_back({{p, n}, v});
    };
    add("typ library", 0, 0, changes[best].typ_s);
    for (const auto& s : sources)
      if (s.pick->arc == pk.arc && s.pick->table == pk.table) {
        add(s.lib->die + " library, at its estimate", s.lib->est_p, s.lib->est_n, s.est_s);
        add(s.lib->die + " twin, at its true offsets (judged)", s.lib->true_p, s.lib->true_n, s.truth_s);
      }
    for (const auto& [die, pn] : opt.extra_dies) {
      const bool judged = std::any_of(sources.begin(), sources.end(), [&](const Source& s) {
        return s.lib->die == die && s.pick->arc == pk.arc && s.pick->table == pk.table;
      });
      if (judged) continue;
      const json store = twin_run(*src.sk, hdr, kit, subckts, {&pk}, pn.first, pn.second, "unseen-sensitivity-" + die,
                                  {pts.g1}, {pts.g2}, {{0, 0}}, opt);
      sens_cost.add(store);
      std::string why;
      add(die + " twin, at its true offsets (not judged)", pn.first, pn.second,
          truth_from_store(store, pk.arc, pk.table, 0, 0, &why));
    }
    sens << fmt::format("The table whose value at G moves most between the typ library and a die library, per mV of "
                        "the die's estimated point, is {} ({:.3f} ps at typ, {:.3f} ps at the die).\n\n",
                        changes[best].key, changes[best].typ_s * 1e12, changes[best].die_s * 1e12)
         << "| source | (ΔV_TH,p, ΔV_TH,n) (mV) | value (ps) |\n|---|---|---|\n"
         << rows.str() << "\n";
    try {
      const Sensitivity s = fit_sensitivity(samples);
      const double a = s.a_s_per_mv * 1e12, b = s.b_s_per_mv * 1e12, bound = kUnseenBoundS * 1e12;
      sens << "The plane v = v0 + a·p + b·n through these values:\n\n"
           << "| v0 (ps) | a (ps per mV of ΔV_TH,p) | b (ps per mV of ΔV_TH,n) | location error to miss 5 ps, in p alone (mV) | in n alone (mV) | along the gradient (mV) |\n"
           << "|---|---|---|---|---|---|\n"
           << fmt::format("| {:.3f} | {:+.4f} | {:+.4f} | {:.1f} | {:.1f} | {:.1f} |\n\n", s.v0_s * 1e12, a, b,
                          bound / std::fabs(a), bound / std::fabs(b), bound / std::hypot(a, b));
    } catch (const Error& e) {
      sens << "No plane: " << e.what() << ".\n\n";
    }
  }
  run.transients = judged_cost.transients + sens_cost.transients;
  run.cpu_s = judged_cost.cpu_s + sens_cost.cpu_s;

  std::ostringstream o;
  o << "# Unseen-point gate: constraint tables of the written die libraries against the twins\n\n"
    << "Generated by `arcdelay unseen-gate` (src/char/unseen_run.cpp); do not edit. " << run_line << "\n\n"
    << "## 1. Sample\n\n"
    << "For each cell and each constraint class of its skeleton, one timing group that the library does not\n"
    << "leave out (signoff/pending) and, in a library of some groups, carries, the one with the fewest side\n"
    << "states, ties in skeleton order. Its table is\n"
    << "rise_constraint, or fall_constraint where the group has none. Two points a table:\n\n"
    << "| point | CONSTRAINT_4x4 (constrained, related slew) | mpw_CONSTRAINT_4x4 (slew) |\n|---|---|---|\n"
    << fmt::format("| G, on the grid | ({:g}, {:g}) ns | {:g} ns |\n", two.g1, two.g2, one.g1)
    << fmt::format("| O, the centre of the first interval | ({:g}, {:g}) ns | {:g} ns |\n\n", two.o1, two.o2, one.o1)
    << "The estimate is the library's entry at G and its interpolation (eq. L1) at O. The truth is the\n"
    << "characteriser's search in every side state (and history) of the group, the larger value taken, on the\n"
    << "series-gate twin at the die's true offsets with no DELVTO alter. Bound: 5 ps.\n\n";
  for (size_t l = 0; l < libraries.size(); ++l) {
    const auto& L = libraries[l];
    o << "| " << L.die << ": cell | class | timing group | table | side states |\n|---|---|---|---|---|\n";
    for (const auto& pk : picks_of[l])
      o << fmt::format("| {} | {} | {} | {} | {} |\n", pk.cell, pk.kind, pk.arc, pk.table, pk.sides);
    o << "\n";
    if (!L.left_out.empty()) {
      o << "Groups left out of " << L.path << ", so not sampled:\n\n";
      for (const auto& g : L.left_out) o << "- " << g << "\n";
      o << "\n";
    }
    if (!not_carried_of[l].empty())
      o << L.path << " carries only the timing groups its leading comment lists, so " << not_carried_of[l].size()
        << " constraint groups of its cells are not sampled.\n\n";
  }
  o << "## 2. Libraries and dies\n\n"
    << "| die | library | estimated (p, n) (mV) | true (p, n) (mV) |\n|---|---|---|---|\n";
  for (const auto& L : libraries)
    o << fmt::format("| {} | {} | ({:+.3f}, {:+.3f}) | ({:+.3f}, {:+.3f}) |\n", L.die, L.path, L.est_p, L.est_n,
                     L.true_p, L.true_n);
  o << fmt::format("\n## 3. Verdict\n\n{} values, {} misses: {}. Largest use of the bound: {:.3f} ({}).\n\n",
                   run.verdict.values, run.verdict.misses, run.verdict.pass ? "PASS" : "FAIL", run.verdict.worst_use,
                   run.verdict.worst.empty() ? "none" : run.verdict.worst);
  if (run.verdict.misses) {
    o << "Misses:\n\n";
    for (const auto& j : run.verdict.judged)
      if (j.miss) o << "- " << j.line << "\n";
    o << "\n";
  }
  o << "## 4. Sensitivity\n\n" << sens.str();
  const long over = run.transients - opt.transient_budget;
  o << "## 5. Cost\n\n"
    << "| runs | transients | ngspice CPU (s) | points without a count |\n|---|---|---|---|\n"
    << fmt::format("| judged sample | {} | {:.0f} | {} |\n", judged_cost.transients, judged_cost.cpu_s, judged_cost.uncounted)
    << fmt::format("| sensitivity | {} | {:.0f} | {} |\n", sens_cost.transients, sens_cost.cpu_s, sens_cost.uncounted)
    << fmt::format("| whole gate | {} | {:.0f} | {} |\n\n", run.transients, run.cpu_s,
                   judged_cost.uncounted + sens_cost.uncounted)
    << (over > 0 ? fmt::format("The budget of architecture §9 is {} transients; the gate took {} more.\n\n",
                               opt.transient_budget, over)
                 : fmt::format("Within the budget of architecture §9, {} transients.\n\n", opt.transient_budget))
    << "## 6. Every value\n\n"
    << "| die | timing group | table | point | library (ps) | twin (ps) | error (ps) | verdict |\n"
    << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& j : run.verdict.judged)
    o << fmt::format("| {} | {} | {} | {} | {:.3f} | {:.3f} | {:+.3f} | {} |\n", j.v.die, j.v.arc, j.v.table, j.v.point,
                     j.v.estimate_s * 1e12, j.v.truth_s * 1e12, j.error_s * 1e12, j.miss ? "miss" : "pass");
  run.report = o.str();
  return run;
}

}  // namespace arcdelay::chr
