// OpenSTA as a second calculation of the calculator (architecture §8.3): on the three flip-flop
// designs and the three latch and clock-gate designs of tests/cases/sta with the committed typ
// library, every endpoint's worst setup and hold arrival and slack, and every latch's borrow and
// largest borrow on each edge of D, agree with `report_checks` within 0.5 ps. Also the readers of
// OpenSTA's reports, and `arcdelay time` on the command line.
#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

#include "common/error.h"
#include "sta/opensta.h"
#include "sta/timer.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::sta;
using arcdelay::testing::clock_gate_pins;
using arcdelay::testing::error_of;
using arcdelay::testing::project_file;
using arcdelay::testing::run_command;
using arcdelay::testing::run_opensta;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

constexpr double kTolerance = 0.0005;  // ns

std::string programme() {
  const char* b = std::getenv("ARCDELAY_BUILD");
  return std::string(b && *b ? b : ".") + "/arcdelay";
}

const char* kReport = R"(max_delay/setup group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
f2/D (sg13g2_sdfbbp_1)                  1.8220    0.3545    1.4675 (MET)
y (output)                              2.1000    2.7662   -0.6662 (VIOLATED)

max_delay/setup group vclk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
f2/D (sg13g2_sdfbbp_1)                  1.8220    0.3545    1.2675 (MET)

min_delay/hold group clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
f2/D (sg13g2_sdfbbp_1)                 -0.1069    0.3093    0.4161 (MET)
)";

const char* kLatchReport = R"(latch l1/D rise
Startpoint: d1 (input port clocked by clk)
Endpoint: l1 (positive level-sensitive latch clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock network delay (propagated)
   0.3000    0.3000 ^ input external delay
   0.0000    0.3000 ^ d1 (in)
   0.0000    0.3000 ^ l1/D (sg13g2_dlhq_1)
             0.3000   data arrival time

   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock source latency
   0.0000    0.0000 ^ clk (in)
   0.0997    0.0997 ^ g1/GCLK (sg13g2_lgcp_1)
   0.0000    0.0997 ^ l1/GATE (sg13g2_dlhq_1)
   0.0000    0.0997   clock reconvergence pessimism
   0.2003    0.3000   time borrowed from endpoint
             0.3000   data required time
-------------------------------------------------------------
             0.3000   data required time
            -0.3000   data arrival time
-------------------------------------------------------------
             0.0000   slack (MET)

Time Borrowing Information
----------------------------------------------
clk nominal pulse width                 0.6000
clock latency difference               -0.0127
library setup time                     -0.1011
----------------------------------------------
max time borrow                         0.4862
actual time borrow                      0.2003
----------------------------------------------


latch l1/D fall
No paths found.
clock_gating g1/GATE setup
Startpoint: f1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: g1 (rising clock gating-check end-point clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock source latency
   0.0000    0.0000 ^ clk (in)
   0.0000    0.0000 ^ f1/CLK (sg13g2_sdfbbp_1)
   0.3001    0.3001 ^ f1/Q (sg13g2_sdfbbp_1)
   0.0000    0.3001 ^ g1/GATE (sg13g2_lgcp_1)
             0.3001   data arrival time

   1.2000    1.2000   clock clk (rise edge)
   0.0000    1.2000   clock source latency
   0.0000    1.2000 ^ clk (in)
   0.0000    1.2000 ^ g1/CLK (sg13g2_lgcp_1)
   0.0000    1.2000   clock reconvergence pessimism
  -0.0936    1.1064   library setup time
             1.1064   data required time
-------------------------------------------------------------
             1.1064   data required time
            -0.3001   data arrival time
-------------------------------------------------------------
             0.8063   slack (MET)
)";

}  // namespace

TEST(OpenStaReport, EndpointsOfEverySectionAndGroup) {
  const OpenStaChecks checks = read_opensta_checks(kReport, "report");
  ASSERT_EQ(checks.setup.size(), 2u);
  EXPECT_DOUBLE_EQ(checks.setup.at("y").slack, -0.6662);
  // An endpoint of two groups keeps the least slack.
  EXPECT_DOUBLE_EQ(checks.setup.at("f2/D").slack, 1.2675);
  EXPECT_DOUBLE_EQ(checks.hold.at("f2/D").arrival, 0.3093);
}

