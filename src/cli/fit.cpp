// arcdelay fit: fit the committed grid, write its report, run the held-out gate
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cli/common.h"
#include "common/error.h"
#include "fit/gate.h"
#include "sense/grid.h"

namespace arcdelay::cli {

namespace {

namespace fs = std::filesystem;

struct Fit {
  std::string grid = default_grid(), out, misses_out;
  bool gate_only = false;

  int run(const Context& context);
};

int Fit::run(const Context& context) {
  const auto& cmdline = context.cmdline;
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

}  // namespace

Command add_fit(CLI::App& app, Context& context) {
  auto command = std::make_shared<Fit>();
  auto* sub = app.add_subcommand("fit", "fit the committed grid, write reports/fit.md, run the held-out gate (§5)");
  sub->add_option("--grid", command->grid, "sensor grid CSV")->required();
  sub->add_option("--out", command->out, "report (Markdown)");
  sub->add_option("--misses", command->misses_out, "write dlhq_1's held-out misses here, one a line");
  sub->add_flag("--gate", command->gate_only, "exit non-zero when the held-out gate misses");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
