// arcdelay: the command line of zerooffset-arcdelay (architecture §11)
#include <iostream>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "cli/common.h"
#include "spice/kit.h"

using namespace arcdelay;

int main(int argc, char** argv) {
  CLI::App app{"arcdelay: threshold-space location and latch/clock-gate characterisation on IHP SG13G2"};
  app.require_subcommand(1);
  cli::Context context;
  for (int i = 0; i < argc; ++i) context.cmdline += (i ? " " : "") + std::string(argv[i]);

  const std::vector<cli::Command> commands = {
      cli::add_characterise(app, context),
      cli::add_liberty(app, context),
      cli::add_twin(app, context),
      cli::add_retention(app, context),
      cli::add_sense(app, context),
      cli::add_fit(app, context),
      cli::add_locate(app, context),
      cli::add_run(app, context),
      cli::add_unseen_gate(app, context),
      cli::add_skeleton_check(app, context),
      cli::add_between_points(app, context),
      cli::add_step_study(app, context),
      cli::add_time(app, context),
      cli::add_paths(app, context),
  };

  CLI11_PARSE(app, argc, argv);
  try {
    for (const auto& command : commands)
      if (command.sub->parsed() && !command.needs_kit) return command.run();
    context.kit = spice::kit_paths();
    for (const auto& command : commands)
      if (command.sub->parsed()) return command.run();
  } catch (const std::exception& e) {
    std::cerr << "arcdelay: error: " << e.what() << "\n";
    return 2;
  }
  return 0;
}
