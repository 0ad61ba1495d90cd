// OpenSTA as a second calculation of the calculator (architecture §8.3): on the three flip-flop
// designs of tests/cases/sta with the committed typ library, every endpoint's worst setup and
// hold arrival and slack agree with `report_checks` within 0.5 ps. Also the reader of OpenSTA's
// report, and `arcdelay time` on the command line.
#include <gtest/gtest.h>

#include <sys/wait.h>

#include <array>
#include <cstdio>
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
using arcdelay::testing::error_of;
using arcdelay::testing::project_file;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

constexpr double kTolerance = 0.0005;  // ns

// Exit status and output (stdout and stderr together) of a shell command.
std::pair<int, std::string> run(const std::string& command) {
  std::string out;
  FILE* p = popen((command + " 2>&1").c_str(), "r");
  if (!p) return {-1, "popen failed"};
  std::array<char, 4096> buffer;
  size_t n;
  while ((n = fread(buffer.data(), 1, buffer.size(), p)) > 0) out.append(buffer.data(), n);
  const int status = pclose(p);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, out};
}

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

// The comparison of architecture §8.3, run by `make test`: sta (OpenSTA 3.1) on the same three
// files through sta/flipflop_checks.tcl. A missing sta, a failed run or an unread report fails.
TEST(OpenStaComparison, EveryEndpointOfTheThreeFlipFlopDesignsWithinHalfAPicosecond) {
  const std::string library = project_file("liberty/typ/arcdelay_typ.lib");
  for (const std::string design : {"ff_chain", "ff_scan", "ff_clocks"}) {
    const std::string base = project_file("tests/cases/sta/" + design);
    const auto ours = time_design(library, base + ".v", design, base + ".sdc");
    const auto [status, report] =
        run("ARCDELAY_LIB='" + library + "' ARCDELAY_VERILOG='" + base + ".v' ARCDELAY_TOP=" + design +
            " ARCDELAY_SDC='" + base + ".sdc' sta -no_init -no_splash -exit '" + project_file("sta/flipflop_checks.tcl") +
            "'");
    ASSERT_EQ(status, 0) << design << ": sta failed:\n" << report;
    const OpenStaChecks theirs = read_opensta_checks(report, design + " (OpenSTA)");
    const auto differences = compare_with_opensta(ours->result, theirs, kTolerance);
    for (const std::string& d : differences) ADD_FAILURE() << design << ": " << d;
    EXPECT_GE(theirs.setup.size() + theirs.hold.size(), 8u) << design;
  }
}

TEST(TimeCommand, ReportAndJsonOfADesign) {
  const auto dir = scratch_folder("time_cli");
  const std::string json = (dir / "ff_chain.json").string();
  const auto [status, out] = run(programme() + " time --lib " + project_file("liberty/typ/arcdelay_typ.lib") + " --verilog " +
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
  EXPECT_NEAR(f2.at("setup").at("slack").get<double>(), 1.4550, kTolerance);
  EXPECT_EQ(f2.at("setup").at("path").back().at("pin"), "f2/D");
  EXPECT_EQ(j.at("worst_slack").at("endpoint"), "f1/D");
}

TEST(TimeCommand, MissingOrGarbledInputsFailNamingTheFile) {
  const auto dir = scratch_folder("time_cli_bad");
  const std::string lib = project_file("liberty/typ/arcdelay_typ.lib");
  const std::string verilog = project_file("tests/cases/sta/ff_chain.v");
  const std::string sdc = project_file("tests/cases/sta/ff_chain.sdc");
  auto fails_naming = [&](const std::string& l, const std::string& v, const std::string& s, const std::string& file) {
    const auto [status, out] = run(programme() + " time --lib " + l + " --verilog " + v + " --top ff_chain --sdc " + s);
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
