#include "char/unseen.h"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include <Eigen/Dense>
#include <fmt/format.h>

#include "char/constraint.h"
#include "common/error.h"
#include "liberty/lookup.h"

namespace arcdelay::chr {

using nlohmann::json;

UnseenVerdict judge_unseen(const std::vector<UnseenValue>& values, double bound_s) {
  UnseenVerdict out;
  for (const auto& v : values) {
    UnseenJudged j;
    j.v = v;
    const std::string where = fmt::format("{} {} {} at {}", v.die, v.arc, v.table, v.point);
    if (!std::isfinite(v.estimate_s) || !std::isfinite(v.truth_s)) {
      j.miss = true;
      j.line = fmt::format("{}: {}: {}", where,
                           !std::isfinite(v.estimate_s) ? "no value in the written library"
                                                        : "the twin run at the true offsets failed",
                           v.why.empty() ? "no reason given" : v.why);
    } else {
      j.error_s = v.estimate_s - v.truth_s;
      j.use = std::fabs(j.error_s) / bound_s;
      j.miss = !(j.use <= 1);
      j.line = fmt::format("{}: library {:.3f} ps, twin {:.3f} ps, error {:+.3f} ps, allowed {:.3f} ps", where,
                           v.estimate_s * 1e12, v.truth_s * 1e12, j.error_s * 1e12, bound_s * 1e12);
      if (out.worst.empty() || j.use > out.worst_use) {
        out.worst_use = j.use;
        out.worst = j.line;
      }
    }
    if (j.miss) ++out.misses;
    out.judged.push_back(j);
  }
  out.values = static_cast<int>(values.size());
  out.pass = out.values > 0 && out.misses == 0;
  return out;
}

std::map<std::string, std::pair<double, double>> read_truth(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail_at(path, 0, "cannot open the truth file");
  std::map<std::string, std::pair<double, double>> out;
  std::string line;
  int ln = 0;
  bool header = false;
  while (std::getline(in, line)) {
    ++ln;
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> c;
    std::stringstream ss(line);
    std::string cell;
    while (std::getline(ss, cell, ',')) c.push_back(cell);
    if (!header) {
      if (c != std::vector<std::string>{"die", "dvth_p_mv", "dvth_n_mv"}) fail_at(path, ln, "not the truth file's header");
      header = true;
      continue;
    }
    if (c.size() != 3 || c[0].empty()) fail_at(path, ln, "a row is die,dvth_p_mv,dvth_n_mv");
    auto number = [&](const std::string& t) {
      char* end = nullptr;
      const double v = std::strtod(t.c_str(), &end);
      if (t.empty() || end != t.c_str() + t.size() || !std::isfinite(v)) fail_at(path, ln, "'" + t + "' is not a number");
      return v;
    };
    if (out.count(c[0])) fail_at(path, ln, "die " + c[0] + " given twice");
    out[c[0]] = {number(c[1]), number(c[2])};
  }
  if (!header) fail_at(path, ln, "no header line");
  return out;
}

std::pair<double, double> truth_of(const std::string& path, const std::string& die) {
  const auto all = read_truth(path);
  auto it = all.find(die);
  if (it == all.end()) fail_at(path, 0, "no row of die " + die);
  return it->second;
}

std::set<std::string> left_out_groups(const std::string& pending, const std::string& corner) {
  std::ifstream in(pending);
  if (!in) fail_at(pending, 0, "cannot open the pending list");
  std::set<std::string> out;
  const std::vector<std::string> keys = {"project:leftout:typ/", "project:leftout:" + corner + "/"};
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream ls(line);
    std::string k;
    ls >> k;
    for (const auto& key : keys)
      if (k.size() > key.size() && k.compare(0, key.size(), key) == 0) out.insert(k.substr(key.size()));
  }
  return out;
}

std::set<std::string> groups_not_carried(const std::vector<liberty::Skeleton>& cells, const UnseenLibrary& L) {
  std::set<std::string> out;
  if (!L.carried) return out;
  for (const auto& sk : cells)
    for (const auto& cp : plan_constraints(sk))
      if (!L.carried->count(cp.key.str())) out.insert(cp.key.str());
  return out;
}

int fewest_sides(const std::vector<UnseenPick>& candidates) {
  int best = -1;
  for (size_t k = 0; k < candidates.size(); ++k)
    if (best < 0 || candidates[k].sides < candidates[best].sides) best = static_cast<int>(k);
  return best;
}

std::vector<UnseenPick> unseen_sample(const std::vector<liberty::Skeleton>& cells,
                                      const std::set<std::string>& left_out) {
  std::vector<UnseenPick> out;
  for (const auto& sk : cells) {
    const auto plans = plan_constraints(sk);
    for (const char* kind : {"setup", "hold", "recovery", "removal", "pulse"}) {
      std::vector<UnseenPick> candidates;
      for (const auto& cp : plans) {
        if (cp.kind != kind || left_out.count(cp.key.str()) || cp.edges.empty()) continue;
        const bool rise = std::find(cp.edges.begin(), cp.edges.end(), true) != cp.edges.end();
        candidates.push_back({sk.cell, kind, cp.key.str(), rise ? "rise_constraint" : "fall_constraint",
                              cp.sides(rise).size()});
      }
      const int k = fewest_sides(candidates);
      if (k >= 0) out.push_back(candidates[k]);
    }
  }
  return out;
}

