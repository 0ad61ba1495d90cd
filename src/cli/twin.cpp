// arcdelay twin: write the series-gate twin netlist build/CORNER/CELL.sp
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>

#include "cli/common.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::cli {

namespace {

struct Twin {
  std::string corner = "typ", build = "build", grid = default_grid();
  std::vector<std::string> cells;
  double dp = 0, dn = 0;
  std::string at_die;

  int run(const Context& context);
};

int Twin::run(const Context& context) {
  const auto& kit = context.kit;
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

}  // namespace

Command add_twin(CLI::App& app, Context& context) {
  auto command = std::make_shared<Twin>();
  auto* sub = app.add_subcommand("twin", "write the series-gate twin build/CORNER/CELL.sp");
  sub->add_option("--corner", command->corner, "corner name");
  sub->add_option("--cells", command->cells, "cells")->required()->delimiter(',');
  sub->add_option("--dvth-p", command->dp, "mV");
  sub->add_option("--dvth-n", command->dn, "mV");
  auto* die = sub->add_option("--die", command->at_die, "at this die's estimated point (located on --grid)");
  sub->get_option("--dvth-p")->excludes(die);
  sub->get_option("--dvth-n")->excludes(die);
  sub->add_option("--build", command->build, "build folder");
  sub->add_option("--grid", command->grid, "sensor grid CSV on which --die is located");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
