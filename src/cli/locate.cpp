// arcdelay locate: a die's position in threshold space
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>
#include <fmt/format.h>

#include "cli/common.h"

namespace arcdelay::cli {

namespace {

struct Locate {
  std::string die_file, grid = default_grid();

  int run();
};

int Locate::run() {
  const auto sol = located(die_file, grid);
  std::cout << fmt::format("locate {}: dVth_p = {:+.3f} mV, dVth_n = {:+.3f} mV ({} iterations; residuals V_DR {:.2e} mV, F {:.2e} MHz){}\n",
                           die_file, sol.p, sol.n, sol.iterations, sol.res_v_mv, sol.res_f,
                           sol.at_edge ? "; " + sol.note : "");
  return 0;
}

}  // namespace

Command add_locate(CLI::App& app, Context&) {
  auto command = std::make_shared<Locate>();
  auto* sub = app.add_subcommand("locate", "invert a die file's sensor values (§5.5)");
  sub->add_option("die", command->die_file, "die file (TOML)")->required();
  sub->add_option("--grid", command->grid, "sensor grid CSV whose fit set the surfaces are fitted on");
  return {sub, [command] { return command->run(); }};
}

}  // namespace arcdelay::cli
