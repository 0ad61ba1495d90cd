#include "char/between.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "char/characterise.h"
#include "common/error.h"
#include "liberty/lookup.h"
#include "liberty/read_tables.h"

using nlohmann::json;

namespace arcdelay::chr {

namespace {

const char* const kDelayTables[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

int line_of(const toml::node& n) { return static_cast<int>(n.source().begin.line); }

std::vector<double> number_list(const std::string& path, const toml::table& t, const std::string& key,
                                int table_line) {
  const toml::node* n = t.get(key);
  if (!n) fail_at(path, table_line, "missing key " + key);
  const toml::array* a = n->as_array();
  if (!a) fail_at(path, line_of(*n), key + " must be a list of numbers");
  std::vector<double> v;
  for (const auto& e : *a) {
    if (e.is_floating_point()) v.push_back(e.as_floating_point()->get());
    else if (e.is_integer()) v.push_back(static_cast<double>(e.as_integer()->get()));
    else fail_at(path, line_of(e), key + " holds a value that is not a number");
    if (!std::isfinite(v.back()) || !(v.back() > 0)) fail_at(path, line_of(e), key + " holds a value that is not positive");
  }
  for (size_t k = 1; k < v.size(); ++k)
    if (!(v[k] > v[k - 1])) fail_at(path, line_of(*n), key + " does not increase");
  return v;
}

std::string axis_str(const std::vector<double>& v) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : ", ") + fmt::format("{:g}", x);
  return s;
}

bool is_delay_table(const std::string& name) {
  return std::find(std::begin(kDelayTables), std::end(kDelayTables), name) != std::end(kDelayTables);
}

}  // namespace

std::vector<double> merge_axis(const std::vector<double>& kit, const std::vector<double>& added,
                               const std::string& what) {
  if (kit.size() < 2) throw Error(what + ": the kit's axis has fewer than two points");
  std::vector<double> out = kit;
  for (double x : added) {
    if (!(x > kit.front() && x < kit.back()))
      throw Error(fmt::format("{}: added point {:g} is not inside the kit's axis ({:g} to {:g})", what, x,
                              kit.front(), kit.back()));
    for (double k : out)
      if (std::fabs(k - x) <= 1e-12 * std::max(1.0, std::fabs(x)))
        throw Error(fmt::format("{}: added point {:g} is already a point of the axis", what, x));
    out.push_back(x);
  }
  std::sort(out.begin(), out.end());
  return out;
}

std::map<std::string, TableGrid> read_index_points(const std::string& path, const liberty::Header& hdr) {
  toml::table doc;
  try {
    doc = toml::parse_file(path);
  } catch (const toml::parse_error& e) {
    fail_at(path, static_cast<int>(e.source().begin.line), std::string("not TOML: ") + std::string(e.description()));
  }
  std::map<std::string, TableGrid> out;
  for (const auto& [name, tmpl] : hdr.templates) {
    TableGrid g;
    g.template_name = name;
    g.index_1 = tmpl.index_1;
    g.index_2 = tmpl.index_2;
    out[name] = g;
  }
  for (const auto& [k, v] : doc) {
    const std::string name(k.str());
    auto it = out.find(name);
    if (it == out.end()) fail_at(path, line_of(v), "unknown table [" + name + "]: no such template in the kit's header");
    const toml::table* t = v.as_table();
    if (!t) fail_at(path, line_of(v), name + " must be a table");
    const liberty::Template& tmpl = hdr.templates.at(name);
    const bool two_d = !tmpl.index_2.empty();
    for (const auto& [kk, vv] : *t)
      if (kk.str() != "index_1" && (kk.str() != "index_2" || !two_d))
        fail_at(path, line_of(vv), "unknown key " + std::string(kk.str()) + " in [" + name + "]");
    const int line = line_of(v);
    TableGrid& g = it->second;
    g.added_1 = number_list(path, *t, "index_1", line);
    if (two_d) g.added_2 = number_list(path, *t, "index_2", line);
    try {
      g.index_1 = merge_axis(tmpl.index_1, g.added_1, path + ": [" + name + "] index_1");
      if (two_d) g.index_2 = merge_axis(tmpl.index_2, g.added_2, path + ": [" + name + "] index_2");
    } catch (const Error& e) {
      fail_at(path, line, e.what());
    }
  }
  return out;
}