TEST(OpenStaReport, AnUnknownLineOrAMissingSectionFails) {
  std::string garbled = kReport;
  garbled.replace(garbled.find("y (output)"), 10, "y  output ");
  EXPECT_EQ(error_of([&] { read_opensta_checks(garbled, "report"); }).rfind("report:7: a line of OpenSTA's report", 0), 0u);
  std::string warning = std::string("Warning: design.sdc line 2, set_input_delay ... not allowed.\n") + kReport;
  EXPECT_EQ(error_of([&] { read_opensta_checks(warning, "report"); }).rfind("report:1: ", 0), 0u);
  const std::string setup_only = std::string(kReport).substr(0, std::string(kReport).find("min_delay"));
  EXPECT_EQ(error_of([&] { read_opensta_checks(setup_only, "report"); }),
            "report: OpenSTA's report has no min_delay/hold section");
  EXPECT_EQ(error_of([&] { read_opensta_checks("No paths found.\n", "report"); }).rfind("report:1: ", 0), 0u);
  EXPECT_EQ(error_of([&] { read_opensta_checks("", "report"); }), "report: OpenSTA's report has no max_delay/setup section");
}

TEST(OpenStaReport, ComparisonJustInsideAndJustPastHalfAPicosecond) {
  OpenStaChecks theirs;
  theirs.setup["f2/D"] = {1.8220, 0.3545, 1.4675, 6};
  theirs.hold["f2/D"] = {-0.1069, 0.3093, 0.4161, 20};
  TimingResult ours;
  EndpointResult e;
  e.name = "f2/D";
  e.setup = CheckResult{};
  e.setup->arrival = 0.3545 + 0.00049;
  e.setup->slack = 1.4675 - 0.00049;
  e.hold = CheckResult{};
  e.hold->arrival = 0.3093;
  e.hold->slack = 0.4161;
  ours.endpoints.push_back(e);
  EXPECT_TRUE(compare_with_opensta(ours, theirs, kTolerance).empty());

  ours.endpoints[0].hold->slack = 0.4161 - 0.00051;
  auto differences = compare_with_opensta(ours, theirs, kTolerance);
  ASSERT_EQ(differences.size(), 1u);
  EXPECT_EQ(differences[0].rfind("f2/D hold slack", 0), 0u);

  ours.endpoints[0].hold.reset();
  theirs.setup["dout"] = {1.8, 0.29, 1.51, 7};
  differences = compare_with_opensta(ours, theirs, kTolerance);
  ASSERT_EQ(differences.size(), 2u);
  EXPECT_NE(differences[0].find("dout setup: OpenSTA checks it"), std::string::npos);
  EXPECT_NE(differences[1].find("f2/D hold: OpenSTA checks it"), std::string::npos);
}

TEST(OpenStaLatchReport, BorrowAndClockGatingFiguresAreRead) {
  const OpenStaLatchChecks checks = read_opensta_latch_checks(kLatchReport, "report");
  ASSERT_EQ(checks.latches.size(), 1u);
  const OpenStaLatch& l1 = checks.latches.at({"l1/D", kRise});
  EXPECT_DOUBLE_EQ(l1.arrival, 0.3);
  EXPECT_DOUBLE_EQ(l1.borrow, 0.2003);
  EXPECT_DOUBLE_EQ(l1.largest, 0.4862);
  EXPECT_DOUBLE_EQ(l1.slack, 0);
  EXPECT_EQ(checks.latches.count({"l1/D", kFall}), 0u);
  ASSERT_EQ(checks.gate_setup.size(), 1u);
  EXPECT_DOUBLE_EQ(checks.gate_setup.at("g1/GATE").required, 1.1064);
  EXPECT_DOUBLE_EQ(checks.gate_setup.at("g1/GATE").slack, 0.8063);
  EXPECT_TRUE(checks.gate_hold.empty());
}

