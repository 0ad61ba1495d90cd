#include "char/between_constraints.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "char/characterise.h"
#include "char/constraint.h"
#include "common/error.h"
#include "liberty/read_tables.h"

using nlohmann::json;

namespace arcdelay::chr {

namespace {

bool is_constraint_table(const std::string& name) { return name == "rise_constraint" || name == "fall_constraint"; }

bool is_constraint_group(const liberty::ArcTables& at) {
  if (at.tables.empty()) return false;
  for (const auto& [name, t] : at.tables)
    if (!is_constraint_table(name)) return false;
  return true;
}

const liberty::Table* library_table(const liberty::CellData* cell, const std::string& arc, const std::string& table) {
  if (!cell) return nullptr;
  for (const auto& [key, at] : cell->arcs)
    if (key.str() == arc) {
      auto it = at.tables.find(table);
      return it == at.tables.end() ? nullptr : &it->second;
    }
  return nullptr;
}

bool same_axis(const std::vector<double>& a, const std::vector<double>& b) {
  if (a.size() != b.size()) return false;
  for (size_t k = 0; k < a.size(); ++k)
    if (std::fabs(a[k] - b[k]) > 1e-9 * std::max(1.0, std::fabs(a[k]))) return false;
  return true;
}

long pick_part(const std::string& text, const std::string& whole) {
  if (text == "*") return kEveryInterval;
  if (text == "last") return kLastInterval;
  if (text.empty() || text.size() > 6 || !std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isdigit(c); }))
    throw Error("interval '" + whole + "': expected I,J, each a number from 0, last or *");
  return std::stol(text);
}

std::vector<size_t> resolve(long pick, size_t n, const std::string& axis) {
  if (pick == kEveryInterval) {
    std::vector<size_t> all(n);
    for (size_t k = 0; k < n; ++k) all[k] = k;
    return all;
  }
  if (pick == kLastInterval) return {n - 1};
  if (pick < 0 || static_cast<size_t>(pick) >= n)
    throw Error(fmt::format("interval {} of {}: the table has {} intervals there", pick, axis, n));
  return {static_cast<size_t>(pick)};
}

std::string axis_text(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : ", ") + fmt::format("{:g}", x);
  return s;
}

std::string interval_text(const Centre& c) {
  return std::isnan(c.x2) ? fmt::format("{}", c.i) : fmt::format("({}, {})", c.i, c.j);
}

std::string slews_text(const Centre& c) {
  return std::isnan(c.x2) ? fmt::format("{:g} ns", c.x1) : fmt::format("({:g}, {:g}) ns", c.x1, c.x2);
}

json cost_json(const SweepCost& c) {
  json j = {{"centres", c.centres}, {"searches", c.searches}, {"transients", c.transients}, {"cpu_s", c.cpu_s}};
  j["transients_a_search"] = c.searches > 0 ? static_cast<double>(c.transients) / c.searches : 0.0;
  j["cpu_s_a_transient"] = c.transients > 0 ? c.cpu_s / c.transients : 0.0;
  return j;
}

// The planned groups of one kind in one cell, with the tables the library holds.
struct KindRun {
  std::vector<std::pair<std::string, std::string>> tables;  // (arc, table)
  std::vector<std::string> arcs;
  std::map<std::string, std::vector<std::string>> tables_of;  // arc -> tables present
  const liberty::Table* grid = nullptr;
};

}  // namespace

void SweepCost::add(const SweepCost& c) {
  centres += c.centres;
  searches += c.searches;
  transients += c.transients;
  cpu_s += c.cpu_s;
}

SweepCost ConstraintSweep::total() const {
  SweepCost t;
  for (const auto& [cell, c] : by_cell) t.add(c);
  t.add(edges);
  return t;
}

IntervalPick parse_interval(const std::string& text) {
  const auto comma = text.find(',');
  if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos)
    throw Error("interval '" + text + "': expected I,J, each a number from 0, last or *");
  return {pick_part(text.substr(0, comma), text), pick_part(text.substr(comma + 1), text)};
}