std::vector<double> centres(const std::vector<double>& axis) {
  std::vector<double> c;
  for (size_t k = 0; k + 1 < axis.size(); ++k) c.push_back((axis[k] + axis[k + 1]) / 2);
  return c;
}

double between_allowed_s(double spice_s, const BetweenBounds& b) {
  return std::max(b.pct / 100 * std::fabs(spice_s), b.ps * 1e-12);
}

double between_use(double table_s, double spice_s, const BetweenBounds& b) {
  if (!std::isfinite(table_s) || !std::isfinite(spice_s)) throw Error("between-point use of a value that is not finite");
  return std::fabs(table_s - spice_s) / between_allowed_s(spice_s, b);
}

const Centre& worst_centre(const std::vector<Centre>& v) {
  if (v.empty()) throw Error("worst centre of an empty list");
  const Centre* w = &v.front();
  for (const auto& c : v)
    if (c.use > w->use) w = &c;
  return *w;
}

Centre judge_centre(const std::string& cell, const std::string& arc, const std::string& table,
                    const liberty::Table& lib, size_t i, size_t j, double x1, double x2, double spice_s,
                    double time_scale_s, const BetweenBounds& b) {
  Centre c;
  c.cell = cell;
  c.arc = arc;
  c.table = table;
  c.i = i;
  c.j = j;
  c.x1 = x1;
  c.x2 = x2;
  c.spice_s = spice_s;
  c.table_s = liberty::lookup(lib, x1, lib.index_2.empty() ? 0.0 : x2) * time_scale_s;
  c.use = between_use(c.table_s, c.spice_s, b);
  c.miss = c.use > 1;
  return c;
}

std::vector<Centre> compare_centres(const std::string& cell, const std::string& arc, const std::string& table,
                                    const liberty::Table& lib, const liberty::Table& at_centres,
                                    const BetweenBounds& b) {
  const auto c1 = centres(lib.index_1), c2 = centres(lib.index_2);
  auto same = [](const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size()) return false;
    for (size_t k = 0; k < x.size(); ++k)
      if (std::fabs(x[k] - y[k]) > 1e-9 * std::max(1.0, std::fabs(x[k]))) return false;
    return true;
  };
  const std::string where = cell + " " + arc + " " + table;
  if (!same(c1, at_centres.index_1) || !same(c2, at_centres.index_2))
    throw Error(where + ": the runs are not at the centres of the library table's intervals");
  std::vector<Centre> out;
  for (size_t i = 0; i < c1.size(); ++i)
    for (size_t j = 0; j < c2.size(); ++j) {
      const double spice_s = at_centres.values.at(i).at(j) * 1e-9;
      if (!std::isfinite(spice_s))
        throw Error(fmt::format("{}: no run value at the centre ({:g} ns, {:g} pF)", where, c1[i], c2[j]));
      out.push_back(judge_centre(cell, arc, table, lib, i, j, c1[i], c2[j], spice_s, 1e-9, b));
    }
  return out;
}

std::vector<double> with_centres(const std::vector<double>& axis) {
  std::vector<double> out;
  for (size_t k = 0; k < axis.size(); ++k) {
    out.push_back(axis[k]);
    if (k + 1 < axis.size()) out.push_back((axis[k] + axis[k + 1]) / 2);
  }
  return out;
}

