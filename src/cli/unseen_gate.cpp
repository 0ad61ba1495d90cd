// arcdelay unseen-gate: tables at each default die's estimate against direct runs at its truth
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "char/unseen.h"
#include "cli/common.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/skeleton.h"

namespace arcdelay::cli {

namespace {

namespace fs = std::filesystem;

struct UnseenGate {
  std::vector<std::string> die_files = {source_dir() + "/tests/cases/dies/die_a.toml",
                                        source_dir() + "/tests/cases/dies/die_b.toml",
                                        source_dir() + "/tests/cases/dies/die_c.toml"};
  std::string truth_file = source_dir() + "/tests/cases/dies/truth.csv";
  std::string report_out = "build/unseen/report.md", typ_lib = source_dir() + "/liberty/typ/arcdelay_typ.lib";
  std::string grid = default_grid(), build = "build", cells_dir = default_cells_dir();
  std::vector<std::string> cells;
  int workers = 0;

  int run(const Context& context);
};

int UnseenGate::run(const Context& context) {
  const auto& kit = context.kit;
  const auto& cmdline = context.cmdline;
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

}  // namespace

Command add_unseen_gate(CLI::App& app, Context& context) {
  auto command = std::make_shared<UnseenGate>();
  auto* sub = app.add_subcommand("unseen-gate", "the unseen-point gate of architecture §8.2; fails on a miss");
  sub->add_option("--dies", command->die_files, "die files (default: die_a, die_b, die_c)");
  sub->add_option("--truth", command->truth_file, "true offsets of the dies (read only here)");
  sub->add_option("--grid", command->grid, "sensor grid CSV on which the dies are located");
  sub->add_option("--cells", command->cells, "cells of the sample")->required()->delimiter(',');
  sub->add_option("--typ-lib", command->typ_lib, "committed typ Liberty, the (0, 0) point of the sensitivity plane");
  sub->add_option("--report", command->report_out, "report (Markdown)");
  sub->add_option("--workers", command->workers, "ngspice workers");
  sub->add_option("--build", command->build, "build folder");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
