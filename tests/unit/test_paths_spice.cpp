// The timed-path deck writer in ngspice (architecture §7.6): a two-inverter design whose crossings
// agree with the calculator within 10 %, an edge that never crosses failing its point, and the
// study on that design passing, and failing when its input never moves.
#include <gtest/gtest.h>

#include <filesystem>

#include "paths/deck.h"
#include "paths/segments.h"
#include "paths/stimulus.h"
#include "paths/study.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "sta/timer.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::paths;
using arcdelay::testing::project_file;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::test_run_options;
using arcdelay::testing::write_file;

namespace {

const char* kVerilog = R"(module two_inverters (clk, a, y);
  input clk, a;
  output y;
  wire n1;
  sg13g2_inv_1 i1 (.A(a), .Y(n1));
  sg13g2_inv_1 i2 (.A(n1), .Y(y));
endmodule
)";

const char* kSdc = R"(create_clock -name clk -period 0.8 [get_ports clk]
set_input_delay 0.3 -clock clk [get_ports a]
set_input_transition 0.05 [get_ports {clk a}]
set_output_delay 0.1 -clock clk [get_ports y]
set_load 0.01 [get_ports y]
)";

std::string stimulus(const std::string& cycles) {
  return "periods = 3\n[[input]]\nport = \"a\"\ninitial = 0\ncycles = " + cycles +
         "\n[[path]]\nto = \"y\"\nedge = \"rise\"\ncycle = 1\n[[path]]\nto = \"y\"\nedge = \"fall\"\ncycle = 2\n";
}

DesignFiles write_design(const std::string& tag, const std::string& cycles) {
  const auto dir = scratch_folder(tag) / "two_inverters";
  std::filesystem::create_directories(dir);
  write_file(dir, "two_inverters.v", kVerilog);
  write_file(dir, "two_inverters.sdc", kSdc);
  write_file(dir, "stimulus.toml", stimulus(cycles));
  return design_files(dir.string());
}

}  // namespace

TEST(PathsDeckSpice, TwoInvertersCrossWithinTenPercentOfTheCalculatorAndANeverCrossingEdgeFails) {
  const DesignFiles files = write_design("paths_deck", "[1, 2]");
  const auto timing = sta::time_design(project_file("liberty/typ/arcdelay_typ.lib"), files.verilog, files.name, files.sdc);
  const Stimulus s = read_stimulus(files.stimulus);
  const auto segments = segments_of(*timing, s);
  ASSERT_EQ(segments.size(), 2u);
  const TimeAxis axis = time_axis(timing->sdc, s);
  PathPoint typ{"typ", {}, {}};
  for (size_t k = 0; k < segments.size(); ++k) {
    const auto probes = probes_of(segments[k], static_cast<int>(k), axis);
    typ.probes.insert(typ.probes.end(), probes.begin(), probes.end());
  }
  PathPoint never = typ;
  never.name = "never";
  never.probes.push_back({"past_the_end", "y", sta::kRise, axis.stop()});
  const auto kit = spice::read_subckts(spice::kit_paths().stdcell_spice);
  const auto results = spice::run_jobs({path_job("two_inverters", *timing, s, kit, {typ, never})},
                                       test_run_options("paths", "deck"));
  ASSERT_EQ(results.size(), 1u);
  ASSERT_EQ(results[0].points.size(), 2u);
  const spice::PointResult& ok = results[0].points[0];
  ASSERT_TRUE(ok.ok) << ok.error;
  for (size_t k = 0; k < segments.size(); ++k) {
    std::vector<std::string> misses;
    const SegmentTimes t = spice_times(segments[k], static_cast<int>(k), ok.values, axis, "two_inverters", &misses);
    EXPECT_TRUE(misses.empty());
    const double spice = *t.end - *t.start, calculator = segments[k].end_time - segments[k].start_time;
    EXPECT_GT(spice, 0.02);
    EXPECT_NEAR(calculator, spice, 0.1 * spice) << segments[k].name();
  }
  EXPECT_FALSE(results[0].points[1].ok);
  EXPECT_NE(results[0].points[1].error.find("past_the_end"), std::string::npos) << results[0].points[1].error;
}

TEST(PathsDeckSpice, TheStudyPassesOnTwoInvertersAndFailsWhenTheInputNeverMoves) {
  StudyOptions options;
  options.points = {{"typ", project_file("liberty/typ/arcdelay_typ.lib"), {}}};
  options.kit_library = spice::kit_paths().typ_liberty;
  options.workers = 1;
  options.progress = false;

  options.designs = {write_design("paths_study", "[1, 2]")};
  options.run_root = arcdelay::testing::test_run_root("paths", "study").string();
  const StudyResult good = run_study(options, spice::kit_paths());
  EXPECT_TRUE(good.passed()) << (good.misses.empty() ? "" : good.misses[0]);
  EXPECT_EQ(good.transients, 1);
  ASSERT_EQ(good.runs.size(), 1u);
  EXPECT_EQ(good.runs[0].judged.size(), 2u);

  options.designs = {write_design("paths_still", "[]")};
  options.run_root = arcdelay::testing::test_run_root("paths", "still").string();
  const StudyResult still = run_study(options, spice::kit_paths());
  ASSERT_FALSE(still.passed());
  EXPECT_NE(still.misses[0].find("two_inverters at typ: the SPICE run failed"), std::string::npos) << still.misses[0];
  EXPECT_NE(still.misses[0].find("(s0_start is a rise)"), std::string::npos) << still.misses[0];
}
