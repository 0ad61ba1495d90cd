// arcdelay characterise: simulate a corner's arcs and capacitances into its measurement store
#include <sys/resource.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <set>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "char/characterise.h"
#include "cli/common.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/skeleton.h"

namespace arcdelay::cli {

namespace {

namespace fs = std::filesystem;
using nlohmann::json;

struct Characterise {
  std::string corner = "typ", build = "build", cells_dir = default_cells_dir(), grid = default_grid();
  std::vector<std::string> cells;
  std::string record;
  double dp = 0, dn = 0;
  std::string at_die;
  int workers = 0;
  std::vector<std::string> arcs;
  std::vector<int> rows;
  std::vector<std::string> sides, histories;
  bool no_caps = false, keep = false, no_constraints = false;

  int run(const Context& context);
};

int Characterise::run(const Context& context) {
  const auto& kit = context.kit;
  const auto& cmdline = context.cmdline;
  if (!at_die.empty()) {
    const auto sol = located(at_die, grid);
    dp = sol.p;
    dn = sol.n;
    std::cout << fmt::format("characterise at the estimated point of {}: dVth_p = {:+.3f} mV, dVth_n = {:+.3f} mV\n",
                             at_die, dp, dn);
  }
  const auto hdr = liberty::read_header(kit.typ_liberty);
  const auto sks = liberty::read_skeletons(cells_dir, cells);
  double cpu = 0;
  const auto t0 = std::chrono::steady_clock::now();
  int failed = 0;
  // Cost by kind (architecture §9) and by constraint table, from the stores: transients
  // are counted from the trials each deck printed.
  json by_kind = json::object(), by_table = json::object(), by_class = json::object(), kept = json::object();
  auto add = [](json& dst, const json& src) {
    for (const auto& [k, v] : src.items()) {
      if (!dst.contains(k)) dst[k] = v;
      else if (v.is_number_integer()) dst[k] = dst[k].get<long>() + v.get<long>();
      else if (v.is_number()) dst[k] = dst[k].get<double>() + v.get<double>();
    }
  };
  const auto grids = index_points(hdr, cells_dir);
  for (const auto& sk : sks) {
    chr::CharOptions o;
    set_axes(grids, &o);
    o.corner = corner;
    o.shift = shift_mv(dp, dn);
    o.workers = workers;
    o.build_dir = build;
    o.arcs = arcs;
    o.rows = rows;
    o.side_states = sides;
    o.histories = histories;
    o.caps = !no_caps;
    o.constraints = !no_constraints;
    o.keep = keep;
    const auto store = chr::characterise_cell(sk, hdr, kit, o);
    if (store.contains("kept")) kept[sk.cell] = store.at("kept");
    cpu += store.at("cpu_seconds").get<double>();
    std::vector<std::string> missing, notes;
    chr::cell_data_from_store(store, hdr, &missing, &notes);
    for (const auto& m : missing) {
      // With --arc, the arcs not asked for are not simulated: only the asked ones count.
      if (!chr::missing_part_asked(m, arcs)) continue;
      std::cerr << "arcdelay: not built: " << m << "\n";
      ++failed;
    }
    for (const auto& m : notes) std::cerr << "arcdelay: note: " << m << "\n";
    for (const auto& [kind, c] : store.at("cost").items()) {
      if (!by_kind.contains(kind)) by_kind[kind] = json::object();
      add(by_kind[kind], c);
    }
    const json classes = store.value("constraint_cost_by_class", json::object());
    for (const auto& [cls, c] : classes.items()) {
      if (!by_class.contains(cls)) by_class[cls] = json::object();
      add(by_class[cls], c);
    }
    std::set<std::string> kept_groups;
    if (store.contains("kept"))
      for (const auto& k : store.at("kept").at("constraints")) kept_groups.insert(k.get<std::string>());
    for (const auto& [arc, a] : store.at("constraints").items())
      for (const auto& [table, c] : a.at("cost").items()) {
        if (kept_groups.count(arc)) break;  // measured by the earlier run, not by this one
        json row = c;
        row["kind"] = a.at("kind");
        by_table[arc + " " + table] = row;
      }
  }
  const double wall =
      std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  // The cost of a constraint point by class: searches (a recovery or removal point has two),
  // transients a search, ngspice CPU a transient.
  for (auto& [cls, c] : by_class.items()) {
    const double n = c.at("points").get<double>(), t = c.at("transients").get<double>();
    c["transients_a_point"] = n > 0 ? t / n : 0.0;
    c["cpu_s_a_transient"] = t > 0 ? c.at("cpu_s").get<double>() / t : 0.0;
    std::cout << fmt::format("constraint {}: {} search(es), {:.2f} transients a search, {:.2f} s of ngspice CPU a "
                             "transient, {:.1f} s in all\n",
                             cls, c.at("points").get<long>(), c.at("transients_a_point").get<double>(),
                             c.at("cpu_s_a_transient").get<double>(), c.at("cpu_s").get<double>());
  }
  std::cout << fmt::format("characterise {}: ngspice CPU {:.1f} s, wall {:.1f} s, {} part(s) not built\n",
                           corner, cpu, wall, failed);
  if (!record.empty()) {
    struct rusage self {}, kids {};
    getrusage(RUSAGE_SELF, &self);
    getrusage(RUSAGE_CHILDREN, &kids);
    auto sec = [](const struct rusage& r) {
      return r.ru_utime.tv_sec + r.ru_utime.tv_usec * 1e-6 + r.ru_stime.tv_sec + r.ru_stime.tv_usec * 1e-6;
    };
    json rec = {{"generator", "arcdelay characterise --record (src/cli/characterise.cpp)"},
                {"commit", git_commit()},
                {"date", now_utc()},
                {"command", cmdline},
                {"cores", spice::default_workers()},
                {"workers", workers > 0 ? workers : spice::default_workers()},
                {"corner", corner},
                {"cells", cells},
                {"shift_mv", {{"dvth_p", dp}, {"dvth_n", dn}}},
                {"die", at_die.empty() ? json(nullptr) : json(at_die)},
                {"ngspice_cpu_s", cpu},
                {"process_cpu_s", sec(self) + sec(kids)},
                {"wall_s", wall},
                {"cost_by_kind", by_kind},
                {"constraint_tables", by_table},
                {"constraint_by_class", by_class},
                {"parts_not_built", failed},
                {"index_points_added", added_points_json(grids)}};
    if (!kept.empty()) rec["kept_from_store"] = kept;  // --keep: parts measured by an earlier run
    fs::create_directories(fs::path(record).parent_path());
    std::ofstream rf(record);
    rf << rec.dump(1) << "\n";
    if (!rf) throw Error(record + ": write failed");
  }
  return 0;
}

}  // namespace

Command add_characterise(CLI::App& app, Context& context) {
  auto command = std::make_shared<Characterise>();
  auto* sub = app.add_subcommand("characterise", "simulate arcs and capacitances into build/char/CORNER");
  sub->add_option("--corner", command->corner, "corner name");
  sub->add_option("--cells", command->cells, "cells (skeletons in cells/)")->required()->delimiter(',');
  sub->add_option("--dvth-p", command->dp, "increase of |V_TH| of every PMOS, mV");
  sub->add_option("--dvth-n", command->dn, "increase of V_TH of every NMOS, mV");
  auto* die = sub->add_option("--die", command->at_die, "characterise at this die's estimated point (located on --grid)");
  sub->get_option("--dvth-p")->excludes(die);
  sub->get_option("--dvth-n")->excludes(die);
  sub->add_option("--workers", command->workers, "ngspice workers (default: cores)");
  sub->add_option("--arc", command->arcs, "only these arcs (CELL/PIN/RELATED/TYPE)");
  sub->add_option("--row", command->rows, "only these index_1 rows");
  sub->add_option("--side", command->sides,
                  "only these constraint side states, as the store names them (D=0,SCD=1; repeat for more)");
  sub->add_option("--history", command->histories, "only these histories: recovery and removal op, write; a flip-flop setup held, moved, its hold keep, push, keep-moved, push-moved");
  sub->add_flag("--no-caps", command->no_caps, "skip input capacitances");
  sub->add_flag("--keep", command->keep,
                "keep the arcs, constraint groups and capacitances that this run does not measure from the "
                "cell's store as it stands (a re-run of some arcs)");
  sub->add_flag("--no-constraints", command->no_constraints,
                "skip constraint tables (setup, hold, recovery, removal, pulse width)");
  sub->add_option("--build", command->build, "build folder");
  sub->add_option("--record", command->record, "write a run record (JSON) here");
  sub->add_option("--grid", command->grid, "sensor grid CSV on which --die is located");
  sub->add_option("--cells-dir", command->cells_dir, "folder of the skeletons and index_points.toml");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