std::array<std::pair<int, int>, 4> edge_midpoints(size_t i, size_t j) {
  const int a = static_cast<int>(i), b = static_cast<int>(j);
  return {{{2 * a + 1, 2 * b}, {2 * a + 1, 2 * b + 2}, {2 * a, 2 * b + 1}, {2 * a + 2, 2 * b + 1}}};
}

std::pair<double, double> edge_uses(const liberty::Table& lib, size_t i, size_t j, const std::array<double, 4>& runs_s,
                                    double time_scale_s, const BetweenBounds& b) {
  if (lib.index_2.empty()) throw Error("edge midpoints of a one-axis table");
  const auto m1 = with_centres(lib.index_1), m2 = with_centres(lib.index_2);
  const auto at = edge_midpoints(i, j);
  std::array<double, 4> use{};
  for (size_t k = 0; k < at.size(); ++k) {
    const auto [p, q] = at[k];
    if (static_cast<size_t>(p) >= m1.size() || static_cast<size_t>(q) >= m2.size())
      throw Error(fmt::format("interval ({}, {}) is not an interval of the table", i, j));
    use[k] = between_use(liberty::lookup(lib, m1[p], m2[q]) * time_scale_s, runs_s[k], b);
  }
  return {std::max(use[0], use[1]), std::max(use[2], use[3])};
}

SplitChoice choose_split(double use_1, double use_2) {
  if (!std::isfinite(use_1) || !std::isfinite(use_2)) throw Error("split choice on a use that is not finite");
  SplitChoice s;
  s.split_1 = use_1 > 1 || use_1 >= use_2;
  s.split_2 = use_2 > 1 || use_2 > use_1;
  return s;
}

std::vector<double> split_points(double lo, double hi, double use) {
  if (!(hi > lo) || !(lo > 0)) throw Error(fmt::format("split of the interval ({:g}, {:g})", lo, hi));
  if (!std::isfinite(use) || use < 0) throw Error("split on a use that is not finite");
  const int parts = std::max(2, static_cast<int>(std::ceil(std::sqrt(use / 0.8))));
  std::vector<double> out;
  for (int k = 1; k < parts; ++k) {
    const double x = lo * std::pow(hi / lo, static_cast<double>(k) / parts);
    double r = x;
    for (int digits = 2; digits <= 12; ++digits) {
      const double inverse = std::pow(10.0, (digits - 1) - std::floor(std::log10(x)));
      r = std::round(x * inverse) / inverse;
      if (r > lo && r < hi && (out.empty() || r > out.back())) break;
    }
    if (!(r > lo && r < hi) || (!out.empty() && !(r > out.back())))
      throw Error(fmt::format("no split point of ({:g}, {:g}) near {:g}", lo, hi, x));
    out.push_back(r);
  }
  return out;
}

void SplitUses::add(size_t i, size_t j, double use_1, double use_2) {
  const auto s = choose_split(use_1, use_2);
  if (s.split_1) axis_1[i] = std::max(axis_1[i], use_1);
  if (s.split_2) axis_2[j] = std::max(axis_2[j], use_2);
}

void SplitUses::add_one_axis(size_t i, double use) {
  if (!std::isfinite(use)) throw Error("split on a use that is not finite");
  axis_1[i] = std::max(axis_1[i], use);
}

std::vector<double> proposed_points(const std::vector<double>& axis, const std::map<size_t, double>& uses) {
  std::vector<double> out;
  for (const auto& [k, use] : uses) {
    if (k + 1 >= axis.size()) throw Error(fmt::format("no interval {} on an axis of {} points", k, axis.size()));
    for (double x : split_points(axis[k], axis[k + 1], use)) out.push_back(x);
  }
  return out;
}

