// arcdelay skeleton-check: the sensitisation test of every constraint's when
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>

#include "char/sensitisation.h"
#include "cli/common.h"

namespace arcdelay::cli {

namespace {

struct SkeletonCheck {
  std::vector<std::string> cells;
  std::string cells_dir = default_cells_dir();
  bool verbose = false;

  int run() const { return chr::run_skeleton_check(cells_dir, cells, verbose, std::cout); }
};

}  // namespace

// It reads skeletons only, so it runs without the kit.
Command add_skeleton_check(CLI::App& app, Context&) {
  auto command = std::make_shared<SkeletonCheck>();
  auto* sub = app.add_subcommand("skeleton-check",
                                 "sensitisation test of every constraint's when (§6.3); exits 1 on a failure");
  sub->add_option("--cells", command->cells, "cells (default: every skeleton in --dir)")->delimiter(',');
  sub->add_option("--dir", command->cells_dir, "folder of the skeletons (default: cells/)");
  sub->add_flag("-v,--verbose", command->verbose, "print the groups that pass too");
  return {sub, [command] { return command->run(); }, false};
}

}  // namespace arcdelay::cli
