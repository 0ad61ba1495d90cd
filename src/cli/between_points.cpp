// arcdelay between-points: the between-point sweep of the written libraries (architecture §6.1)
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "char/between.h"
#include "char/between_constraints.h"
#include "cli/common.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/skeleton.h"

namespace arcdelay::cli {

namespace {

namespace fs = std::filesystem;

struct BetweenPoints {
  std::vector<std::string> sweeps;  // CORNER:LIBRARY:CELL,CELL...
  std::string at_die, grid = default_grid(), cells_dir = default_cells_dir();
  std::string report, record, build = "build";
  int workers = 0;
  bool propose = false, constraints = false;
  std::vector<std::string> arcs, intervals;

  int run(const Context& context);
  int run_constraints(const Context& context);
};

struct SweepArgument {
  std::string corner, library;
  std::vector<std::string> cells;
};

SweepArgument parse_sweep(const std::string& s) {
  const auto a = s.find(':'), b = s.rfind(':');
  if (a == std::string::npos || a == b) throw Error("--sweep " + s + ": expected CORNER:LIBRARY:CELL,CELL,...");
  SweepArgument out{s.substr(0, a), s.substr(a + 1, b - a - 1), {}};
  for (size_t p = b + 1; p <= s.size();) {
    const size_t q = std::min(s.find(',', p), s.size());
    if (q > p) out.cells.push_back(s.substr(p, q - p));
    p = q + 1;
  }
  if (out.cells.empty()) throw Error("--sweep " + s + ": no cell");
  return out;
}

// The library's offsets: zero at typ, the die's estimated point elsewhere.
spice::Shift library_shift(const std::string& corner, const std::string& at_die, const std::string& grid) {
  if (corner == "typ") return {};
  if (at_die.empty()) throw Error("corner " + corner + " needs --die");
  const auto sol = located(at_die, grid);
  return shift_mv(sol.p, sol.n);
}

int BetweenPoints::run(const Context& context) {
  if (constraints) return run_constraints(context);
  if (!arcs.empty() || !intervals.empty() || !record.empty())
    throw Error("--arc, --interval and --record choose and count constraint centres: they need --constraints");
  const auto hdr = liberty::read_header(context.kit.typ_liberty);
  const auto grids = index_points(hdr, cells_dir);
  const auto t0 = std::chrono::steady_clock::now();
  std::vector<chr::BetweenResult> results;
  for (const auto& s : sweeps) {
    const auto arg = parse_sweep(s);
    chr::BetweenOptions o;
    o.corner = arg.corner;
    o.shift = library_shift(o.corner, at_die, grid);
    o.build_dir = build + "/between";
    o.workers = workers;
    o.propose = propose;
    const auto sks = liberty::read_skeletons(cells_dir, arg.cells);
    results.push_back(chr::sweep_library(arg.library, sks, hdr, context.kit, o));
    const auto& r = results.back();
    std::cout << fmt::format("{}: {} tables, {} centres, {} misses, {} failures; {} transients, ngspice CPU {:.0f} s\n",
                             o.corner, r.tables.size(), r.centres, r.misses, r.failures.size(), r.transients, r.cpu_s);
  }
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  const std::string run_line = fmt::format("Run: `{}` at commit {}, {}, {} workers, {:.0f} s wall.", context.cmdline,
                                           git_commit(), now_utc(),
                                           workers > 0 ? workers : spice::default_workers(), wall);
  if (!report.empty()) {
    fs::create_directories(fs::path(report).parent_path());
    std::ofstream f(report);
    f << chr::between_report(results, grids.at("TIMING_DELAY_7x7ds1"), run_line);
    if (!f) throw Error(report + ": write failed");
    std::cout << "wrote " << report << "\n";
  }
  int misses = 0, failures = 0;
  for (const auto& r : results) {
    misses += r.misses;
    failures += static_cast<int>(r.failures.size());
    for (const auto& f : r.failures) std::cout << "FAILED " << f << "\n";
    for (const auto& t : r.tables)
      for (const auto& c : t.centres)
        if (c.miss)
          std::cout << fmt::format("MISS {} {} {} {} at ({:g} ns, {:g} pF): table {:.3f} ps, ngspice {:.3f} ps, use {:.3f}\n",
                                   r.corner, c.cell, c.arc, c.table, c.x1, c.x2, c.table_s * 1e12,
                                   c.spice_s * 1e12, c.use);
    if (propose)
      std::cout << fmt::format("{}: proposed index_1 [{}] ns, index_2 [{}] pF\n", r.corner,
                               fmt::join(r.propose_1_ns, ", "), fmt::join(r.propose_2_pf, ", "));
  }
  std::cout << fmt::format("between-point sweep: {} misses, {} failures: {}\n", misses, failures,
                           misses == 0 && failures == 0 ? "PASS" : "FAIL");
  return misses == 0 && failures == 0 ? 0 : 1;
}

int BetweenPoints::run_constraints(const Context& context) {
  const auto hdr = liberty::read_header(context.kit.typ_liberty);
  const auto grids = index_points(hdr, cells_dir);
  std::vector<chr::IntervalPick> picks;
  for (const auto& text : intervals) picks.push_back(chr::parse_interval(text));
  const auto t0 = std::chrono::steady_clock::now();
  std::vector<chr::ConstraintSweep> results;
  for (const auto& s : sweeps) {
    const auto arg = parse_sweep(s);
    chr::ConstraintSweepOptions o;
    o.corner = arg.corner;
    o.shift = library_shift(o.corner, at_die, grid);
    o.build_dir = build + "/between-constraints";
    o.workers = workers;
    o.propose = propose;
    o.arcs = arcs;
    o.intervals = picks;
    const auto sks = liberty::read_skeletons(cells_dir, arg.cells);
    results.push_back(chr::sweep_constraints(arg.library, sks, hdr, context.kit, o));
    const auto& r = results.back();
    const auto cost = r.total();
    std::cout << fmt::format("{}: {} constraint tables, {} centres, {} misses, {} failures; {} searches, {} transients, "
                             "ngspice CPU {:.0f} s\n",
                             o.corner, r.tables.size(), r.centres, r.misses, r.failures.size(), cost.searches,
                             cost.transients, cost.cpu_s);
  }
  const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  const int used = workers > 0 ? workers : spice::default_workers();
  const std::string run_line = fmt::format("Run: `{}` at commit {}, {}, {} workers, {:.0f} s wall.", context.cmdline,
                                           git_commit(), now_utc(), used, wall);
  if (!report.empty()) {
    fs::create_directories(fs::path(report).parent_path());
    std::ofstream f(report);
    f << chr::constraint_sweep_report(results, grids, run_line);
    if (!f) throw Error(report + ": write failed");
    std::cout << "wrote " << report << "\n";
  }
  if (!record.empty()) {
    const nlohmann::json rec = {{"generator", "arcdelay between-points --constraints --record (src/cli/between_points.cpp)"},
                                {"commit", git_commit()},
                                {"date", now_utc()},
                                {"command", context.cmdline},
                                {"cores", spice::default_workers()},
                                {"workers", used},
                                {"wall_s", wall},
                                {"index_points_added", added_points_json(grids)},
                                {"sweeps", chr::constraint_sweep_record(results)}};
    fs::create_directories(fs::path(record).parent_path());
    std::ofstream f(record);
    f << rec.dump(1) << "\n";
    if (!f) throw Error(record + ": write failed");
    std::cout << "wrote " << record << "\n";
  }
  int misses = 0, failures = 0;
  for (const auto& r : results) {
    misses += r.misses;
    failures += static_cast<int>(r.failures.size());
    for (const auto& f : r.failures) std::cout << "FAILED " << f << "\n";
    for (const auto& t : r.tables)
      for (const auto& c : t.centres)
        if (c.miss)
          std::cout << fmt::format("MISS {} {} {} at {}: table {:.3f} ps, ngspice {:.3f} ps, use {:.3f}\n", r.corner,
                                   c.arc, c.table,
                                   std::isnan(c.x2) ? fmt::format("{:g} ns", c.x1)
                                                    : fmt::format("({:g}, {:g}) ns", c.x1, c.x2),
                                   c.table_s * 1e12, c.spice_s * 1e12, c.use);
    for (const auto& [tmpl, axes] : r.proposed)
      for (const auto& [axis, points] : axes)
        std::cout << fmt::format("{}: proposed {} index_{} [{}] ns\n", r.corner, tmpl, axis, fmt::join(points, ", "));
  }
  std::cout << fmt::format("between-point sweep of the constraint tables: {} misses, {} failures: {}\n", misses,
                           failures, misses == 0 && failures == 0 ? "PASS" : "FAIL");
  return misses == 0 && failures == 0 ? 0 : 1;
}

}  // namespace

Command add_between_points(CLI::App& app, Context& context) {
  auto command = std::make_shared<BetweenPoints>();
  auto* sub = app.add_subcommand("between-points",
                                 "run every delay and slew table, or with --constraints every constraint table, at the "
                                 "centre of each interval (§6.1); exits 1 on a miss");
  sub->add_option("--sweep", command->sweeps, "CORNER:LIBRARY:CELL,CELL,... (repeatable)")->required();
  sub->add_option("--die", command->at_die, "the die whose estimated point the non-typ libraries were characterised at");
  sub->add_option("--grid", command->grid, "sensor grid CSV on which --die is located");
  sub->add_option("--cells-dir", command->cells_dir, "folder of the skeletons and index_points.toml");
  sub->add_option("--report", command->report, "report (Markdown)");
  sub->add_option("--workers", command->workers, "ngspice workers");
  sub->add_option("--build", command->build, "build folder");
  sub->add_flag("--propose", command->propose, "run the edge midpoints of missed intervals and propose points to add");
  sub->add_flag("--constraints", command->constraints,
                "sweep the setup, hold, recovery, removal and pulse-width tables (bound 5 ps) in place of the delay tables");
  sub->add_option("--arc", command->arcs, "with --constraints: only these constraint groups (CELL/PIN/RELATED/TYPE[/WHEN])");
  sub->add_option("--interval", command->intervals,
                  "with --constraints: only these intervals, I,J of index_1 and index_2, each a number, last or * "
                  "(repeatable; a pulse width takes I)");
  sub->add_option("--record", command->record, "with --constraints: write a run record (JSON) here");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