TEST(OpenStaLatchReport, AnUnknownLineAMissingFigureOrATwiceReportedCheckFails) {
  auto with = [](const std::string& from, const std::string& to) {
    std::string text = kLatchReport;
    text.replace(text.find(from), from.size(), to);
    return text;
  };
  EXPECT_EQ(error_of([&] { read_opensta_latch_checks(with("time borrowed from endpoint", "time lent to endpoint"), "report"); })
                .rfind("report:22: a line of OpenSTA's report that is not understood", 0),
            0u);
  EXPECT_EQ(error_of([&] { read_opensta_latch_checks(with("max time borrow ", "max time lent   "), "report"); })
                .rfind("report:36: a line of OpenSTA's report that is not understood", 0),
            0u);
  EXPECT_EQ(error_of([&] { read_opensta_latch_checks(with("actual time borrow                      0.2003", ""), "report"); }),
            "report:1: OpenSTA's report of latch l1/D rise has no actual time borrow");
  EXPECT_EQ(error_of([&] { read_opensta_latch_checks(with("             0.8063   slack (MET)", ""), "report"); }),
            "report:43: OpenSTA's report of clock_gating g1/GATE setup has no slack");
  EXPECT_EQ(error_of([&] { read_opensta_latch_checks(with("latch l1/D fall", "latch l1/D rise"), "report"); }),
            "report:41: a second report of latch l1/D rise");
  EXPECT_EQ(error_of([&] { read_opensta_latch_checks(std::string("Warning: lib.lib line 3, unknown.\n") + kLatchReport, "report"); })
                .rfind("report:1: a line before any check is named", 0),
            0u);
}

TEST(OpenStaLatchReport, ComparisonJustInsideAndJustPastHalfAPicosecond) {
  OpenStaLatchChecks theirs;
  theirs.latches[{"l1/D", kRise}] = {0.3, 0.2003, 0.4862, 0.0, 1};
  theirs.gate_setup["g1/GATE"] = {1.1064, 0.3001, 0.8063, 43};
  theirs.gate_hold["g1/GATE"] = {-0.03, 0.25, 0.28, 70};
  TimingResult ours;
  LatchRow row;
  row.pin = "l1/D";
  row.data_edge = kRise;
  row.arrival = 0.3;
  row.borrow = 0.2003 + 0.00049;
  row.largest = 0.4862 - 0.00049;
  ours.latches.push_back(row);
  EndpointResult gate;
  gate.name = "g1/GATE";
  gate.clock_gating = true;
  gate.setup = CheckResult{};
  gate.setup->arrival = 0.3001;
  gate.setup->slack = 0.8063;
  gate.hold = CheckResult{};
  gate.hold->arrival = 0.25;
  gate.hold->slack = 0.28;
  ours.endpoints.push_back(gate);
  EXPECT_TRUE(compare_latches_with_opensta(ours, theirs, {"g1/GATE"}, kTolerance).empty());

  ours.latches[0].borrow = 0.2003 + 0.00051;
  ours.endpoints[0].hold->slack = 0.28 - 0.00051;
  auto differences = compare_latches_with_opensta(ours, theirs, {"g1/GATE"}, kTolerance);
  ASSERT_EQ(differences.size(), 2u);
  EXPECT_EQ(differences[0].rfind("l1/D rise borrow", 0), 0u);
  EXPECT_EQ(differences[1].rfind("g1/GATE clock-gating hold slack", 0), 0u);

  ours.latches[0].data_edge = kFall;
  ours.endpoints[0].hold.reset();
  differences = compare_latches_with_opensta(ours, theirs, {"g1/GATE", "g2/SCE"}, kTolerance);
  ASSERT_EQ(differences.size(), 5u);
  EXPECT_EQ(differences[0], "l1/D fall: the calculator checks it, OpenSTA does not");
  EXPECT_EQ(differences[1], "l1/D rise: OpenSTA checks it (line 1), the calculator does not");
  EXPECT_EQ(differences[2], "g1/GATE clock-gating hold: OpenSTA checks it (line 70), the calculator does not");
  EXPECT_EQ(differences[3], "g2/SCE clock-gating setup: neither side checks it");
  EXPECT_EQ(differences[4], "g2/SCE clock-gating hold: neither side checks it");
}