std::set<std::string> judge_cell(const liberty::CellData& lib_cell, const json& centre_store,
                                 const liberty::Header& hdr, const std::vector<std::string>& arcs,
                                 const BetweenOptions& opt, BetweenResult* r, std::vector<TableSweep>* tables) {
  std::vector<std::string> missing;
  const auto at_c = cell_data_from_store(centre_store, hdr, &missing, nullptr, true);
  std::set<std::string> failed_arcs;
  for (const auto& m : missing) {
    const std::string arc = m.substr(0, m.find(": "));
    if (std::find(arcs.begin(), arcs.end(), arc) == arcs.end()) continue;  // not asked for
    r->failures.push_back(opt.corner + " " + m);
    failed_arcs.insert(arc);
  }
  for (const auto& arc : arcs) {
    if (failed_arcs.count(arc)) continue;
    const liberty::ArcTables* lib = nullptr;
    const liberty::ArcTables* run = nullptr;
    for (const auto& [k, a] : lib_cell.arcs)
      if (k.str() == arc) lib = &a;
    for (const auto& [k, a] : at_c.arcs)
      if (k.str() == arc) run = &a;
    if (!lib) throw Error(opt.corner + " " + arc + ": not in the library");
    for (const auto& [name, t] : lib->tables) {
      if (!is_delay_table(name)) continue;
      const liberty::Table* rt = nullptr;
      if (run) {
        auto f = run->tables.find(name);
        if (f != run->tables.end()) rt = &f->second;
      }
      if (!rt) {
        r->failures.push_back(fmt::format("{} {} {}: the sweep measured no such table", opt.corner, arc, name));
        continue;
      }
      tables->push_back({lib_cell.cell, arc, name, compare_centres(lib_cell.cell, arc, name, t, *rt, opt.bounds)});
    }
  }
  return failed_arcs;
}