std::vector<std::pair<int, int>> chosen_intervals(const std::vector<IntervalPick>& picks, size_t n1, size_t n2) {
  if (n1 == 0) throw Error("intervals of a table with no interval on index_1");
  const std::vector<IntervalPick> every = {IntervalPick{}};
  std::set<std::pair<int, int>> out;
  for (const auto& p : picks.empty() ? every : picks)
    for (size_t i : resolve(p.i, n1, "index_1")) {
      const std::vector<size_t> js = n2 == 0 ? std::vector<size_t>{0} : resolve(p.j, n2, "index_2");
      for (size_t j : js) out.insert({static_cast<int>(i), static_cast<int>(j)});
    }
  return {out.begin(), out.end()};
}

std::map<std::string, SweepCost> store_cost_by_class(const json& store) {
  std::map<std::string, SweepCost> out;
  if (!store.contains("constraint_cost_by_class")) throw Error("store of a constraint run has no cost by class");
  for (const auto& [cls, c] : store.at("constraint_cost_by_class").items()) {
    SweepCost s;
    s.searches = c.at("points").get<long>();
    s.transients = c.at("transients").get<long>();
    s.cpu_s = c.at("cpu_s").get<double>();
    out[cls] = s;
  }
  return out;
}

void judge_constraint_centres(const std::string& cell, const liberty::CellData* lib_cell, const json& store,
                              const std::vector<std::pair<std::string, std::string>>& tables,
                              const std::vector<std::pair<int, int>>& intervals, double time_scale_s,
                              ConstraintSweep* r) {
  for (const auto& [arc, table] : tables) {
    const std::string where = fmt::format("{} {} {}", r->corner, arc, table);
    const liberty::Table* lib = library_table(lib_cell, arc, table);
    if (!lib) {
      r->failures.push_back(where + ": not in the library");
      continue;
    }
    if (!store.contains("constraints") || !store.at("constraints").contains(arc)) {
      r->failures.push_back(where + ": the sweep's store has no such group");
      continue;
    }
    const json& group = store.at("constraints").at(arc);
    const bool one_axis = lib->index_2.empty();
    const auto c1 = centres(lib->index_1), c2 = centres(lib->index_2);
    if (!same_axis(group.at("index_1_ns").get<std::vector<double>>(), c1) ||
        !same_axis(group.at("index_2_ns").get<std::vector<double>>(), c2))
      throw Error(where + ": the runs are not at the centres of the library table's intervals");

    TableSweep sweep{cell, arc, table, {}};
    for (const auto& [i, j] : intervals) {
      if (i < 0 || static_cast<size_t>(i) >= c1.size() || (!one_axis && (j < 0 || static_cast<size_t>(j) >= c2.size())))
        throw Error(fmt::format("{}: no interval ({}, {})", where, i, j));
      const double x1 = c1[i], x2 = one_axis ? NAN : c2[j];
      std::string why;
      const double truth = truth_from_store(store, arc, table, i, one_axis ? 0 : j, &why);
      if (!std::isfinite(truth)) {
        r->failures.push_back(fmt::format("{} at the centre {}: {}", where,
                                          one_axis ? fmt::format("{:g} ns", x1) : fmt::format("({:g}, {:g}) ns", x1, x2),
                                          why));
        continue;
      }
      sweep.centres.push_back(judge_centre(cell, arc, table, *lib, i, one_axis ? 0 : j, x1, x2, truth, time_scale_s,
                                           kConstraintBounds));
    }
    if (sweep.centres.empty()) continue;
    r->centres += static_cast<int>(sweep.centres.size());
    for (const auto& c : sweep.centres) r->misses += c.miss ? 1 : 0;
    r->tables.push_back(std::move(sweep));
  }
}