// The comparison of architecture §8.3, run by `make test`: sta (OpenSTA 3.1) on the same three
// files through sta/flipflop_checks.tcl. A missing sta, a failed run or an unread report fails.
TEST(OpenStaComparison, EveryEndpointOfTheThreeFlipFlopDesignsWithinHalfAPicosecond) {
  const std::string library = project_file("liberty/typ/arcdelay_typ.lib");
  for (const std::string design : {"ff_chain", "ff_scan", "ff_clocks"}) {
    const std::string base = project_file("tests/cases/sta/" + design);
    const auto ours = time_design(library, base + ".v", design, base + ".sdc");
    const auto [status, report] = run_opensta("flipflop_checks.tcl", library, design);
    ASSERT_EQ(status, 0) << design << ": sta failed:\n" << report;
    const OpenStaChecks theirs = read_opensta_checks(report, design + " (OpenSTA)");
    const auto differences = compare_with_opensta(ours->result, theirs, kTolerance);
    for (const std::string& d : differences) ADD_FAILURE() << design << ": " << d;
    EXPECT_GE(theirs.setup.size() + theirs.hold.size(), 8u) << design;
  }
}

// The latch and clock-gate designs through sta/latch_checks.tcl: every latch and edge of D
// (`report_checks -rise_to` and `-fall_to`), every clock gate's enable and test pin (`-to`, max
// and min); and through sta/flipflop_checks.tcl, every endpoint as for the flip-flop designs.
TEST(OpenStaComparison, EveryLatchAndClockGateOfTheThreeLatchDesignsWithinHalfAPicosecond) {
  const std::string library = project_file("liberty/typ/arcdelay_typ.lib");
  const struct {
    const char* design;
    size_t latch_rows, gates;
  } designs[] = {{"latch_edges", 4, 0}, {"latch_pair", 4, 0}, {"latch_gated", 8, 3}};
  for (const auto& d : designs) {
    const std::string design = d.design;
    const std::string base = project_file("tests/cases/sta/" + design);
    const auto ours = time_design(library, base + ".v", design, base + ".sdc");
    const std::string gates = clock_gate_pins(ours->graph);

    const auto [status, report] = run_opensta("latch_checks.tcl", library, design, gates);
    ASSERT_EQ(status, 0) << design << ": sta failed:\n" << report;
    const OpenStaLatchChecks theirs = read_opensta_latch_checks(report, design + " (OpenSTA, latches)");
    std::vector<std::string> pins;
    std::istringstream list(gates);
    for (std::string pin; list >> pin;) pins.push_back(pin);
    for (const std::string& difference : compare_latches_with_opensta(ours->result, theirs, pins, kTolerance))
      ADD_FAILURE() << design << ": " << difference;
    EXPECT_EQ(theirs.latches.size(), d.latch_rows) << design;
    EXPECT_EQ(pins.size(), d.gates) << design;

    const auto [end_status, ends] = run_opensta("flipflop_checks.tcl", library, design);
    ASSERT_EQ(end_status, 0) << design << ": sta failed:\n" << ends;
    for (const std::string& difference :
         compare_with_opensta(ours->result, read_opensta_checks(ends, design + " (OpenSTA)"), kTolerance))
      ADD_FAILURE() << design << ": " << difference;
  }
}

TEST(TimeCommand, ReportAndJsonOfADesign) {
  const auto dir = scratch_folder("time_cli");
  const std::string json = (dir / "ff_chain.json").string();
  const auto [status, out] = run_command(programme() + " time --lib " + project_file("liberty/typ/arcdelay_typ.lib") + " --verilog " +
                                 project_file("tests/cases/sta/ff_chain.v") + " --top ff_chain --sdc " +
                                 project_file("tests/cases/sta/ff_chain.sdc") + " --json " + json);
  ASSERT_EQ(status, 0) << out;
  EXPECT_NE(out.find("Endpoint f2/D (sg13g2_sdfbbp_1)"), std::string::npos);
  EXPECT_NE(out.find("Worst slack"), std::string::npos);
  std::ifstream in(json);
  const auto j = nlohmann::json::parse(in);
  EXPECT_EQ(j.at("design"), "ff_chain");
  ASSERT_EQ(j.at("endpoints").size(), 4u);
  const auto& f2 = j.at("endpoints")[1];
  EXPECT_EQ(f2.at("name"), "f2/D");
  // The slack against OpenSTA's on the same files, so the test follows the committed library.
  const auto [sta_status, ends] = run_opensta("flipflop_checks.tcl", project_file("liberty/typ/arcdelay_typ.lib"), "ff_chain");
  ASSERT_EQ(sta_status, 0) << ends;
  const auto theirs = read_opensta_checks(ends, "ff_chain (OpenSTA)");
  ASSERT_TRUE(theirs.setup.count("f2/D"));
  EXPECT_NEAR(f2.at("setup").at("slack").get<double>(), theirs.setup.at("f2/D").slack, kTolerance);
  EXPECT_EQ(f2.at("setup").at("path").back().at("pin"), "f2/D");
  EXPECT_EQ(j.at("worst_slack").at("endpoint"), "f1/D");
}

