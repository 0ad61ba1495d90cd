// arcdelay: the command line of zerooffset-arcdelay (architecture §11).
//   arcdelay characterise  simulate a corner's arcs and capacitances into the store
//   arcdelay liberty       write a Liberty library from the stores, or rewrite a committed one
//                          with the current skeletons (--from-lib); no simulation
//   arcdelay twin          write the series-gate twin netlist build/CORNER/CELL.sp
#include <sys/resource.h>
#include <unistd.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>

#include <CLI/CLI.hpp>
#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "char/characterise.h"
#include "cli/common.h"
#include "char/sensitisation.h"
#include "char/unseen.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/lef.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"
#include "liberty/writer.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "sense/retention.h"
#include "sense/sensors.h"
#include "sense/supply.h"
#include "fit/die.h"
#include "fit/gate.h"

namespace fs = std::filesystem;
using nlohmann::json;
using namespace arcdelay;
using namespace arcdelay::cli;

int main(int argc, char** argv) {
  CLI::App app{"arcdelay: threshold-space location and latch/clock-gate characterisation on IHP SG13G2"};
  app.require_subcommand(1);
  std::string cmdline;
  for (int i = 0; i < argc; ++i) cmdline += (i ? " " : "") + std::string(argv[i]);

  std::string grid = source_dir() + "/reports/sensor-grid.csv";

  // characterise
  auto* ch = app.add_subcommand("characterise", "simulate arcs and capacitances into build/char/CORNER");
  std::string corner = "typ", build = "build", cells_dir = source_dir() + "/cells";
  std::vector<std::string> cells;
  std::string record;
  std::string latch = "dfrbp2";
  double dp = 0, dn = 0;
  int workers = 0;
  std::vector<std::string> arcs;
  std::vector<int> rows;
  bool no_caps = false;
  ch->add_option("--corner", corner, "corner name");
  ch->add_option("--cells", cells, "cells (skeletons in cells/)")->required()->delimiter(',');
  ch->add_option("--dvth-p", dp, "increase of |V_TH| of every PMOS, mV");
  ch->add_option("--dvth-n", dn, "increase of V_TH of every NMOS, mV");
  std::string at_die;
  auto* ch_die = ch->add_option("--die", at_die, "characterise at this die's estimated point (located on --grid)");
  ch->get_option("--dvth-p")->excludes(ch_die);
  ch->get_option("--dvth-n")->excludes(ch_die);
  ch->add_option("--workers", workers, "ngspice workers (default: cores)");
  ch->add_option("--arc", arcs, "only these arcs (CELL/PIN/RELATED/TYPE)");
  ch->add_option("--row", rows, "only these index_1 rows");
  ch->add_flag("--no-caps", no_caps, "skip input capacitances");
  bool keep = false;
  ch->add_flag("--keep", keep,
               "keep the arcs, constraint groups and capacitances that this run does not measure from the "
               "cell's store as it stands (a re-run of some arcs)");
  bool no_constraints = false;
  ch->add_flag("--no-constraints", no_constraints, "skip constraint tables (setup, hold, recovery, removal, pulse width)");
  ch->add_option("--build", build, "build folder");
  ch->add_option("--record", record, "write a run record (JSON) here");
  ch->add_option("--grid", grid, "sensor grid CSV on which --die is located");


  // liberty
  auto* lb = app.add_subcommand("liberty", "write Liberty from the stores; runs no simulation");
  std::string out, libname;
  lb->add_option("--corner", corner, "corner name");
  lb->add_option("--cells", cells, "cells")->required()->delimiter(',');
  lb->add_option("--out", out, "Liberty file to write")->required();
  std::string from_lib;
  lb->add_option("--name", libname, "library name (with --from-lib: default the library's own)");
  lb->add_option("--from-lib", from_lib,
                 "rewrite this committed library with the current skeletons: its tables stand for the stores, "
                 "its leading comment stands (architecture §6.6)");
  std::vector<std::string> lib_records;
  lb->add_option("--record", lib_records, "run record that the library names (once for each run that made its stores)");
  lb->add_option("--build", build, "build folder");
  std::vector<std::string> leave_out;
  lb->add_option("--leave-out", leave_out,
                 "timing groups (CELL/PIN/RELATED/TYPE[/WHEN]) left out because their model misses (listed in signoff/pending)");
  lb->add_option("--die", at_die, "the stores were characterised at this die's estimated point (checked; named in the header)");
  lb->add_option("--grid", grid, "sensor grid CSV on which --die is located");
  lb->add_option("--arc", arcs,
                 "write only these timing groups (CELL/PIN/RELATED/TYPE[/WHEN]) and the cells that hold them: a sample library");

  // twin
  auto* tw = app.add_subcommand("twin", "write the series-gate twin build/CORNER/CELL.sp");
  tw->add_option("--corner", corner, "corner name");
  tw->add_option("--cells", cells, "cells")->required()->delimiter(',');
  tw->add_option("--dvth-p", dp, "mV");
  tw->add_option("--dvth-n", dn, "mV");
  auto* tw_die = tw->add_option("--die", at_die, "at this die's estimated point (located on --grid)");
  tw->get_option("--dvth-p")->excludes(tw_die);
  tw->get_option("--dvth-n")->excludes(tw_die);
  tw->add_option("--build", build, "build folder");
  tw->add_option("--grid", grid, "sensor grid CSV on which --die is located");

  // retention
  auto* rt = app.add_subcommand("retention", "retention search of one latch at one point (§4.2)");
  bool doubled = false;
  rt->add_option("--latch", latch, "dfrbp2 (master latch of sg13g2_dfrbp_2) or dlhq1");
  rt->add_option("--dvth-p", dp, "mV");
  rt->add_option("--dvth-n", dn, "mV");
  rt->add_flag("--doubled-hold", doubled, "also search with t_hold doubled");
  double hold_ms = 100, step_us = 20;
  rt->add_option("--hold-ms", hold_ms, "t_hold, ms");
  rt->add_option("--step-us", step_us, "transient step bound, us");
  rt->add_option("--build", build, "build folder");

  // sense: the ring-supply study, the grid, and CI's check of the five fixed points
  auto* se = app.add_subcommand("sense", "sensors over threshold space (§4)");
  se->require_subcommand(1);
  auto* su = se->add_subcommand("supply", "the ring-supply study (§4.3)");
  double max_ring_cpu = 30;
  su->add_option("--out", out, "report (Markdown)")->required();
  su->add_option("--max-ring-cpu", max_ring_cpu, "cost limit of one ring run, CPU-s");
  su->add_option("--workers", workers, "ngspice workers");
  su->add_option("--build", build, "build folder");
  auto* sg = se->add_subcommand("grid", "the 81-point grid (§4.4), or its five fixed points");
  double vro = kDefaultVro;
  bool fixed_only = false;
  sg->add_option("--vro", vro, "ring supply, V");
  sg->add_flag("--fixed", fixed_only, "only the five fixed points (centre and corners)");
  sg->add_option("--out", out, "grid CSV")->required();
  sg->add_option("--record", record, "run record (JSON)");
  sg->add_option("--workers", workers, "ngspice workers");
  sg->add_option("--build", build, "build folder");
  auto* sc = se->add_subcommand("check", "re-simulate the five fixed points against a committed grid");
  sc->add_option("--grid", grid, "committed grid CSV")->required();
  sc->add_option("--workers", workers, "ngspice workers");
  sc->add_option("--build", build, "build folder");

  auto* sr = se->add_subcommand("rerun", "re-run one latch's column of a grid and rewrite it");
  sr->add_option("--grid", grid, "grid CSV to rewrite")->required();
  sr->add_option("--latch", latch, "dfrbp2 or dlhq1")->required();
  sr->add_option("--record", record, "run record (JSON)")->required();
  sr->add_option("--workers", workers, "ngspice workers");
  sr->add_option("--build", build, "build folder");
  auto* sd = se->add_subcommand("die", "simulate a die's sensors at an offset and write its die files");
  std::string die_name, truth;
  sd->add_option("--name", die_name, "die name")->required();
  sd->add_option("--dvth-p", dp, "mV")->required();
  sd->add_option("--dvth-n", dn, "mV")->required();
  sd->add_option("--grid", grid, "sensor grid CSV whose V_RO the die's ring runs at");
  sd->add_option("--dir", out, "folder of the die files")->required();
  sd->add_option("--truth", truth, "file of true offsets to append to (read only by the unseen-point gate)")->required();
  sd->add_option("--workers", workers, "ngspice workers");
  sd->add_option("--build", build, "build folder");

  // fit: surfaces, the paper's claim, the held-out gate (§5)
  auto* ft = app.add_subcommand("fit", "fit the committed grid, write reports/fit.md, run the held-out gate (§5)");
  bool gate_only = false;
  std::string misses_out;
  ft->add_option("--grid", grid, "sensor grid CSV")->required();
  ft->add_option("--out", out, "report (Markdown)");
  ft->add_option("--misses", misses_out, "write dlhq_1's held-out misses here, one a line");
  ft->add_flag("--gate", gate_only, "exit non-zero when the held-out gate misses");

  // locate: a die's position in threshold space (§5.5)
  auto* lc = app.add_subcommand("locate", "invert a die file's sensor values (§5.5)");
  std::string die_file;
  lc->add_option("die", die_file, "die file (TOML)")->required();
  lc->add_option("--grid", grid, "sensor grid CSV whose fit set the surfaces are fitted on");

  // run: the main job on its embedded default
  auto* rn = app.add_subcommand("run", "the main job: locate the default die, characterise its cells there, write Liberty");
  std::string run_die = source_dir() + "/tests/cases/dies/die_a.toml";
  rn->add_option("--die", run_die, "die file (default: tests/cases/dies/die_a.toml)");
  rn->add_option("--grid", grid, "sensor grid CSV");
  rn->add_option("--cells", cells, "cells to characterise")->delimiter(',');
  rn->add_option("--workers", workers, "ngspice workers");
  rn->add_option("--build", build, "build folder");

  // unseen-gate: tables at each default die's estimate against direct runs at its truth (§8.2)
  auto* ug = app.add_subcommand("unseen-gate", "the unseen-point gate of architecture §8.2; fails on a miss");
  std::vector<std::string> die_files = {source_dir() + "/tests/cases/dies/die_a.toml", source_dir() + "/tests/cases/dies/die_b.toml",
                                        source_dir() + "/tests/cases/dies/die_c.toml"};
  std::string truth_file = source_dir() + "/tests/cases/dies/truth.csv";
  std::string report_out = "build/unseen/report.md", typ_lib = source_dir() + "/liberty/typ/arcdelay_typ.lib";
  ug->add_option("--dies", die_files, "die files (default: die_a, die_b, die_c)");
  ug->add_option("--truth", truth_file, "true offsets of the dies (read only here)");
  ug->add_option("--grid", grid, "sensor grid CSV on which the dies are located");
  ug->add_option("--cells", cells, "cells of the sample")->required()->delimiter(',');
  ug->add_option("--typ-lib", typ_lib, "committed typ Liberty, the (0, 0) point of the sensitivity plane");
  ug->add_option("--report", report_out, "report (Markdown)");
  ug->add_option("--workers", workers, "ngspice workers");
  ug->add_option("--build", build, "build folder");
  // skeleton-check: the sensitisation test of §6.3 (issue 12); reads skeletons only.
  auto* kc = app.add_subcommand("skeleton-check",
                                "sensitisation test of every constraint's when (§6.3); exits 1 on a failure");
  std::vector<std::string> check_cells;
  bool check_verbose = false;
  kc->add_option("--cells", check_cells, "cells (default: every skeleton in --dir)")->delimiter(',');
  kc->add_option("--dir", cells_dir, "folder of the skeletons (default: cells/)");
  kc->add_flag("-v,--verbose", check_verbose, "print the groups that pass too");

  CLI11_PARSE(app, argc, argv);
  if (kc->parsed()) return chr::run_skeleton_check(cells_dir, check_cells, check_verbose, std::cout);

  try {
    const auto kit = spice::kit_paths();
    if (ch->parsed()) {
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
      json by_kind = json::object(), by_table = json::object(), kept = json::object();
      auto add = [](json& dst, const json& src) {
        for (const auto& [k, v] : src.items()) {
          if (!dst.contains(k)) dst[k] = v;
          else if (v.is_number_integer()) dst[k] = dst[k].get<long>() + v.get<long>();
          else if (v.is_number()) dst[k] = dst[k].get<double>() + v.get<double>();
        }
      };
      for (const auto& sk : sks) {
        chr::CharOptions o;
        o.corner = corner;
        o.shift = shift_mv(dp, dn);
        o.workers = workers;
        o.build_dir = build;
        o.arcs = arcs;
        o.rows = rows;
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
          bool asked = arcs.empty() || m.find("/capacitance:") != std::string::npos;
          for (const auto& a : arcs) asked = asked || m.rfind(a + ":", 0) == 0;
          if (!asked) continue;
          std::cerr << "arcdelay: not built: " << m << "\n";
          ++failed;
        }
        for (const auto& m : notes) std::cerr << "arcdelay: note: " << m << "\n";
        for (const auto& [kind, c] : store.at("cost").items()) {
          if (!by_kind.contains(kind)) by_kind[kind] = json::object();
          add(by_kind[kind], c);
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
      std::cout << fmt::format("characterise {}: ngspice CPU {:.1f} s, wall {:.1f} s, {} part(s) not built\n",
                               corner, cpu, wall, failed);
      if (!record.empty()) {
        struct rusage self {}, kids {};
        getrusage(RUSAGE_SELF, &self);
        getrusage(RUSAGE_CHILDREN, &kids);
        auto sec = [](const struct rusage& r) {
          return r.ru_utime.tv_sec + r.ru_utime.tv_usec * 1e-6 + r.ru_stime.tv_sec + r.ru_stime.tv_usec * 1e-6;
        };
        json rec = {{"generator", "arcdelay characterise --record (src/cli/main.cpp)"},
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
                    {"parts_not_built", failed}};
        if (!kept.empty()) rec["kept_from_store"] = kept;  // --keep: parts measured by an earlier run
        fs::create_directories(fs::path(record).parent_path());
        std::ofstream rf(record);
        rf << rec.dump(1) << "\n";
        if (!rf) throw Error(record + ": write failed");
      }
      return 0;
    }
    if (lb->parsed() && !from_lib.empty()) {
      // The committed library as the store (§6.6): no simulation, no store; area, capacitances
      // and tables as the library holds them, fitted to the current skeletons.
      if (!at_die.empty() || !arcs.empty() || !lib_records.empty())
        throw Error("--from-lib rewrites a whole library as it stands: no --die, --arc or --record");
      const auto hdr = liberty::read_header(kit.typ_liberty);
      const auto sks = liberty::read_skeletons(cells_dir, cells);
      const auto lib = liberty::read_library_tables(from_lib);
      const auto comment = liberty::library_comment(from_lib);
      const std::string name = libname.empty() ? liberty::library_name(from_lib) : libname;
      std::map<std::string, liberty::CellData> data;
      std::vector<std::string> left_out;
      for (const auto& sk : sks) {
        auto it = lib.find(sk.cell);
        if (it == lib.end()) {
          left_out.push_back(sk.cell + ": not in " + from_lib);
          continue;
        }
        data[sk.cell] = liberty::fit_to_skeleton(it->second, sk, &left_out);
      }
      const std::string text = liberty::write_library(hdr, name, comment, sks, data, &left_out);
      fs::create_directories(fs::path(out).parent_path());
      std::ofstream f(out, std::ios::binary);
      f << text;
      if (!f) throw Error(out + ": write failed");
      for (const auto& m : left_out) std::cout << "left out: " << m << "\n";
      std::cout << "wrote " << out << " from " << from_lib << "\n";
      return 0;
    }
    if (lb->parsed()) {
      if (libname.empty()) throw Error("liberty: --name is needed (or --from-lib)");
      const auto hdr = liberty::read_header(kit.typ_liberty);
      auto sks = liberty::read_skeletons(cells_dir, cells);
      if (!arcs.empty()) sks = liberty::restrict_to_arcs(sks, arcs);
      std::map<std::string, json> stores;
      std::vector<std::string> left_out;
      for (const auto& sk : sks) {
        const std::string sp = chr::store_path(build, corner, sk.cell);
        if (!fs::exists(sp)) {
          left_out.push_back(sk.cell + ": no store " + sp);
          continue;
        }
        stores[sk.cell] = read_json(sp);
      }
      std::vector<std::string> comment = {
          "Generated by zerooffset-arcdelay: `arcdelay liberty` (src/cli/main.cpp) from the",
          "measurement stores of `arcdelay characterise` at corner " + corner + "; do not edit.",
          "Every table is the project's own ngspice runs on the kit's sg13g2_stdcell.spice",
          "(cornerMOSlv.lib mos_tt, 25 C); the header's units, thresholds and templates are",
          "read from the kit's typical library; no table of it is read."};
      if (!at_die.empty()) {
        const auto sol = located(at_die, grid);
        for (const auto& [cell, st] : stores) {
          const double sp = st.at("shift_v").at("dvth_p").get<double>(), sn = st.at("shift_v").at("dvth_n").get<double>();
          if (std::fabs(sp - sol.p * 1e-3) > 1e-12 || std::fabs(sn - sol.n * 1e-3) > 1e-12)
            throw Error(fmt::format("store of {} was characterised at ({:+.6f}, {:+.6f}) mV, not at the estimated point "
                                    "({:+.6f}, {:+.6f}) mV of {}", cell, sp * 1e3, sn * 1e3, sol.p, sol.n, at_die));
        }
        comment.push_back(fmt::format("Corner {}: every cell characterised with DELVTO at the estimated point of", corner));
        comment.push_back(fmt::format("the die {} on {}:", fs::path(at_die).filename().string(), fs::path(grid).filename().string()));
        comment.push_back(fmt::format("dVth_p = {:+.3f} mV, dVth_n = {:+.3f} mV.", sol.p, sol.n));
      }
      if (!arcs.empty()) {
        comment.push_back("A sample library (architecture §9): only the timing groups");
        for (const auto& a : arcs) comment.push_back("  " + a);
        comment.push_back("with their cells' pins, groups and capacitances.");
      }
      for (const auto& r : lib_records) comment.push_back("Run record: " + r + ".");
      write_liberty_file(hdr, kit, libname, comment, sks, stores, out, &left_out, leave_out);
      for (const auto& m : left_out) std::cout << "left out: " << m << "\n";
      std::cout << "wrote " << out << "\n";
      return 0;
    }
    if (rt->parsed()) {
      sense::RetentionSettings rs;
      rs.doubled_hold = doubled;
      rs.t_hold_s = hold_ms * 1e-3;
      rs.step_bound_s = step_us * 1e-6;
      const auto& l = sense::latch_by_name(latch);
      const auto job = sense::retention_job("retention-" + latch, l, shift_mv(dp, dn), rs);
      spice::RunOptions ro;
      ro.run_root = build + "/run/retention";
      ro.workers = 1;
      const auto res = spice::run_jobs({job}, ro);
      const auto v0 = sense::value_result(res[0].points[0], rs);
      const auto v1 = sense::value_result(res[0].points[1], rs);
      for (const auto* v : {&v0, &v1}) {
        const int k = v == &v0 ? 0 : 1;
        std::cout << fmt::format("stored {}: {} fold {} V_DR {} trials {}{}\n", k,
                                 v->ok ? "ok" : "FAILED", v->folds ? fmt::format("{:.4f} mV", v->fold_v * 1e3) : "none",
                                 v->censored ? "< V_floor" : fmt::format("{:.4f} mV", v->vdr_v * 1e3),
                                 v->trials.size(), v->ok ? "" : " : " + v->error);
        for (const auto& t : v->trials)
          std::cout << fmt::format("   {:.5f} mV x{} {}\n", t.v * 1e3, t.hold_mult, t.pass ? "pass" : "fail");
      }
      const auto c = sense::combine(v0, v1);
      std::cout << fmt::format("{}: V_DR {} governing {}; CPU {:.1f} s\n", latch,
                               c.ok ? (c.censored ? "< V_floor" : fmt::format("{:.4f} mV", c.vdr_v * 1e3)) : "FAILED",
                               c.governing, res[0].cpu_seconds);
      return c.ok ? 0 : 1;
    }
    if (su->parsed()) {
      spice::RunOptions ro;
      ro.run_root = build + "/run/supply";
      ro.workers = workers;
      const auto t0 = std::chrono::steady_clock::now();
      const auto st = sense::run_supply_study({0.35, 0.40, 0.45, 0.50, 0.60, 0.80, 1.20}, max_ring_cpu, ro);
      const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      const std::string run = fmt::format("Run: `{}` at commit {}, {}, {} workers, {:.0f} s wall.", cmdline,
                                          git_commit(), now_utc(), workers > 0 ? workers : spice::default_workers(), wall);
      fs::create_directories(fs::path(out).parent_path());
      std::ofstream f(out);
      f << sense::supply_report(st, run);
      if (!f) throw Error(out + ": write failed");
      std::cout << "V_RO = " << st.rows[st.chosen].vro << " V: " << st.reason << "\n";
      return 0;
    }
    if (sg->parsed() || sc->parsed()) {
      spice::RunOptions ro;
      ro.run_root = build + "/run/" + (sg->parsed() ? "grid" : "grid-check");
      ro.workers = workers;
      const auto t0 = std::chrono::steady_clock::now();
      sense::SensorSettings ss;
      // The check runs at the committed grid's own V_RO (a column of its CSV).
      if (sc->parsed()) vro = sense::grid_vro(sense::read_grid_csv(grid));
      ss.ring = ring_at(vro, ro);
      const auto points = (sg->parsed() && !fixed_only) ? sense::grid_points() : sense::fixed_points();
      const auto jobs = sense::sensor_jobs(points, ss);
      const auto res = spice::run_jobs(jobs, ro);
      std::vector<std::string> failures;
      const auto rows = sense::assemble_rows(points, res, ss, &failures);
      double cpu = 0;
      std::map<std::string, double> cpu_by;  // ring, dfrbp2, dlhq1
      for (const auto& r : res) {
        cpu += r.cpu_seconds;
        cpu_by[r.id.substr(0, r.id.find('.'))] += r.cpu_seconds;
      }
      const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      for (const auto& f : failures) std::cout << "failed: " << f << "\n";
      if (sg->parsed()) {
        std::vector<std::string> comments = {
            "Sensor grid of architecture §4.4, generated by `arcdelay sense grid` (src/sense/); do not edit.",
            fmt::format("V_RO = {:.2f} V; expected ring period {:.6g} s from the zero-point chain; V_floor = 10 mV;", vro,
                        ss.ring.expected_period_s),
            "V_DR in mV (\"<10\": survives at V_floor), F in MHz; fold: the DC sweep from the stored state (\"none\": no fold).",
            "Run record: " + (record.empty() ? std::string("none") : record) + "."};
        fs::create_directories(fs::path(out).parent_path());
        std::ofstream f(out);
        f << sense::grid_csv(rows, comments);
        if (!f) throw Error(out + ": write failed");
        if (!record.empty()) {
          json rec = {{"generator", "arcdelay sense grid --record (src/cli/main.cpp)"},
                      {"commit", git_commit()}, {"date", now_utc()}, {"command", cmdline},
                      {"cores", spice::default_workers()},
                      {"workers", workers > 0 ? workers : spice::default_workers()},
                      {"points", points.size()}, {"jobs", jobs.size()}, {"vro", vro},
                      {"ngspice_cpu_s", cpu}, {"ngspice_cpu_s_by_sensor", cpu_by},
                      {"wall_s", wall},
                      {"failed_parts", failures.size()}, {"failures", failures}};
          std::ofstream rf(record);
          rf << rec.dump(1) << "\n";
        }
        std::cout << fmt::format("grid: {} points, {} failed parts, ngspice CPU {:.0f} s, wall {:.0f} s\n",
                                 points.size(), failures.size(), cpu, wall);
        return 0;
      }
      const auto committed = sense::read_grid_csv(grid);
      const auto diffs = sense::compare_rows(committed, rows, 0.01, 1e-4);
      for (const auto& d : diffs) std::cout << "FAIL " << d << "\n";
      std::cout << fmt::format("sense check: {} fixed points x 3 sensors against {}: {} differences; ngspice CPU {:.0f} s\n",
                               points.size(), grid, diffs.size(), cpu);
      return diffs.empty() ? 0 : 1;
    }
    if (sr->parsed()) {
      auto rows = sense::read_grid_csv(grid);
      spice::RunOptions ro;
      ro.run_root = build + "/run/rerun-" + latch;
      ro.workers = workers;
      sense::SensorSettings ss;
      ss.ring.vro = sense::grid_vro(rows);
      const auto t0 = std::chrono::steady_clock::now();
      std::vector<std::string> failures;
      double cpu = 0;
      sense::rerun_latch(rows, latch == "dfrbp2" ? 0 : (latch == "dlhq1" ? 1 : -1), ss, ro, &failures, &cpu);
      const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      for (const auto& f : failures) std::cout << "failed: " << f << "\n";
      // Keep the file's comment lines, and add one naming this run.
      std::vector<std::string> comments;
      {
        std::ifstream in(grid);
        std::string l;
        while (std::getline(in, l))
          if (l.rfind("# ", 0) == 0) comments.push_back(l.substr(2));
      }
      comments.push_back("Column " + latch + " re-run by `arcdelay sense rerun` (src/cli/main.cpp); run record: " + record + ".");
      std::ofstream f(grid);
      f << sense::grid_csv(rows, comments);
      if (!f) throw Error(grid + ": write failed");
      json rec = {{"generator", "arcdelay sense rerun --record (src/cli/main.cpp)"},
                  {"commit", git_commit()}, {"date", now_utc()}, {"command", cmdline},
                  {"cores", spice::default_workers()}, {"workers", workers > 0 ? workers : spice::default_workers()},
                  {"latch", latch}, {"points", rows.size()}, {"ngspice_cpu_s", cpu}, {"wall_s", wall},
                  {"failed_parts", failures.size()}, {"failures", failures}};
      std::ofstream rf(record);
      rf << rec.dump(1) << "\n";
      std::cout << fmt::format("rerun {}: {} points, {} failed, ngspice CPU {:.0f} s, wall {:.0f} s\n", latch,
                               rows.size(), failures.size(), cpu, wall);
      return 0;
    }
    if (sd->parsed()) {
      spice::RunOptions ro;
      ro.run_root = build + "/run/die-" + die_name;
      ro.workers = workers;
      sense::SensorSettings ss;
      vro = sense::grid_vro(sense::read_grid_csv(grid));
      ss.ring = ring_at(vro, ro);
      const auto res = spice::run_jobs(sense::die_jobs(die_name, shift_mv(dp, dn), ss), ro);
      std::vector<std::string> failures;
      const auto row = sense::assemble_die(die_name, res, ss, &failures);
      if (!failures.empty()) {
        for (const auto& f : failures) std::cerr << "failed: " << f << "\n";
        throw Error("die " + die_name + ": a sensor failed; no die file is written");
      }
      fs::create_directories(out);
      const char* latches[2] = {"dfrbp2", "dlhq1"};
      for (int l = 0; l < 2; ++l) {
        const auto& lr = row.latch[l];
        if (lr.governing < 0) throw Error("die " + die_name + ": " + latches[l] + " has no governing value (both censored)");
        const std::string file = out + "/" + die_name + (l ? "-dlhq1" : "") + ".toml";
        std::ofstream f(file);
        f << "# Die " << die_name << ": sensor values simulated by `arcdelay sense die` (src/cli/main.cpp)\n"
          << "# at an offset kept in the truth file; do not edit. Commit " << git_commit() << ".\n"
          << fmt::format("v_ro = {:.2f}\n\n[ring]\ncell = \"sg13g2_inv_1\"\nstages = 19\nf_mhz = {:.7g}\n\n", vro, row.f_mhz)
          << fmt::format("[retention]\nlatch = \"{}\"\nvdr_mv = {:.4f}\ngoverning = {}\n", latches[l], lr.vdr_max_mv, lr.governing);
        if (!f) throw Error(file + ": write failed");
        std::cout << "wrote " << file << "\n";
      }
      std::ofstream t(truth, std::ios::app);
      t << fmt::format("{},{:.4f},{:.4f}\n", die_name, dp, dn);
      if (!t) throw Error(truth + ": write failed");
      return 0;
    }
    if (ft->parsed()) {
      const auto rows = sense::read_grid_csv(grid);
      if (!out.empty()) {
        std::vector<std::string> mq;
        const std::string run = fmt::format("Run: `{}` at commit {}, {}.", cmdline, git_commit(), now_utc());
        const std::string text = fit::fit_report(rows, grid, run, &mq);
        fs::create_directories(fs::path(out).parent_path());
        std::ofstream f(out);
        f << text;
        if (!f) throw Error(out + ": write failed");
        if (!misses_out.empty()) {
          std::ofstream m(misses_out);
          for (const auto& x : mq) m << x << "\n";
        }
        std::cout << "wrote " << out << "; dlhq_1 held-out misses: " << mq.size() << "\n";
      }
      const auto g = fit::heldout_gate(rows);
      for (const auto& i : g.inversions)
        if (i.miss) std::cout << "MISS " << i.id << ": " << i.why << "\n";
      std::cout << fmt::format("held-out gate (dfrbp_2 master and ring): {} points, {} misses, largest error {:.4f} mV at {}: {}\n",
                               g.points, g.misses, g.worst_mv, g.worst_id, g.pass ? "PASS" : "FAIL");
      return (gate_only && !g.pass) ? 1 : 0;
    }
    if (lc->parsed()) {
      const auto sol = located(die_file, grid);
      std::cout << fmt::format("locate {}: dVth_p = {:+.3f} mV, dVth_n = {:+.3f} mV ({} iterations; residuals V_DR {:.2e} mV, F {:.2e} MHz){}\n",
                               die_file, sol.p, sol.n, sol.iterations, sol.res_v_mv, sol.res_f,
                               sol.at_edge ? "; " + sol.note : "");
      return 0;
    }
    if (rn->parsed()) {
      if (cells.empty()) cells = {"sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"};
      const auto sol = located(run_die, grid);
      std::cout << fmt::format("1. located {}: dVth_p = {:+.3f} mV, dVth_n = {:+.3f} mV ({} iterations){}\n", run_die,
                               sol.p, sol.n, sol.iterations, sol.at_edge ? "; " + sol.note : "");
      const auto hdr = liberty::read_header(kit.typ_liberty);
      const auto sks = liberty::read_skeletons(cells_dir, cells);
      std::map<std::string, json> stores;
      std::vector<std::string> left_out;
      double cpu = 0;
      for (const auto& sk : sks) {
        chr::CharOptions o;
        o.corner = "die";
        o.shift = shift_mv(sol.p, sol.n);
        o.workers = workers;
        o.build_dir = build;
        stores[sk.cell] = chr::characterise_cell(sk, hdr, kit, o);
        cpu += stores[sk.cell].at("cpu_seconds").get<double>();
      }
      const std::string lib_out = build + "/liberty/arcdelay_die.lib";
      const std::vector<std::string> comment = {
          "Generated by zerooffset-arcdelay: `arcdelay run` (src/cli/main.cpp); do not edit.",
          fmt::format("Cells characterised with DELVTO at the estimated point of {}:", run_die),
          fmt::format("dVth_p = {:+.3f} mV, dVth_n = {:+.3f} mV (cornerMOSlv.lib mos_tt, 25 C, 1.20 V).", sol.p, sol.n)};
      write_liberty_file(hdr, kit, "arcdelay_die", comment, sks, stores, lib_out, &left_out);
      std::cout << fmt::format("2. characterised {} cell(s) there: ngspice CPU {:.0f} s\n", sks.size(), cpu);
      for (const auto& m : left_out) std::cout << "   left out: " << m << "\n";
      std::cout << "3. wrote " << lib_out << "\n"
                << "4. timing of the default design: not built (signoff/pending, project:calculator)\n";
      return 0;
    }
    if (ug->parsed()) {
      const auto truth = chr::read_truth(truth_file);
      std::vector<chr::UnseenDie> dies;
      for (const auto& f : die_files) {
        chr::UnseenDie d;
        d.name = fs::path(f).stem().string();
        auto it = truth.find(d.name);
        if (it == truth.end()) throw Error(truth_file + ": no true offsets of die " + d.name);
        const auto sol = located(f, grid);
        d.est_p = sol.p;
        d.est_n = sol.n;
        d.true_p = it->second.first;
        d.true_n = it->second.second;
        dies.push_back(d);
      }
      const auto hdr = liberty::read_header(kit.typ_liberty);
      const auto sks = liberty::read_skeletons(cells_dir, cells);
      chr::UnseenOptions uo;
      uo.build_dir = build + "/unseen";
      uo.workers = workers;
      uo.typ_lib = typ_lib;
      const auto t0 = std::chrono::steady_clock::now();
      const auto r = chr::run_unseen_gate(sks, hdr, kit, dies, uo,
                                          fmt::format("Run: `{}` at commit {}, {}.", cmdline, git_commit(), now_utc()));
      const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      fs::create_directories(fs::path(report_out).parent_path());
      std::ofstream f(report_out);
      f << r.report;
      if (!f) throw Error(report_out + ": write failed");
      for (const auto& j : r.verdict.judged)
        if (j.miss) std::cout << "MISS " << j.line << "\n";
      std::cout << fmt::format("unseen-point gate: {} dies, {} values, {} misses, largest use of a bound {:.3f}: {}; "
                               "{} transients, ngspice CPU {:.0f} s, wall {:.0f} s; report {}\n",
                               dies.size(), r.verdict.values, r.verdict.misses, r.verdict.worst_use,
                               r.verdict.pass ? "PASS" : "FAIL", r.transients, r.cpu_s, wall, report_out);
      return r.verdict.pass ? 0 : 1;
    }
    if (tw->parsed()) {
      if (!at_die.empty()) {
        const auto sol = located(at_die, grid);
        dp = sol.p;
        dn = sol.n;
      }
      const auto libsc = spice::read_subckts(kit.stdcell_spice);
      for (const auto& c : cells) {
        const auto devs = spice::flatten_cell(libsc, c);
        std::cout << spice::write_twin_file(build, corner, libsc.at(c), devs, shift_mv(dp, dn)) << "\n";
      }
      return 0;
    }
  } catch (const std::exception& e) {
    std::cerr << "arcdelay: error: " << e.what() << "\n";
    return 2;
  }
  return 0;
}
