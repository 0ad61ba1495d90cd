// arcdelay paths: the timed-path study and its gate (architecture §7.6, §8.2)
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
#include "paths/report.h"
#include "paths/study.h"

namespace arcdelay::cli {

namespace {

namespace fs = std::filesystem;

struct Paths {
  std::vector<std::string> designs, points;
  std::string truth = source_dir() + "/tests/cases/dies/truth.csv", kit_library, build = "build", report;
  int workers = 0;

  int run(const Context& context);
};

int Paths::run(const Context& context) {
  const auto t0 = std::chrono::steady_clock::now();
  paths::StudyOptions options;
  for (const std::string& d : designs) options.designs.push_back(paths::design_files(d));

  // Points: NAME=LIBRARY; typ runs SPICE at zero offsets, a die at its true offsets
  for (const std::string& p : points) {
    const auto eq = p.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == p.size())
      throw Error("--point " + p + ": give NAME=LIBRARY (typ, or a die of the truth file)");
    paths::Point point;
    point.name = p.substr(0, eq);
    point.library = p.substr(eq + 1);
    if (!fs::is_regular_file(point.library)) fail_at(point.library, 0, "no Liberty for the point " + point.name);
    if (point.name != "typ") {
      const auto [dp, dn] = chr::truth_of(truth, point.name);
      point.shift = shift_mv(dp, dn);
    }
    options.points.push_back(point);
  }
  options.kit_library = kit_library.empty() ? context.kit.typ_liberty : kit_library;
  options.run_root = build + "/paths";
  options.workers = workers;

  const paths::StudyResult result = paths::run_study(options, context.kit);

  if (!report.empty()) {
    paths::RunRecord record;
    record.commit = git_commit();
    record.command = context.cmdline;
    record.date = now_utc();
    record.cores = spice::default_workers();
    record.workers = workers > 0 ? workers : spice::default_workers();
    record.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    if (fs::path(report).has_parent_path()) fs::create_directories(fs::path(report).parent_path());
    std::ofstream out(report);
    paths::write_report(out, options, result, record);
    if (!out) throw Error(report + ": write failed");
  }
  for (const std::string& m : result.misses) std::cout << "MISS " << m << "\n";
  int figures = 0;
  for (const auto& r : result.runs) figures += static_cast<int>(r.judged.size());
  std::cout << fmt::format("timed paths: {} designs at {} points, {} figures, {} misses; SPICE {} transients, {:.0f} s of "
                           "ngspice CPU{}\n",
                           options.designs.size(), options.points.size(), figures, result.misses.size(),
                           result.transients, result.spice_cpu_seconds, report.empty() ? "" : "; report " + report);
  return result.passed() ? 0 : 1;
}

}  // namespace

Command add_paths(CLI::App& app, Context& context) {
  auto command = std::make_shared<Paths>();
  auto* sub = app.add_subcommand("paths", "the timed-path gate: designs at points against SPICE and OpenSTA (§7.6)");
  sub->add_option("--design", command->designs, "design folder (NAME.v, NAME.sdc, stimulus.toml)")->required();
  sub->add_option("--point", command->points, "NAME=LIBRARY: typ, or a die of --truth with its Liberty")->required();
  sub->add_option("--truth", command->truth, "true offsets of the dies (SPICE runs there)");
  sub->add_option("--kit-lib", command->kit_library, "the Liberty of the kit column (default: the kit's typical)");
  sub->add_option("--workers", command->workers, "ngspice workers (default: cores)");
  sub->add_option("--build", command->build, "build folder (runs go to BUILD/paths)");
  sub->add_option("--report", command->report, "write the report (Markdown) here");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
