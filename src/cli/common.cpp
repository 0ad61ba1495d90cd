// Helpers shared by the arcdelay commands
#include "cli/common.h"

#include <algorithm>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "char/characterise.h"
#include "char/sensitisation.h"
#include "common/error.h"
#include "fit/die.h"
#include "fit/gate.h"
#include "liberty/lef.h"
#include "liberty/read_tables.h"
#include "liberty/writer.h"
#include "sense/grid.h"

namespace arcdelay::cli {

namespace fs = std::filesystem;
using nlohmann::json;

std::string source_dir() { return ARCDELAY_SOURCE_DIR; }

std::string default_grid() { return source_dir() + "/reports/sensor-grid.csv"; }

std::string default_cells_dir() { return source_dir() + "/cells"; }

std::map<std::string, chr::TableGrid> index_points(const liberty::Header& hdr, const std::string& cells_dir) {
  return chr::read_index_points(cells_dir + "/index_points.toml", hdr);
}

void set_axes(const std::map<std::string, chr::TableGrid>& grids, chr::CharOptions* o) {
  auto at = [&](const char* name) -> const chr::TableGrid& {
    auto it = grids.find(name);
    if (it == grids.end()) throw Error(std::string("no template ") + name + " in the kit's header");
    return it->second;
  };
  o->index_1_ns = at("TIMING_DELAY_7x7ds1").index_1;
  o->index_2_pf = at("TIMING_DELAY_7x7ds1").index_2;
  o->constraint_index_1_ns = at("CONSTRAINT_4x4").index_1;
  o->constraint_index_2_ns = at("CONSTRAINT_4x4").index_2;
  o->pulse_index_1_ns = at("mpw_CONSTRAINT_4x4").index_1;
}

nlohmann::json added_points_json(const std::map<std::string, chr::TableGrid>& grids) {
  nlohmann::json j = nlohmann::json::object();
  for (const auto& [name, g] : grids) {
    if (g.added_1.empty() && g.added_2.empty()) continue;
    j[name] = {{"index_1", g.added_1}, {"index_2", g.added_2}};
  }
  return j;
}

bool is_constraint_group(const liberty::ArcTables& at) {
  if (at.tables.empty()) return false;
  for (const auto& [name, t] : at.tables)
    if (name != "rise_constraint" && name != "fall_constraint") return false;
  return true;
}

void write_liberty_file(const liberty::Header& hdr, const spice::KitPaths& kit,
                        const std::string& libname, const std::vector<std::string>& comment,
                        const std::vector<liberty::Skeleton>& sks,
                        const std::map<std::string, json>& stores, const std::string& out,
                        std::vector<std::string>* left_out,
                        const std::vector<std::string>& leave_out,
                        const std::map<std::string, liberty::CellData>* base, bool every_group) {
  // Timing groups whose model misses (architecture §8.5): named on the command line, left out
  // and listed; a name that no skeleton holds is an error.
  for (const auto& a : leave_out) {
    bool found = false;
    for (const auto& sk : sks)
      for (const auto& p : sk.pins)
        for (const auto& t : p.timings) found = found || t.key.str() == a;
    if (!found) throw Error("--leave-out " + a + ": no skeleton of --cells holds this timing group");
  }
  std::map<std::string, liberty::CellData> data;
  const nlohmann::json no_store = {{"arcs", nlohmann::json::object()}, {"constraints", nlohmann::json::object()},
                                   {"caps", nlohmann::json::object()}};
  for (const auto& sk : sks) {
    auto it = stores.find(sk.cell);
    const bool whole_from_base = it == stores.end() && base && every_group && base->count(sk.cell);
    if (it == stores.end() && !whole_from_base) {
      left_out->push_back(sk.cell + ": no measurement store");
      continue;
    }
    const nlohmann::json& store = whole_from_base ? no_store : it->second;
    std::vector<std::string> missing;
    auto cd = whole_from_base ? liberty::CellData{sk.cell, 0, {}, {}} : chr::cell_data_from_store(store, hdr, &missing);
    // Only the skeleton's timing groups are written and listed (a sample's skeletons hold fewer).
    std::set<std::string> in_skeleton;
    for (const auto& p : sk.pins)
      for (const auto& t : p.timings) in_skeleton.insert(t.key.str());
    // Groups that the store did not measure, from another library as it holds them.
    std::set<std::string> measured, taken, caps_taken;
    for (const char* part : {"constraints", "arcs"})
      if (store.contains(part))
        for (const auto& [k, a] : store.at(part).items())
          if (!a.at("points").empty()) measured.insert(k);
    if (base) {
      auto lc = base->find(sk.cell);
      const auto same_when = [&sk](const liberty::ArcKey& k, const std::string& w) {
        return chr::same_when_released(sk, k, w);
      };
      if (lc != base->end()) {
        const auto fitted = liberty::fit_to_skeleton(lc->second, sk, nullptr, same_when);
        for (const auto& [key, at] : fitted.arcs)
          if ((every_group || is_constraint_group(at)) && !measured.count(key.str())) {
            cd.arcs[key] = at;
            taken.insert(key.str());
          }
        if (every_group)
          for (const auto& [pin, c] : fitted.pin_cap_pf)
            if (!cd.pin_cap_pf.count(pin)) {
              cd.pin_cap_pf[pin] = c;
              caps_taken.insert(pin);
            }
      }
    }
    for (auto a = cd.arcs.begin(); a != cd.arcs.end();)
      a = in_skeleton.count(a->first.str()) ? std::next(a) : cd.arcs.erase(a);
    for (auto a = cd.arcs.begin(); a != cd.arcs.end();) {
      if (std::find(leave_out.begin(), leave_out.end(), a->first.str()) == leave_out.end()) {
        ++a;
        continue;
      }
      left_out->push_back(a->first.str() + ": left out (--leave-out: its model misses; signoff/pending names the error)");
      a = cd.arcs.erase(a);
    }
    for (const auto& m : missing) {
      const std::string arc = m.substr(0, m.find(": "));
      if (base && m.find("(constraint left out)") != std::string::npos && !measured.count(arc)) continue;
      if (every_group && taken.count(arc)) continue;
      if (base && every_group && m.find("/capacitance:") != std::string::npos &&
          caps_taken.count(m.substr(sk.cell.size() + 1, m.find("/capacitance:") - sk.cell.size() - 1)))
        continue;
      if (in_skeleton.count(arc) || m.find("/capacitance:") != std::string::npos) left_out->push_back(m);
    }
    cd.area_um2 = liberty::lef_cell_area_um2(kit.lef, sk.cell);
    data[sk.cell] = cd;
  }
  const std::string text = liberty::write_library(hdr, libname, comment, sks, data, left_out);
  fs::create_directories(fs::path(out).parent_path());
  std::ofstream f(out);
  f << text;
  if (!f) throw Error(out + ": write failed");
}

sense::RingSettings ring_at(double vro, spice::RunOptions ro) {
  sense::RingSettings r;
  r.vro = vro;
  ro.run_root += "/chain";
  const auto chain = sense::zero_point_period(r, ro);
  if (!chain.zero.ok) throw Error("ring period chain at the zero point failed: " + chain.zero.error);
  r.expected_period_s = chain.zero.period_s;
  return r;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot open");
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

json read_json(const std::string& path) {
  try {
    return json::parse(read_text(path));
  } catch (const json::exception& e) {
    throw Error(path + ": not a JSON store: " + e.what());
  }
}

spice::Shift shift_mv(double p_mv, double n_mv) { return {p_mv * 1e-3, n_mv * 1e-3}; }

fit::Solution located(const std::string& die_file, const std::string& grid) {
  const auto die = fit::read_die(die_file);
  const auto rows = sense::read_grid_csv(grid);
  const auto pf = fit::check_die(die, rows);
  const auto sol = fit::locate_die(pf, die);
  if (!sol.ok) throw Error(die_file + ": the die cannot be located: " + sol.error);
  return sol;
}

std::string git_commit() {
  FILE* f = popen("git describe --always --dirty --abbrev=12 2>/dev/null", "r");
  if (!f) return "unknown";
  char buf[64] = {0};
  std::string s = fgets(buf, sizeof buf, f) ? buf : "";
  pclose(f);
  while (!s.empty() && (s.back() == '\n' || s.back() == ' ')) s.pop_back();
  return s.empty() ? "unknown" : s;
}

std::string now_utc() {
  std::time_t t = std::time(nullptr);
  char buf[32];
  std::strftime(buf, sizeof buf, "%Y-%m-%d %H:%M UTC", std::gmtime(&t));
  return buf;
}

}  // namespace arcdelay::cli