BetweenResult sweep_library(const std::string& lib_path, const std::vector<liberty::Skeleton>& cells,
                            const liberty::Header& hdr, const spice::KitPaths& kit,
                            const BetweenOptions& opt) {
  BetweenResult r;
  r.corner = opt.corner;
  const auto lib = liberty::read_library_tables(lib_path);
  // One split an interval, by its largest use over every table of every cell.
  SplitUses uses;
  std::vector<double> axis_1, axis_2;
  for (const auto& sk : cells) {
    auto it = lib.find(sk.cell);
    if (it == lib.end()) {
      r.failures.push_back(sk.cell + ": not in " + lib_path);
      continue;
    }
    const liberty::CellData& cd = it->second;

    // The cell's delay and slew tables, on one grid.
    std::vector<std::pair<std::string, const liberty::ArcTables*>> arcs;
    const liberty::Table* grid = nullptr;
    for (const auto& [key, at] : cd.arcs) {
      bool has = false;
      for (const auto& [name, t] : at.tables) {
        if (!is_delay_table(name)) continue;
        has = true;
        if (!grid) grid = &t;
        else if (t.index_1 != grid->index_1 || t.index_2 != grid->index_2)
          throw Error(lib_path + ": " + key.str() + " " + name + " is not on the grid of the cell's other delay tables");
      }
      if (has) arcs.push_back({key.str(), &at});
    }
    if (!grid) {
      r.failures.push_back(sk.cell + ": no delay or slew table in " + lib_path);
      continue;
    }
    if (grid->index_1.size() < 2 || grid->index_2.size() < 2)
      throw Error(lib_path + ": " + sk.cell + "'s delay tables have fewer than two points on an axis");
    if (axis_1.empty()) {
      axis_1 = grid->index_1;
      axis_2 = grid->index_2;
    } else if (axis_1 != grid->index_1 || axis_2 != grid->index_2) {
      throw Error(lib_path + ": " + sk.cell + "'s delay tables are not on the grid of the cells before it");
    }

    CharOptions o;
    o.corner = opt.corner;
    o.shift = opt.shift;
    o.workers = opt.workers;
    o.build_dir = opt.build_dir;
    o.caps = false;
    o.constraints = false;
    o.run_tag = "between-" + opt.corner;
    o.index_1_ns = centres(grid->index_1);
    o.index_2_pf = centres(grid->index_2);
    for (const auto& a : arcs) o.arcs.push_back(a.first);
    const json store = characterise_cell(sk, hdr, kit, o);
    r.cpu_s += store.at("cost").at("delay").at("cpu_s").get<double>();
    r.transients += store.at("cost").at("delay").at("transients").get<long>();
    std::vector<TableSweep> cell_tables;
    judge_cell(cd, store, hdr, o.arcs, opt, &r, &cell_tables);
    for (auto& ts : cell_tables) {
      r.centres += static_cast<int>(ts.centres.size());
      for (const auto& c : ts.centres) r.misses += c.miss ? 1 : 0;
      r.tables.push_back(ts);
    }
    if (!opt.propose) continue;

    // Edge midpoints of every missed interval, on the axes with their centres.
    std::set<std::pair<size_t, size_t>> ivals;
    for (size_t t = r.tables.size() - cell_tables.size(); t < r.tables.size(); ++t)
      for (const auto& c : r.tables[t].centres)
        if (c.miss) ivals.insert({c.i, c.j});
    if (ivals.empty()) continue;
    const auto m1 = with_centres(grid->index_1), m2 = with_centres(grid->index_2);
    std::set<std::pair<int, int>> pts;
    for (const auto& [i, j] : ivals)
      for (const auto& p : edge_midpoints(i, j)) pts.insert(p);
    CharOptions e = o;
    e.run_tag = "between-edges-" + opt.corner;
    e.build_dir = opt.build_dir + "/edges";
    e.index_1_ns = m1;
    e.index_2_pf = m2;
    e.points.assign(pts.begin(), pts.end());
    const json estore = characterise_cell(sk, hdr, kit, e);
    r.cpu_s += estore.at("cost").at("delay").at("cpu_s").get<double>();
    r.transients += estore.at("cost").at("delay").at("transients").get<long>();
    std::vector<std::string> emissing;
    const auto at_e = cell_data_from_store(estore, hdr, &emissing, nullptr, true);
    for (const auto& ts : cell_tables) {
      const liberty::Table* lt = nullptr;
      const liberty::Table* et = nullptr;
      for (const auto& [k, a] : cd.arcs)
        if (k.str() == ts.arc) lt = &a.tables.at(ts.table);
      for (const auto& [k, a] : at_e.arcs)
        if (k.str() == ts.arc && a.tables.count(ts.table)) et = &a.tables.at(ts.table);
      for (const auto& c : ts.centres) {
        if (!c.miss) continue;
        std::array<double, 4> runs{};
        bool all = true;
        const auto at = edge_midpoints(c.i, c.j);
        for (size_t k = 0; k < at.size(); ++k) {
          const auto [p, q] = at[k];
          runs[k] = (et ? et->values.at(p).at(q) : NAN) * 1e-9;
          if (!std::isfinite(runs[k])) {
            r.failures.push_back(fmt::format("{} {} {} {}: no run at the edge midpoint ({:g} ns, {:g} pF)", opt.corner,
                                             ts.cell, ts.arc, ts.table, m1[p], m2[q]));
            all = false;
          }
        }
        if (!all) continue;
        const auto [u1, u2] = edge_uses(*lt, c.i, c.j, runs, 1e-9, opt.bounds);
        uses.add(c.i, c.j, u1, u2);
      }
    }
  }
  if (!axis_1.empty()) {
    r.propose_1_ns = proposed_points(axis_1, uses.axis_1);
    r.propose_2_pf = proposed_points(axis_2, uses.axis_2);
  }
  return r;
}

