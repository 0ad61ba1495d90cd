// arcdelay unseen-gate: the written die libraries' constraint tables against twin runs at the truth
#include <algorithm>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <tuple>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "char/unseen.h"
#include "cli/common.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"

namespace arcdelay::cli {

namespace {

namespace fs = std::filesystem;

struct UnseenGate {
  std::vector<std::string> libraries = {"die_a=" + source_dir() + "/liberty/die/arcdelay_die.lib"};
  std::vector<std::string> sensitivity_dies = {"die_b", "die_c"};
  std::string dies_dir = source_dir() + "/tests/cases/dies";
  std::string truth_file = source_dir() + "/tests/cases/dies/truth.csv";
  std::string pending = source_dir() + "/signoff/pending";
  std::string report_out = "build/unseen/report.md", typ_lib = source_dir() + "/liberty/typ/arcdelay_typ.lib";
  std::string grid = default_grid(), build = "build", cells_dir = default_cells_dir();
  std::vector<std::string> cells;
  int workers = 0;

  int run(const Context& context);
};

int UnseenGate::run(const Context& context) {
  const auto truth = chr::read_truth(truth_file);
  auto true_offsets = [&](const std::string& die) {
    auto it = truth.find(die);
    if (it == truth.end()) throw Error(truth_file + ": no row of die " + die);
    return it->second;
  };
  std::vector<chr::UnseenLibrary> libs;
  for (const auto& pair : libraries) {
    const auto eq = pair.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == pair.size())
      throw Error("--library takes DIE=LIBRARY, not '" + pair + "'");
    chr::UnseenLibrary L;
    L.die = pair.substr(0, eq);
    L.path = pair.substr(eq + 1);
    if (!fs::exists(L.path)) throw Error(L.path + ": no such library");
    // The library's corner is its folder's name (liberty/die/arcdelay_die.lib: die).
    L.corner = fs::path(L.path).parent_path().filename().string();
    const auto sol = located((fs::path(dies_dir) / (L.die + ".toml")).string(), grid);
    L.est_p = sol.p;
    L.est_n = sol.n;
    std::tie(L.true_p, L.true_n) = true_offsets(L.die);
    L.left_out = chr::left_out_groups(pending, L.corner);
    L.carried = liberty::carried_groups(L.path);
    libs.push_back(L);
  }
  chr::UnseenOptions uo;
  uo.build_dir = build;
  uo.workers = workers;
  uo.typ_lib = typ_lib;
  // A judged die stays here: its library may not carry the table the plane takes.
  for (const auto& d : sensitivity_dies) uo.extra_dies[d] = true_offsets(d);
  const auto hdr = liberty::read_header(context.kit.typ_liberty);
  const auto sks = liberty::read_skeletons(cells_dir, cells);
  const auto t0 = std::chrono::steady_clock::now();
  const auto r = chr::run_unseen_gate(sks, hdr, context.kit, libs, uo,
                                      fmt::format("Run: `{}` at commit {}, {}.", context.cmdline, git_commit(), now_utc()));
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  fs::create_directories(fs::path(report_out).parent_path());
  std::ofstream f(report_out);
  f << r.report;
  if (!f) throw Error(report_out + ": write failed");
  for (const auto& j : r.verdict.judged)
    if (j.miss) std::cout << "MISS " << j.line << "\n";
  std::cout << fmt::format("unseen-point gate: {} libraries, {} values, {} misses, largest use of the bound {:.3f}: {}; "
                           "{} transients, ngspice CPU {:.0f} s, wall {:.0f} s; report {}\n",
                           libs.size(), r.verdict.values, r.verdict.misses, r.verdict.worst_use,
                           r.verdict.pass ? "PASS" : "FAIL", r.transients, r.cpu_s, wall, report_out);
  return r.verdict.pass ? 0 : 1;
}

}  // namespace

Command add_unseen_gate(CLI::App& app, Context& context) {
  auto command = std::make_shared<UnseenGate>();
  auto* sub = app.add_subcommand("unseen-gate", "the constraint gate at unseen points (architecture §8.2); fails on a miss");
  sub->add_option("--library", command->libraries, "DIE=LIBRARY, a written die library and its die (default: die_a)");
  sub->add_option("--sensitivity-dies", command->sensitivity_dies,
                  "dies run for the sensitivity figure alone where no judged twin gives its table (default: die_b, die_c)")
      ->delimiter(',');
  sub->add_option("--dies-dir", command->dies_dir, "folder of the die files DIE.toml");
  sub->add_option("--truth", command->truth_file, "true offsets of the dies");
  sub->add_option("--grid", command->grid, "sensor grid CSV on which the dies are located");
  sub->add_option("--pending", command->pending, "the pending list naming the groups left out of each library");
  sub->add_option("--cells", command->cells, "cells of the sample")->required()->delimiter(',');
  sub->add_option("--typ-lib", command->typ_lib, "committed typ Liberty, the (0, 0) point of the sensitivity plane");
  sub->add_option("--report", command->report_out, "report (Markdown)");
  sub->add_option("--workers", command->workers, "ngspice workers");
  sub->add_option("--build", command->build, "build folder");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
