// arcdelay twin: write the series-gate twin netlist build/CORNER/CELL.sp
#include <iostream>
#include <memory>
#include <tuple>

#include <CLI/CLI.hpp>

#include "char/unseen.h"
#include "cli/common.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::cli {

namespace {

struct Twin {
  std::string corner = "typ", build = "build", grid = default_grid();
  std::vector<std::string> cells;
  double dp = 0, dn = 0;
  std::string at_die, truth, die_name;

  int run(const Context& context);
};

int Twin::run(const Context& context) {
  const auto& kit = context.kit;
  if (!at_die.empty()) {
    const auto sol = located(at_die, grid);
    dp = sol.p;
    dn = sol.n;
  }
  if (!truth.empty()) std::tie(dp, dn) = chr::truth_of(truth, die_name);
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
  auto* truth = sub->add_option("--truth", command->truth, "at the true offsets of --die-name in this file");
  auto* name = sub->add_option("--die-name", command->die_name, "the die's row in --truth");
  truth->needs(name);
  name->needs(truth);
  for (auto* o : {die, truth})
    for (const char* s : {"--dvth-p", "--dvth-n"}) sub->get_option(s)->excludes(o);
  die->excludes(truth);
  sub->add_option("--build", command->build, "build folder");
  sub->add_option("--grid", command->grid, "sensor grid CSV on which --die is located");
  return {sub, [command, &context] { return command->run(context); }};
}

}  // namespace arcdelay::cli