TEST(TimeCommand, LatchTableClockGatingChecksAndLargestBorrowInReportAndJson) {
  const auto dir = scratch_folder("time_cli_latch");
  const std::string json = (dir / "latch_gated.json").string();
  const auto [status, out] = run_command(programme() + " time --lib " + project_file("liberty/typ/arcdelay_typ.lib") +
                                         " --verilog " + project_file("tests/cases/sta/latch_gated.v") +
                                         " --top latch_gated --sdc " + project_file("tests/cases/sta/latch_gated.sdc") +
                                         " --json " + json);
  ASSERT_EQ(status, 0) << out;
  EXPECT_NE(out.find("Latches: borrow on each edge of D"), std::string::npos);
  EXPECT_NE(out.find("Clock-gating checks"), std::string::npos);
  EXPECT_NE(out.find("Endpoint g1/GATE (sg13g2_lgcp_1, clock-gating check)"), std::string::npos);
  EXPECT_NE(out.find("\nLargest borrow "), std::string::npos);
  std::ifstream in(json);
  const auto j = nlohmann::json::parse(in);
  ASSERT_EQ(j.at("latches").size(), 8u);
  EXPECT_EQ(j.at("latches")[0].at("pin"), "l1/D");
  EXPECT_EQ(j.at("largest_borrow").at("pin"), "l3/D");
  EXPECT_EQ(j.at("largest_borrow").at("data_edge"), "fall");
  double largest = 0;
  for (const auto& row : j.at("latches")) {
    largest = std::max(largest, row.at("borrow").get<double>());
    EXPECT_NEAR(row.at("margin_left").get<double>(),
                row.at("largest_borrow").get<double>() - row.at("borrow").get<double>(), 1e-12);
  }
  EXPECT_DOUBLE_EQ(j.at("largest_borrow").at("borrow").get<double>(), largest);
  int gating = 0;
  for (const auto& e : j.at("endpoints")) gating += e.at("clock_gating").get<bool>();
  EXPECT_EQ(gating, 3);
}

TEST(TimeCommand, MissingOrGarbledInputsFailNamingTheFile) {
  const auto dir = scratch_folder("time_cli_bad");
  const std::string lib = project_file("liberty/typ/arcdelay_typ.lib");
  const std::string verilog = project_file("tests/cases/sta/ff_chain.v");
  const std::string sdc = project_file("tests/cases/sta/ff_chain.sdc");
  auto fails_naming = [&](const std::string& l, const std::string& v, const std::string& s, const std::string& file) {
    const auto [status, out] = run_command(programme() + " time --lib " + l + " --verilog " + v + " --top ff_chain --sdc " + s);
    EXPECT_EQ(status, 2) << out;
    EXPECT_NE(out.find("arcdelay: error: " + file), std::string::npos) << out;
  };
  const std::string garbled_lib = write_file(dir, "garbled.lib", "library (x) {\n  cell (y) {\n");
  const std::string garbled_v = write_file(dir, "garbled.v", "module ff_chain (clk);\n  input clk\nendmodule\n");
  const std::string garbled_sdc = write_file(dir, "garbled.sdc", "create_clock -name clk -period 2 [get_ports clk\n");
  fails_naming((dir / "none.lib").string(), verilog, sdc, (dir / "none.lib").string());
  fails_naming(garbled_lib, verilog, sdc, garbled_lib);
  fails_naming(lib, (dir / "none.v").string(), sdc, (dir / "none.v").string());
  fails_naming(lib, garbled_v, sdc, garbled_v);
  fails_naming(lib, verilog, (dir / "none.sdc").string(), (dir / "none.sdc").string());
  fails_naming(lib, verilog, garbled_sdc, garbled_sdc);
}