UnseenPoints unseen_points(const liberty::Template& t) {
  if (t.index_1.size() < 2) throw Error("template " + t.name + ": fewer than two points on index_1");
  UnseenPoints p;
  p.g1 = t.index_1[1];
  p.o1 = (t.index_1[0] + t.index_1[1]) / 2;
  if (!t.index_2.empty()) {
    if (t.index_2.size() < 2) throw Error("template " + t.name + ": fewer than two points on index_2");
    p.g2 = t.index_2[1];
    p.o2 = (t.index_2[0] + t.index_2[1]) / 2;
  }
  return p;
}

double library_value(const liberty::CellData* cell, const std::string& arc, const std::string& table,
                     double x1, double x2, bool on_grid, std::string* why) {
  auto none = [&](const std::string& w) {
    if (why) *why = w;
    return NAN;
  };
  if (!cell) return none("the cell is not in the library");
  const liberty::Table* t = nullptr;
  for (const auto& [k, a] : cell->arcs)
    if (k.str() == arc) {
      auto it = a.tables.find(table);
      if (it == a.tables.end()) return none("the timing group has no " + table);
      t = &it->second;
    }
  if (!t) return none("no timing group " + arc + " in the library");
  double v = NAN;
  if (on_grid) {
    auto at = [](const std::vector<double>& axis, double x) {
      for (size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis[k] - x) <= 1e-9 * std::max(1.0, std::fabs(x))) return static_cast<long>(k);
      return -1L;
    };
    const long i = at(t->index_1, x1);
    if (i < 0) return none(fmt::format("{:g} is not on the table's index_1", x1));
    if (t->index_2.empty()) {
      if (t->values.size() != 1 || t->values[0].size() != t->index_1.size()) return none("the table does not fit its index");
      v = t->values[0][i];
    } else {
      const long j = at(t->index_2, x2);
      if (j < 0) return none(fmt::format("{:g} is not on the table's index_2", x2));
      if (t->values.size() != t->index_1.size() || t->values[i].size() != t->index_2.size())
        return none("the table does not fit its index");
      v = t->values[i][j];
    }
  } else {
    v = liberty::lookup(*t, x1, x2);
  }
  if (!std::isfinite(v)) return none("the table's value is not a number");
  return v;
}

double truth_from_store(const json& store, const std::string& arc, const std::string& table, int i, int j,
                        std::string* why) {
  auto none = [&](const std::string& w) {
    if (why) *why = w;
    return NAN;
  };
  if (!store.contains("constraints") || !store.at("constraints").contains(arc))
    return none("the twin run's store has no group " + arc);
  const json& g = store.at("constraints").at(arc);
  const json& sides = g.contains("side_states_by_table") && g.at("side_states_by_table").contains(table)
                          ? g.at("side_states_by_table").at(table)
                          : g.at("side_states");
  // Every side state, and for a recovery or removal every history; the largest value.
  std::vector<std::string> histories = {""};
  if (g.contains("histories")) histories = g.at("histories").get<std::vector<std::string>>();
  double v = NAN;
  for (const auto& s : sides) {
    const std::string side = s.get<std::string>();
    for (const auto& h : histories) {
      const json* hit = nullptr;
      for (const auto& e : g.at("points"))
        if (e.at("table") == table && e.at("i") == i && e.at("j") == j && e.at("side") == side &&
            e.value("history", std::string()) == h)
          hit = &e;
      const std::string where = fmt::format("{} point ({}, {}) side {}{}", table, i, j, side,
                                            h.empty() ? "" : " from history " + h);
      if (!hit) return none(where + " was not simulated");
      if (!hit->at("ok").get<bool>())
        return none(where + " failed: " + hit->value("error", std::string("no reason given")));
      const double x = hit->at("value_s").get<double>();
      v = std::isnan(v) ? x : std::max(v, x);
    }
  }
  if (std::isnan(v)) return none("the group has no side state");
  return v;
}

Sensitivity fit_sensitivity(const std::vector<std::pair<std::pair<double, double>, double>>& samples) {
  if (samples.size() < 3) throw Error("sensitivity: fewer than three offsets");
  Eigen::MatrixXd A(samples.size(), 3);
  Eigen::VectorXd y(samples.size());
  for (size_t k = 0; k < samples.size(); ++k) {
    A(k, 0) = 1;
    A(k, 1) = samples[k].first.first;
    A(k, 2) = samples[k].first.second;
    y(k) = samples[k].second;
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(A);
  if (qr.rank() < 3) throw Error("sensitivity: the offsets lie on one line");
  const Eigen::VectorXd c = qr.solve(y);
  return {c(0), c(1), c(2)};
}

int most_sensitive(const std::vector<TableChange>& changes) {
  int best = -1;
  double best_rate = 0;
  for (size_t k = 0; k < changes.size(); ++k) {
    const auto& c = changes[k];
    if (!std::isfinite(c.typ_s) || !std::isfinite(c.die_s) || !(c.distance_mv > 0)) continue;
    const double rate = std::fabs(c.die_s - c.typ_s) / c.distance_mv;
    if (best < 0 || rate > best_rate) {
      best = static_cast<int>(k);
      best_rate = rate;
    }
  }
  return best;
}

}  // namespace arcdelay::chr
