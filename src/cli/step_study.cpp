// arcdelay step-study: the step-halving study of the constraint benches
#include <algorithm>
#include <cmath>
#include <map>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "char/characterise.h"
#include "char/steps.h"
#include "cli/common.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/skeleton.h"

namespace arcdelay::cli {

namespace {

namespace fs = std::filesystem;

struct StepStudy {
  std::string build = "build", cells_dir = default_cells_dir(), out;
  int workers = 0;
  std::vector<std::string> points = {"0,0", "3,3", "3,0"};

  int run(const Context& context);
};

int StepStudy::run(const Context& context) {
  const auto& kit = context.kit;
  const auto hdr = liberty::read_header(kit.typ_liberty);
  const auto grids = index_points(hdr, cells_dir);
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  // Every class at every point (a pulse's row once)
  std::vector<chr::StepCase> cases;
  for (const auto& text : points) {
    int i = 0, j = 0;
    char comma = 0;
    std::istringstream in(text);
    if (!(in >> i >> comma >> j) || comma != ',' || !in.eof()) throw Error("--point " + text + ": not I,J");
    for (const auto& c : chr::step_study_cases(i, j)) {
      bool seen = false;
      for (const auto& d : cases) seen = seen || (d.cls == c.cls && d.i == c.i && d.j == c.j);
      if (!seen) cases.push_back(c);
    }
  }
  std::stable_sort(cases.begin(), cases.end(), [](const auto& a, const auto& b) { return a.cls < b.cls; });
  const auto bounds = chr::step_study_bounds();
  const chr::ConstraintSettings s;

  // Every case at every bound, one job each, in one pool
  struct Run {
    size_t c, b;
    chr::ConstraintJob job;
  };
  std::vector<Run> runs;
  std::vector<spice::Job> jobs;
  for (size_t c = 0; c < cases.size(); ++c) {
    const auto& sc = cases[c];
    const auto sk = liberty::read_skeleton(cells_dir + "/" + sc.cell + ".lib");
    const auto plans = chr::plan_constraints(sk);
    const auto devices = spice::flatten_cell(lib, sc.cell);
    for (size_t b = 0; b < bounds.size(); ++b) {
      chr::CharOptions o;
      set_axes(grids, &o);
      o.arcs = {sc.arc};
      o.constraint_table[sc.arc] = sc.table;
      o.cpoints = {{sc.i, sc.j}};
      o.side_states = {sc.side};
      o.histories = {sc.history};
      o.constraint_step_s = bounds[b];
      auto cj = chr::constraint_jobs(sk, hdr, lib.at(sc.cell).ports, devices, plans, o, s);
      if (cj.size() != 1 || cj[0].pts.size() != 1)
        throw Error(fmt::format("step study: {} {} side {} at ({}, {}) gives {} job(s), not one point", sc.arc,
                                sc.table, sc.side, sc.i, sc.j, cj.size()));
      cj[0].job.id += fmt::format(".p{}_{}.b{}", sc.i, sc.j, b);
      jobs.push_back(cj[0].job);
      runs.push_back({c, b, cj[0]});
    }
  }
  spice::RunOptions ro;
  ro.run_root = (fs::path(build) / "run" / "step-study").string();
  ro.workers = workers;
  const auto results = spice::run_jobs(jobs, ro);

  std::vector<std::vector<double>> values(cases.size(), std::vector<double>(bounds.size(), NAN));
  std::vector<std::vector<int>> transients(cases.size(), std::vector<int>(bounds.size(), 0));
  std::vector<std::vector<double>> cpu(cases.size(), std::vector<double>(bounds.size(), 0));
  std::vector<std::string> notes;
  for (size_t r = 0; r < runs.size(); ++r) {
    const auto d = chr::decide_constraint_job(runs[r].job, results[r], hdr.nom_voltage, s);
    cpu[runs[r].c][runs[r].b] = results[r].cpu_seconds;
    if (d.at(0).counted) transients[runs[r].c][runs[r].b] = d[0].result.transients;
    if (d.at(0).error.empty()) values[runs[r].c][runs[r].b] = d[0].result.value_s;
    else notes.push_back(cases[runs[r].c].cls + fmt::format(" at {:.4g} ps: ", bounds[runs[r].b] * 1e12) + d[0].error);
  }

  // The ladders, and each class's bound: the least of its points' choices
  std::ostringstream t;
  t << "| class | point | ";
  for (double b : bounds) t << fmt::format("{:g} ps | ", b * 1e12);
  t << "holds to |\n|---|---|";
  for (size_t b = 0; b <= bounds.size(); ++b) t << "---|";
  t << "\n";
  std::map<std::string, chr::StepChoice> chosen;
  for (size_t c = 0; c < cases.size(); ++c) {
    const auto& sc = cases[c];
    const auto choice = chr::choose_step_bound(bounds, values[c], s.resolution_s);
    t << "| " << sc.cls << " | " << sc.arc << " " << sc.table << ", " << sc.side
      << (sc.history.empty() ? "" : ", from history " + sc.history) << fmt::format(", ({}, {})", sc.i, sc.j) << " | ";
    for (size_t b = 0; b < bounds.size(); ++b)
      t << (std::isnan(values[c][b]) ? std::string("failed") : fmt::format("{:.2f}", values[c][b] * 1e12)) << " | ";
    t << (choice.ok ? fmt::format("{:g} ps", choice.bound_s * 1e12) : "none: " + choice.why) << " |\n";
    auto it = chosen.find(sc.cls);
    if (it == chosen.end()) chosen[sc.cls] = choice;
    else if (it->second.ok && (!choice.ok || choice.bound_s < it->second.bound_s)) it->second = choice;
  }
  int failed = 0;
  t << "\n| class | step bound |\n|---|---|\n";
  for (const auto& [cls, choice] : chosen) {
    t << "| " << cls << " | " << (choice.ok ? fmt::format("{:g} ps", choice.bound_s * 1e12) : "none: " + choice.why)
      << " |\n";
    if (!choice.ok) ++failed;
  }
  t << "\n| class | point | ";
  for (double b : bounds) t << fmt::format("{:g} ps | ", b * 1e12);
  t << "\n|---|---|";
  for (size_t b = 0; b < bounds.size(); ++b) t << "---|";
  t << "\n";
  for (size_t c = 0; c < cases.size(); ++c) {
    t << "| " << cases[c].cls << fmt::format(" | ({}, {}) | ", cases[c].i, cases[c].j);
    for (size_t b = 0; b < bounds.size(); ++b)
      t << fmt::format("{} / {:.1f} s", transients[c][b], cpu[c][b]) << " | ";
    t << "\n";
  }
  std::cout << t.str();
  for (const auto& n : notes) std::cout << "note: " << n << "\n";
  if (!out.empty()) {
    std::ofstream f(out);
    f << "<!-- " << context.cmdline << " at " << git_commit() << ", " << now_utc() << " -->\n" << t.str();
    for (const auto& n : notes) f << "\nnote: " << n << "\n";
    if (!f) throw Error(out + ": write failed");
  }
  return failed ? 1 : 0;
}

}  // namespace

Command add_step_study(CLI::App& app, Context& context) {
  auto command = std::make_shared<StepStudy>();
  auto* sub = app.add_subcommand("step-study",
                                 "step-halving study of the constraint benches: each class at a few grid points and "
                                 "step bounds from 0.375 to 24 ps; exits 1 where no bound holds");
  sub->add_option("--point", command->points,
                  "a grid point I,J of every class (a pulse: row I); repeat for more (default 0,0 3,3 3,0)");
  sub->add_option("--workers", command->workers, "ngspice workers (default: cores)");
  sub->add_option("--build", command->build, "build folder");
  sub->add_option("--cells-dir", command->cells_dir, "folder of the skeletons and index_points.toml");
  sub->add_option("--out", command->out, "also write the tables (Markdown) here");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