ConstraintSweep sweep_constraints(const std::string& lib_path, const std::vector<liberty::Skeleton>& cells,
                                  const liberty::Header& hdr, const spice::KitPaths& kit,
                                  const ConstraintSweepOptions& opt) {
  ConstraintSweep r;
  r.corner = opt.corner;
  r.library = lib_path;
  r.proposing = opt.propose;
  const double ts = hdr.time_scale();
  const auto lib = liberty::read_library_tables(lib_path);
  auto chosen = [&](const std::string& arc) {
    return opt.arcs.empty() || std::find(opt.arcs.begin(), opt.arcs.end(), arc) != opt.arcs.end();
  };
  std::set<std::string> planned_anywhere;
  // One split an interval of a template, by its largest use over every table of every cell.
  std::map<std::string, SplitUses> uses_of;
  std::map<std::string, liberty::Table> grid_of;

  for (const auto& sk : cells) {
    std::vector<ConstraintPlan> plans;
    for (const auto& cp : plan_constraints(sk))
      if (chosen(cp.key.str())) plans.push_back(cp);
    std::map<std::string, std::string> class_of;
    for (const auto& cp : plans) {
      planned_anywhere.insert(cp.key.str());
      class_of[cp.key.str()] = bench_family(cp) + "/" + cp.kind;
    }
    auto it = lib.find(sk.cell);
    if (it == lib.end()) {
      r.failures.push_back(fmt::format("{} {}: not in {}", opt.corner, sk.cell, lib_path));
      continue;
    }
    const liberty::CellData& cd = it->second;

    // Groups of the library that the skeleton does not plan
    for (const auto& [key, at] : cd.arcs) {
      if (!is_constraint_group(at) || !chosen(key.str())) continue;
      const bool planned = std::any_of(plans.begin(), plans.end(), [&](const ConstraintPlan& cp) { return cp.key == key; });
      if (!planned)
        r.failures.push_back(fmt::format("{} {}: in the library, but the skeleton plans no such constraint", opt.corner,
                                         key.str()));
    }
    if (plans.empty()) {
      r.failures.push_back(fmt::format("{} {}: no constraint group to sweep", opt.corner, sk.cell));
      continue;
    }

    for (const bool pulse : {false, true}) {
      KindRun run;
      for (const auto& cp : plans) {
        if ((cp.kind == "pulse") != pulse) continue;
        const std::string arc = cp.key.str();
        for (bool edge : cp.edges) {
          const std::string table = edge ? "rise_constraint" : "fall_constraint";
          const liberty::Table* t = library_table(&cd, arc, table);
          if (!t) {
            r.failures.push_back(fmt::format("{} {} {}: not in the library", opt.corner, arc, table));
            continue;
          }
          if (t->index_1.size() < 2 || pulse != t->index_2.empty() || (!pulse && t->index_2.size() < 2)) {
            r.failures.push_back(fmt::format("{} {} {}: not a table of {} with two points an axis", opt.corner, arc,
                                             table, pulse ? "one axis" : "two axes"));
            continue;
          }
          if (!run.grid) {
            run.grid = t;
          } else if (t->index_1 != run.grid->index_1 || t->index_2 != run.grid->index_2) {
            r.failures.push_back(fmt::format("{} {} {}: not on the grid of the cell's other {} tables", opt.corner, arc,
                                             table, pulse ? "pulse-width" : "two-axis constraint"));
            continue;
          }
          run.tables.push_back({arc, table});
          if (run.tables_of[arc].empty()) run.arcs.push_back(arc);
          run.tables_of[arc].push_back(table);
        }
      }
      if (run.tables.empty()) continue;
      const auto& grid = *run.grid;
      const auto ivals =
          chosen_intervals(opt.intervals, grid.index_1.size() - 1, pulse ? 0 : grid.index_2.size() - 1);

      // Centres
      CharOptions o;
      o.corner = opt.corner;
      o.shift = opt.shift;
      o.workers = opt.workers;
      o.build_dir = opt.build_dir + (pulse ? "/pulse" : "/two-axis");
      o.run_tag = "centres-" + opt.corner;
      o.caps = false;
      o.arcs = run.arcs;
      for (const auto& [arc, present] : run.tables_of)
        if (present.size() == 1) o.constraint_table[arc] = present.front();
      if (pulse) {
        o.pulse_index_1_ns = centres(grid.index_1);
      } else {
        o.constraint_index_1_ns = centres(grid.index_1);
        o.constraint_index_2_ns = centres(grid.index_2);
      }
      o.cpoints = ivals;
      const json store = characterise_cell(sk, hdr, kit, o);
      const size_t first = r.tables.size();
      const int centres_before = r.centres;
      judge_constraint_centres(sk.cell, &cd, store, run.tables, ivals, ts, &r);
      SweepCost cell_cost;
      for (const auto& [cls, c] : store_cost_by_class(store)) {
        r.by_class[cls].add(c);
        cell_cost.add(c);
      }
      cell_cost.centres = r.centres - centres_before;
      r.by_cell[sk.cell].add(cell_cost);
      for (size_t t = first; t < r.tables.size(); ++t)
        r.by_class[class_of.at(r.tables[t].arc)].centres += static_cast<long>(r.tables[t].centres.size());
      if (!opt.propose) continue;

      // Axis uses of the missed intervals: a pulse's is its centre's, a two-axis table's from
      // the edge midpoints, run once for each group with a miss.
      SplitUses& uses = uses_of[grid.template_name];
      auto seen = grid_of.emplace(grid.template_name, grid).first;
      if (seen->second.index_1 != grid.index_1 || seen->second.index_2 != grid.index_2)
        throw Error(fmt::format("{}: {}'s {} tables are not on the grid of the cells before it", lib_path, sk.cell,
                                grid.template_name));
      std::map<std::string, std::set<std::pair<int, int>>> edges_of;
      std::map<std::string, std::set<std::string>> missed_tables;
      for (size_t t = first; t < r.tables.size(); ++t)
        for (const auto& c : r.tables[t].centres) {
          if (!c.miss) continue;
          if (pulse) {
            uses.add_one_axis(c.i, c.use);
            continue;
          }
          for (const auto& p : edge_midpoints(c.i, c.j)) edges_of[c.arc].insert(p);
          missed_tables[c.arc].insert(c.table);
        }
      for (const auto& [arc, points] : edges_of) {
        CharOptions e = o;
        e.build_dir = opt.build_dir + "/edges";
        e.run_tag = "edges-" + opt.corner;
        e.arcs = {arc};
        e.constraint_table.clear();
        if (missed_tables[arc].size() == 1) e.constraint_table[arc] = *missed_tables[arc].begin();
        e.constraint_index_1_ns = with_centres(grid.index_1);
        e.constraint_index_2_ns = with_centres(grid.index_2);
        e.cpoints.assign(points.begin(), points.end());
        const json estore = characterise_cell(sk, hdr, kit, e);
        for (const auto& [cls, c] : store_cost_by_class(estore)) r.edges.add(c);
        for (size_t t = first; t < r.tables.size(); ++t) {
          const TableSweep& sweep = r.tables[t];
          if (sweep.arc != arc) continue;
          const liberty::Table* lt = library_table(&cd, arc, sweep.table);
          for (const auto& c : sweep.centres) {
            if (!c.miss) continue;
            std::array<double, 4> runs{};
            bool all = true;
            const auto at = edge_midpoints(c.i, c.j);
            for (size_t k = 0; k < at.size(); ++k) {
              std::string why;
              runs[k] = truth_from_store(estore, arc, sweep.table, at[k].first, at[k].second, &why);
              if (!std::isfinite(runs[k])) {
                r.failures.push_back(fmt::format("{} {} {} at the edge midpoint ({}, {}) of interval ({}, {}): {}",
                                                 opt.corner, arc, sweep.table, at[k].first, at[k].second, c.i, c.j,
                                                 why));
                all = false;
              }
            }
            if (!all) continue;
            const auto [u1, u2] = edge_uses(*lt, c.i, c.j, runs, ts, kConstraintBounds);
            uses.add(c.i, c.j, u1, u2);
          }
        }
      }
    }
  }
  for (const auto& [tmpl, uses] : uses_of) {
    const liberty::Table& grid = grid_of.at(tmpl);
    r.proposed[tmpl][1] = proposed_points(grid.index_1, uses.axis_1);
    if (!grid.index_2.empty()) r.proposed[tmpl][2] = proposed_points(grid.index_2, uses.axis_2);
  }
  for (const auto& arc : opt.arcs)
    if (!planned_anywhere.count(arc))
      r.failures.push_back(fmt::format("{} {}: no constraint group of the cells swept", opt.corner, arc));
  return r;
}