std::string between_report(const std::vector<BetweenResult>& sweeps, const TableGrid& grid,
                           const std::string& run_line) {
  std::ostringstream o;
  o << "# Delay and slew tables between their index points\n\n"
    << "Generated by `arcdelay between-points` (src/cli/between_points.cpp); do not edit. " << run_line << "\n\n"
    << "Every delay and slew table is run in ngspice at the centre of each of its intervals, in every side\n"
    << "state it was measured in (the slowest taken, as the table takes it), and compared with the table\n"
    << "interpolated by eq. (L1). A centre passes within 2.5 % or 1 ps; \"use\" is the error over that bound.\n\n";

  o << "## Grid of " << grid.template_name << "\n\n"
    << "| axis | points (the kit's and the added ones) | added |\n|---|---|---|\n"
    << "| index_1, input_net_transition (ns) | " << axis_str(grid.index_1) << " | " << axis_str(grid.added_1) << " |\n"
    << "| index_2, total_output_net_capacitance (pF) | " << axis_str(grid.index_2) << " | "
    << axis_str(grid.added_2) << " |\n\n";

  o << "## Summary\n\n| corner | tables | centres | misses | largest use | transients | ngspice CPU (s) | failures |\n"
    << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& s : sweeps) {
    double worst = 0;
    for (const auto& t : s.tables) worst = std::max(worst, worst_centre(t.centres).use);
    o << fmt::format("| {} | {} | {} | {} | {:.3f} | {} | {:.0f} | {} |\n", s.corner, s.tables.size(), s.centres,
                     s.misses, worst, s.transients, s.cpu_s, s.failures.size());
  }

  o << "\n## Arcs\n\nThe largest error of each arc over its delay and slew tables, and where it lies.\n\n"
    << "| corner | cell | arc | centres | misses | table | table (ps) | ngspice (ps) | error | at slew (ns), load (pF) | use |\n"
    << "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& s : sweeps) {
    std::vector<std::string> order;
    std::map<std::string, std::vector<const TableSweep*>> by_arc;
    for (const auto& t : s.tables) {
      if (!by_arc.count(t.arc)) order.push_back(t.arc);
      by_arc[t.arc].push_back(&t);
    }
    for (const auto& arc : order) {
      int n = 0, m = 0;
      const Centre* w = nullptr;
      for (const auto* t : by_arc[arc]) {
        for (const auto& c : t->centres) {
          ++n;
          m += c.miss ? 1 : 0;
        }
        const Centre& tw = worst_centre(t->centres);
        if (!w || tw.use > w->use) w = &tw;
      }
      const std::string rel = fmt::format("{:+.2f} %", (w->table_s - w->spice_s) / w->spice_s * 100);
      o << fmt::format("| {} | {} | {} | {} | {} | {} | {:.2f} | {:.2f} | {} ({:+.2f} ps) | {:g}, {:g} | {:.3f} |\n",
                       s.corner, w->cell, arc.substr(arc.find('/') + 1), n, m, w->table, w->table_s * 1e12,
                       w->spice_s * 1e12, rel, (w->table_s - w->spice_s) * 1e12, w->x1, w->x2, w->use);
    }
  }

  bool any_prop = false, any_fail = false;
  for (const auto& s : sweeps) {
    any_prop = any_prop || !s.propose_1_ns.empty() || !s.propose_2_pf.empty();
    any_fail = any_fail || !s.failures.empty();
  }
  if (any_prop) {
    o << "\n## Points proposed\n\nWhere a centre missed, the edge midpoints of its interval were run and the axis that\n"
      << "carries the error is split into k = max(2, ceil(sqrt(use / 0.8))) parts of equal ratio, each point\n"
      << "rounded to two significant digits.\n\n| corner | index_1 (ns) | index_2 (pF) |\n|---|---|---|\n";
    for (const auto& s : sweeps)
      o << "| " << s.corner << " | " << axis_str(s.propose_1_ns) << " | " << axis_str(s.propose_2_pf) << " |\n";
  }
  if (any_fail) {
    o << "\n## Failures\n\n";
    for (const auto& s : sweeps)
      for (const auto& f : s.failures) o << "- " << f << "\n";
  }
  return o.str();
}

}  // namespace arcdelay::chr
