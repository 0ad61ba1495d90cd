// arcdelay time: the calculator on a netlist, its SDC and a library (architecture §7.5)
#include <fstream>
#include <iostream>
#include <memory>

#include <CLI/CLI.hpp>

#include "cli/common.h"
#include "common/error.h"
#include "sta/report.h"
#include "sta/timer.h"

namespace arcdelay::cli {

namespace {

struct Time {
  std::string library, verilog, top, sdc, json_out;

  int run() const {
    const auto timing = sta::time_design(library, verilog, top, sdc);
    const sta::ReportHeader header{top, library, verilog, sdc};
    sta::write_report(std::cout, header, timing->result, timing->sdc.warnings);
    if (!json_out.empty()) {
      std::ofstream out(json_out);
      out << sta::report_json(header, timing->result, timing->sdc.warnings).dump(2) << "\n";
      if (!out) throw Error(json_out + ": write failed");
    }
    return 0;
  }
};

}  // namespace

// The calculator reads its three files only, so it runs without the kit.
Command add_time(CLI::App& app, Context&) {
  auto command = std::make_shared<Time>();
  auto* sub = app.add_subcommand("time", "time a netlist of the characterised cells against an SDC (§7)");
  sub->add_option("--lib", command->library, "Liberty library")->required();
  sub->add_option("--verilog", command->verilog, "structural Verilog netlist")->required();
  sub->add_option("--top", command->top, "top module")->required();
  sub->add_option("--sdc", command->sdc, "SDC constraints")->required();
  sub->add_option("--json", command->json_out, "write the report's data here as JSON");
  return {sub, [command] { return command->run(); }, false};
}

}  // namespace arcdelay::cli