std::string constraint_sweep_report(const std::vector<ConstraintSweep>& sweeps,
                                    const std::map<std::string, TableGrid>& grids, const std::string& run_line) {
  std::ostringstream o;
  o << "# Constraint tables between their index points\n\n"
    << "Generated by `arcdelay between-points --constraints` (src/cli/between_points.cpp); do not edit. " << run_line
    << "\n\n"
    << "Every setup, hold, recovery, removal and pulse-width table is searched by the characteriser at the centre of\n"
    << "each of its intervals (the mean of the two index points on each axis), in every side state and history it\n"
    << "was measured in, the largest value taken as the table takes it. The table is interpolated there by eq. (L1).\n"
    << "A centre passes within 5 ps either way, and \"use\" is the error over 5 ps.\n\n";

  o << "## Grids\n\n| template | axis | points (the kit's and the added ones) | added |\n|---|---|---|---|\n";
  for (const char* name : {"CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"}) {
    auto it = grids.find(name);
    if (it == grids.end()) continue;
    const TableGrid& g = it->second;
    o << fmt::format("| {} | index_1, constrained_pin_transition (ns) | {} | {} |\n", name, axis_text(g.index_1),
                     axis_text(g.added_1));
    if (!g.index_2.empty())
      o << fmt::format("| {} | index_2, related_pin_transition (ns) | {} | {} |\n", name, axis_text(g.index_2),
                       axis_text(g.added_2));
  }

  o << "\n## Summary\n\n"
    << "| corner | library | tables | centres | misses | largest use | searches | transients | ngspice CPU (s) | failures |\n"
    << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& s : sweeps) {
    double worst = 0;
    for (const auto& t : s.tables) worst = std::max(worst, worst_centre(t.centres).use);
    const SweepCost all = s.total();
    o << fmt::format("| {} | {} | {} | {} | {} | {:.3f} | {} | {} | {:.0f} | {} |\n", s.corner, s.library,
                     s.tables.size(), s.centres, s.misses, worst, all.searches, all.transients, all.cpu_s,
                     s.failures.size());
  }

  o << "\n## Cost\n\nA centre takes one search for each side state and, for a recovery or removal, each history.\n\n"
    << "| corner | cell | centres | searches | searches a centre | transients | ngspice CPU (s) |\n"
    << "|---|---|---|---|---|---|---|\n";
  for (const auto& s : sweeps) {
    for (const auto& [cell, c] : s.by_cell)
      o << fmt::format("| {} | {} | {} | {} | {:.2f} | {} | {:.0f} |\n", s.corner, cell, c.centres, c.searches,
                       c.centres > 0 ? static_cast<double>(c.searches) / c.centres : 0.0, c.transients, c.cpu_s);
    if (s.edges.searches > 0)
      o << fmt::format("| {} | edge midpoints | | {} | | {} | {:.0f} |\n", s.corner, s.edges.searches,
                       s.edges.transients, s.edges.cpu_s);
  }
  o << "\n| corner | class | searches | transients a search | ngspice CPU a transient (s) | ngspice CPU (s) |\n"
    << "|---|---|---|---|---|---|\n";
  for (const auto& s : sweeps)
    for (const auto& [cls, c] : s.by_class)
      o << fmt::format("| {} | {} | {} | {:.1f} | {:.2f} | {:.0f} |\n", s.corner, cls, c.searches,
                       c.searches > 0 ? static_cast<double>(c.transients) / c.searches : 0.0,
                       c.transients > 0 ? c.cpu_s / c.transients : 0.0, c.cpu_s);

  const Centre* worst = nullptr;
  std::string worst_corner;
  for (const auto& s : sweeps)
    for (const auto& t : s.tables) {
      const Centre& w = worst_centre(t.centres);
      if (!worst || w.use > worst->use) {
        worst = &w;
        worst_corner = s.corner;
      }
    }
  o << "\n## Worst centre\n\n";
  if (worst)
    o << fmt::format("{} {} {} at {}: {:.2f} ps in the table against {:.2f} ps in ngspice ({:+.2f} ps), use {:.3f}.\n",
                     worst_corner, worst->arc, worst->table, slews_text(*worst), worst->table_s * 1e12,
                     worst->spice_s * 1e12, (worst->table_s - worst->spice_s) * 1e12, worst->use);
  else
    o << "No centre was judged.\n";

  bool proposing = false;
  for (const auto& s : sweeps) proposing = proposing || s.proposing;
  if (proposing) {
    o << "\n## Points proposed\n\n"
      << "Where a centre missed, the two-axis table's four edge midpoints of that interval were run too. The axis\n"
      << "with the larger use is split, and the other as well where its own use is past 1, into\n"
      << "k = max(2, ceil(sqrt(use / 0.8))) parts of equal ratio, each point rounded to two significant digits.\n"
      << "A pulse-width interval is split at its centre's use.\n\n";
    bool any = false;
    for (const auto& s : sweeps)
      for (const auto& [tmpl, axes] : s.proposed)
        for (const auto& [axis, points] : axes)
          if (!points.empty()) any = true;
    if (!any) {
      o << "No interval missed, so no point is proposed.\n";
    } else {
      o << "| corner | template | axis | points (ns) |\n|---|---|---|---|\n";
      for (const auto& s : sweeps)
        for (const auto& [tmpl, axes] : s.proposed)
          for (const auto& [axis, points] : axes)
            if (!points.empty())
              o << fmt::format("| {} | {} | index_{} | {} |\n", s.corner, tmpl, axis, axis_text(points));
    }
  }

  bool any_fail = false;
  for (const auto& s : sweeps) any_fail = any_fail || !s.failures.empty();
  if (any_fail) {
    o << "\n## Failures\n\n";
    for (const auto& s : sweeps)
      for (const auto& f : s.failures) o << "- " << f << "\n";
  }

  o << "\n## Every centre\n\n"
    << "| corner | cell | arc | table | interval | constrained slew (ns) | related slew (ns) | table (ps) | ngspice (ps) | "
       "error (ps) | use |\n"
    << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& s : sweeps)
    for (const auto& t : s.tables)
      for (const auto& c : t.centres)
        o << fmt::format("| {} | {} | {} | {} | {} | {:g} | {} | {:.2f} | {:.2f} | {:+.2f} | {:.3f}{} |\n", s.corner,
                         c.cell, c.arc.substr(c.arc.find('/') + 1), c.table, interval_text(c), c.x1,
                         std::isnan(c.x2) ? std::string("—") : fmt::format("{:g}", c.x2), c.table_s * 1e12,
                         c.spice_s * 1e12, (c.table_s - c.spice_s) * 1e12, c.use, c.miss ? " (miss)" : "");
  return o.str();
}

json constraint_sweep_record(const std::vector<ConstraintSweep>& sweeps) {
  json out = json::array();
  for (const auto& s : sweeps) {
    json by_cell = json::object(), by_class = json::object(), proposed = json::object(), tables = json::array();
    for (const auto& [cell, c] : s.by_cell) by_cell[cell] = cost_json(c);
    for (const auto& [cls, c] : s.by_class) by_class[cls] = cost_json(c);
    for (const auto& [tmpl, axes] : s.proposed)
      for (const auto& [axis, points] : axes) proposed[tmpl][fmt::format("index_{}", axis)] = points;
    for (const auto& t : s.tables) {
      const Centre& w = worst_centre(t.centres);
      int misses = 0;
      for (const auto& c : t.centres) misses += c.miss ? 1 : 0;
      tables.push_back({{"cell", t.cell}, {"arc", t.arc}, {"table", t.table}, {"centres", t.centres.size()},
                        {"misses", misses}, {"largest_use", w.use}});
    }
    out.push_back({{"corner", s.corner},
                   {"library", s.library},
                   {"centres", s.centres},
                   {"misses", s.misses},
                   {"failures", s.failures},
                   {"proposed", proposed},
                   {"tables", tables},
                   {"cost", {{"all", cost_json(s.total())}, {"edge_midpoints", cost_json(s.edges)},
                             {"by_cell", by_cell}, {"by_class", by_class}}}});
  }
  return out;
}

}  // namespace arcdelay::chr
