// The timed-path study's parts that run no simulation (architecture §7.6): the gate's bounds just
// inside and just past, the worst error in both orders, the borrow band, OpenSTA's reports read
// back or refused, the stimulus reader, SPICE crossings out of place, the deck writer's refusals,
// and the three designs by the calculator and by OpenSTA at typ and die_a.
#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <sstream>

#include "common/error.h"
#include "paths/compare.h"
#include "paths/deck.h"
#include "paths/opensta.h"
#include "paths/segments.h"
#include "paths/stimulus.h"
#include "paths/study.h"
#include "spice/kit.h"
#include "sta/timer.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::paths;
using arcdelay::testing::error_of;
using arcdelay::testing::project_file;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

const char* kTypLib = "liberty/typ/arcdelay_typ.lib";
const char* kDieLib = "liberty/die/arcdelay_die.lib";
const char* kDieBLib = "liberty/die_b/arcdelay_die_b.lib";
const std::vector<std::string> kDesigns = {"p1_two_latch", "p2_gated_latch", "p3_scan_gate"};

Figure delay_figure(double calculator, double spice, double opensta) {
  Figure f;
  f.kind = FigureKind::segment;
  f.pin = "l1/D";
  f.from = "din rise";
  f.path = "l1/D rise";
  f.calculator = calculator;
  f.spice = spice;
  f.opensta = opensta;
  return f;
}

Figure borrow_figure(double calculator, double spice, double opensta, double largest) {
  Figure f = delay_figure(calculator, spice, opensta);
  f.kind = FigureKind::borrow;
  f.largest = largest;
  return f;
}

std::unique_ptr<sta::Timing> timing_of(const std::string& design, const std::string& library) {
  const std::string base = project_file("tests/cases/paths/" + design + "/" + design);
  return sta::time_design(project_file(library), base + ".v", design, base + ".sdc");
}

// Fails the test, printing `text`, unless it holds `part`.
void expect_has(const std::string& text, const std::string& part) {
  EXPECT_NE(text.find(part), std::string::npos) << text;
}

Stimulus stimulus_of(const std::string& design) {
  return read_stimulus(project_file("tests/cases/paths/" + design + "/stimulus.toml"));
}

}  // namespace

// Bounds

TEST(PathsGate, DelayJustInsideAndJustPastTenPercentOfEachReference) {
  EXPECT_TRUE(judge("d", "typ", delay_figure(0.2199, 0.2, 0.2)).misses.empty());
  EXPECT_TRUE(judge("d", "typ", delay_figure(0.1801, 0.2, 0.2)).misses.empty());
  const Judged over_spice = judge("d", "typ", delay_figure(0.2201, 0.2, 0.2201));
  ASSERT_EQ(over_spice.misses.size(), 1u);
  expect_has(over_spice.misses[0], "against SPICE");
  expect_has(over_spice.misses[0], "d at typ: segment l1/D rise");
  expect_has(over_spice.misses[0], "calculator 0.2201 ns, SPICE 0.2000 ns, OpenSTA 0.2201 ns");
  const Judged under_opensta = judge("d", "typ", delay_figure(0.1799, 0.1799, 0.2));
  ASSERT_EQ(under_opensta.misses.size(), 1u);
  expect_has(under_opensta.misses[0], "-10.05 % against OpenSTA");
}

TEST(PathsGate, BorrowJustInsideAndJustPastFivePicoseconds) {
  EXPECT_TRUE(judge("d", "typ", borrow_figure(0.15, 0.1549, 0.1451, 0.3)).misses.empty());
  const Judged spice = judge("d", "typ", borrow_figure(0.15, 0.1551, 0.15, 0.3));
  ASSERT_EQ(spice.misses.size(), 1u);
  expect_has(spice.misses[0], "-5.10 ps against SPICE");
  const Judged opensta = judge("d", "typ", borrow_figure(0.15, 0.15, 0.1449, 0.3));
  ASSERT_EQ(opensta.misses.size(), 1u);
  expect_has(opensta.misses[0], "+5.10 ps against OpenSTA");

  Figure largest = borrow_figure(0.3, 0.0, 0.2949, 0.3);
  largest.kind = FigureKind::largest;
  largest.spice.reset();
  const Judged l = judge("d", "typ", largest);
  ASSERT_EQ(l.misses.size(), 1u);
  expect_has(l.misses[0], "largest borrow");
  largest.opensta = 0.2951;
  EXPECT_TRUE(judge("d", "typ", largest).misses.empty());
}

TEST(PathsGate, TheKitColumnIsItsOwnErrorAgainstSpiceAndNeverAMiss) {
  Figure f = delay_figure(0.2, 0.2, 0.2);
  f.kit = 0.25;
  const Judged j = judge("d", "die_a", f);
  EXPECT_TRUE(j.misses.empty());
  EXPECT_NEAR(j.error_kit, 0.25, 1e-12);
  Figure b = borrow_figure(0.15, 0.15, 0.15, 0.3);
  b.kit = 0.13;
  EXPECT_NEAR(judge("d", "die_a", b).error_kit, -0.02, 1e-12);
}

TEST(PathsGate, AValueMissingFromAReferenceIsAMiss) {
  Figure f = delay_figure(0.2, 0.2, 0.2);
  f.spice.reset();
  f.why = "the SPICE run failed";
  const Judged j = judge("d", "die_a", f);
  ASSERT_EQ(j.misses.size(), 1u);
  expect_has(j.misses[0], "no value to compare with SPICE (the SPICE run failed)");
}

TEST(PathsGate, ALatchOutsideItsBandFailsNamingIt) {
  EXPECT_TRUE(judge("d", "typ", borrow_figure(0.0901, 0.0901, 0.0901, 0.3)).misses.empty());
  EXPECT_TRUE(judge("d", "typ", borrow_figure(0.2099, 0.2099, 0.2099, 0.3)).misses.empty());
  const Judged low = judge("d", "typ", borrow_figure(0.0899, 0.0899, 0.0899, 0.3));
  ASSERT_EQ(low.misses.size(), 2u);  // by the calculator and by SPICE
  expect_has(low.misses[0], "latch l1/D rise borrows 30.0 % of its largest allowed borrow by the calculator");
  const Judged high = judge("d", "typ", borrow_figure(0.2101, 0.2101, 0.2101, 0.3));
  EXPECT_EQ(high.misses.size(), 2u);
  const Judged spice_only = judge("d", "typ", borrow_figure(0.15, 0.2101, 0.15, 0.3));
  ASSERT_EQ(spice_only.misses.size(), 2u);  // SPICE's borrow is 60 ps off, and outside the band
  expect_has(spice_only.misses[1], "by SPICE");
}

TEST(PathsGate, TheWorstErrorInBothOrders) {
  const Judged small = judge("d", "typ", delay_figure(0.203, 0.2, 0.2));
  const Judged large = judge("d", "typ", delay_figure(0.186, 0.2, 0.186));
  const Judged borrow = judge("d", "typ", borrow_figure(0.15, 0.1, 0.15, 0.3));
  const std::vector<FigureKind> delays = {FigureKind::segment};
  for (const auto& list : {std::vector<Judged>{small, large, borrow}, std::vector<Judged>{borrow, large, small}}) {
    const Judged* w = worst_error(list, "spice", delays);
    ASSERT_NE(w, nullptr);
    EXPECT_NEAR(w->error_spice, -0.07, 1e-9);
    EXPECT_EQ(worst_error(list, "opensta", delays)->error_opensta, small.error_opensta);
  }
}

// OpenSTA's reports

namespace {

const char* kLatchReport = R"(path to l2/D rise
Startpoint: l1 (negative level-sensitive latch clocked by clk)
Endpoint: l2 (positive level-sensitive latch clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.4000    0.4000   clock clk (fall edge)
   0.0000    0.4000   clock network delay (ideal)
   0.1607    0.5607   time given to startpoint
   0.0000    0.5607 ^ l1/D (sg13g2_dllrq_1)
   0.1880    0.7488 ^ l1/Q (sg13g2_dllrq_1)
   0.0278    0.7766 v i5/Y (sg13g2_inv_1)
   0.0000    0.8530 ^ l2/D (sg13g2_dlhq_1)
             0.8530   data arrival time

   0.8000    0.8000   clock clk (rise edge)
   0.0000    0.8000   clock network delay (ideal)
   0.0000    0.8000   clock reconvergence pessimism
             0.8000 ^ l2/GATE (sg13g2_dlhq_1)
   0.0530    0.8530   time borrowed from endpoint
             0.8530   data required time
-------------------------------------------------------------
             0.8530   data required time
            -0.8530   data arrival time
-------------------------------------------------------------
             0.0000   slack (MET)

Time Borrowing Information
----------------------------------------------
clk pulse width                         0.4000
library setup time                     -0.0955
----------------------------------------------
max time borrow                         0.3045
actual time borrow                      0.0530
----------------------------------------------

)";

std::vector<Request> latch_request() { return {{"to", "l2/D", sta::kRise}}; }

}  // namespace

TEST(PathsOpenSta, ALatchReportIsReadLineByLine) {
  const auto reports = read_path_reports(kLatchReport, latch_request(), {"l2/D"}, "r.txt");
  const PathReport& r = reports.at("to l2/D rise");
  ASSERT_EQ(r.arrival.size(), 4u);
  EXPECT_EQ(r.arrival[0].pin, "l1/D");
  EXPECT_EQ(r.arrival[2].edge, sta::kFall);
  EXPECT_DOUBLE_EQ(r.find(r.arrival, "l1/Q", sta::kRise)->time, 0.7488);
  EXPECT_DOUBLE_EQ(r.find(r.required, "l2/GATE", sta::kRise)->time, 0.8);
  EXPECT_DOUBLE_EQ(*r.borrowed, 0.053);
  EXPECT_DOUBLE_EQ(*r.largest, 0.3045);
  EXPECT_DOUBLE_EQ(*r.arrival_time, 0.853);
  EXPECT_DOUBLE_EQ(*r.slack, 0.0);
}

TEST(PathsOpenSta, AGarbledOrIncompleteReportFails) {
  std::string garbled = kLatchReport;
  garbled.replace(garbled.find("0.7766 v i5/Y"), 8, "0.7766 ?");
  expect_has(error_of([&] { read_path_reports(garbled, latch_request(), {"l2/D"}, "r.txt"); }), "r.txt:14: a line of OpenSTA's report that is not understood");

  std::string no_largest = kLatchReport;
  no_largest.erase(no_largest.find("max time borrow"), std::string("max time borrow                         0.3045\n").size());
  expect_has(error_of([&] { read_path_reports(no_largest, latch_request(), {"l2/D"}, "r.txt"); }), "has no max time borrow");

  std::string no_borrow = kLatchReport;
  no_borrow.erase(no_borrow.find("   0.0530    0.8530   time borrowed"), std::string("   0.0530    0.8530   time borrowed from endpoint\n").size());
  expect_has(error_of([&] { read_path_reports(no_borrow, latch_request(), {"l2/D"}, "r.txt"); }), "has no time borrowed from endpoint");

  expect_has(error_of([&] { read_path_reports("path to l2/D rise\nNo paths found.\n", latch_request(), {}, "r.txt"); }), "OpenSTA finds no path for to l2/D rise");
  std::vector<Request> two = latch_request();
  two.push_back({"through", "l1/Q", sta::kRise});
  expect_has(error_of([&] { read_path_reports(kLatchReport, two, {"l2/D"}, "r.txt"); }), "no report for through l1/Q rise");
  expect_has(error_of([&] { read_path_reports(std::string(kLatchReport) + kLatchReport, latch_request(), {"l2/D"}, "r.txt"); }), "a second report of to l2/D rise");
  expect_has(error_of([&] { read_path_reports("Warning: something\n", latch_request(), {}, "r.txt"); }), "r.txt:1:");
}

// The stimulus file

TEST(PathsStimulus, TheDesignsStimuliAreRead) {
  const Stimulus s = stimulus_of("p2_gated_latch");
  EXPECT_EQ(s.periods, 9);
  ASSERT_NE(s.input("en"), nullptr);
  EXPECT_EQ(s.input("en")->initial, 1);
  EXPECT_EQ(s.input("en")->cycles, (std::vector<int>{5, 7}));
  ASSERT_NE(s.path("g1/GATE", sta::kRise), nullptr);
  EXPECT_EQ(s.path("g1/GATE", sta::kRise)->cycle, 8);
}

TEST(PathsStimulus, AMissingOrGarbledStimulusFailsWithItsLine) {
  const auto dir = scratch_folder("stimulus");
  auto error = [&](const std::string& text) {
    const std::string f = write_file(dir, "s.toml", text);
    return error_of([&] { read_stimulus(f); });
  };
  expect_has(error_of([&] { read_stimulus((dir / "none.toml").string()); }), "no such stimulus file");
  expect_has(error("periods = \n"), "s.toml:1: not TOML");
  expect_has(error("cycles = 3\n"), "unknown key cycles");
  expect_has(error("[[input]]\nport = \"a\"\ninitial = 0\ncycles = []\n"), "missing key periods");
  const std::string head = "periods = 4\n";
  expect_has(error(head + "[[input]]\nport = \"a\"\ninitial = 2\ncycles = []\n"), "s.toml:4: [[input]] initial must be 0 or 1");
  expect_has(error(head + "[[input]]\nport = \"a\"\ninitial = 0\ncycles = [1, 4]\n"), "cycle 4 lies outside");
  expect_has(error(head + "[[input]]\nport = \"a\"\ninitial = 0\ncycles = [2, 1]\n"), "cycles must increase");
  expect_has(error(head + "[[path]]\nto = \"x\"\nedge = \"up\"\ncycle = 1\n"), "edge must be rise or fall");
  expect_has(error(head + "[[path]]\nto = \"x\"\nedge = \"rise\"\ncycle = 1\n[[path]]\nto = \"x\"\nedge = \"rise\"\ncycle = 2\n"), "s.toml:6: path to x rise is given twice");
  expect_has(error(head + "[[path]]\nto = \"x\"\nedge = \"rise\"\n"), "missing key [[path]] cycle");
}

// Segments of the designs

TEST(PathsDesigns, EveryLatchBorrowsThirtyToSeventyPercentAtTheThreePoints) {
  for (const std::string& design : kDesigns)
    for (const char* library : {kTypLib, kDieLib, kDieBLib}) {
      const auto timing = timing_of(design, library);
      const auto segments = segments_of(*timing, stimulus_of(design));
      int latches = 0;
      for (const Segment& s : segments) {
        if (!s.latch_end) continue;
        ++latches;
        EXPECT_LE(s.stages, kLatchSegmentStages) << design << " " << s.name();
        const double share = s.borrow / s.largest;
        EXPECT_GE(share, kBandLow) << design << " " << library << " " << s.name();
        EXPECT_LE(share, kBandHigh) << design << " " << library << " " << s.name();
      }
      EXPECT_EQ(latches, 4) << design;  // two latches, each edge of D
    }
}

TEST(PathsDesigns, SegmentsChainIntoWholePaths) {
  const auto timing = timing_of("p1_two_latch", kTypLib);
  const auto segments = segments_of(*timing, stimulus_of("p1_two_latch"));
  ASSERT_EQ(segments.size(), 6u);
  const auto paths = whole_paths(segments);
  ASSERT_EQ(paths.size(), 2u);
  for (const auto& chain : paths) {
    ASSERT_EQ(chain.size(), 3u);
    EXPECT_EQ(segments[chain[0]].start, "din");
    EXPECT_EQ(segments[chain[0]].end, "l1/D");
    EXPECT_EQ(segments[chain[1]].start, "l1/D");
    EXPECT_EQ(segments[chain[1]].latch_q, "l1/Q");
    EXPECT_EQ(segments[chain[2]].end, "dout");
  }
  // A gated latch's clock path: the source, the clock gate's output, the enable on the same net
  const auto gated = timing_of("p2_gated_latch", kTypLib);
  for (const Segment& s : segments_of(*gated, stimulus_of("p2_gated_latch")))
    if (s.end == "l1/D") {
      ASSERT_EQ(s.clock.size(), 4u);  // clk, g1/CLK, g1/GCLK, l1/GATE
      EXPECT_TRUE(s.clock.front().measured);
      EXPECT_TRUE(s.clock[2].measured);
      EXPECT_FALSE(s.clock.back().measured);
      EXPECT_TRUE(s.propagated_clock());
    }
}

TEST(PathsDesigns, AStimulusWithoutAPathsCycleOrWithAStrayOneFails) {
  const auto timing = timing_of("p1_two_latch", kTypLib);
  Stimulus s = stimulus_of("p1_two_latch");
  Stimulus missing = s;
  missing.paths.erase(missing.paths.begin());
  expect_has(error_of([&] { segments_of(*timing, missing); }), "no [[path]] gives the SPICE cycle of the path to l1/D rise");
  Stimulus stray = s;
  stray.paths.push_back({"l1/Q", sta::kRise, 2, 40});
  expect_has(error_of([&] { segments_of(*timing, stray); }), ":40: the path to l1/Q rise is not one the calculator times");
}

// OpenSTA on the designs

TEST(PathsOpenSta, EveryFigureOfTheDesignsAgreesWithTheCalculatorWithinHalfAPicosecond) {
  const auto dir = scratch_folder("paths_opensta");
  for (const std::string& design : kDesigns) {
    const std::string base = project_file("tests/cases/paths/" + design + "/" + design);
    const auto timing = timing_of(design, kTypLib);
    const auto segments = segments_of(*timing, stimulus_of(design));
    const auto requests = requests_of(segments);
    std::vector<std::string> latches;
    for (const Segment& s : segments)
      if (s.latch_end) latches.push_back(s.end);
    const std::string out = (dir / (design + ".txt")).string();
    const auto reports = read_path_reports(
        run_timed_paths(project_file(kTypLib), base + ".v", design, base + ".sdc", requests, out), requests, latches, out);
    std::vector<SegmentTimes> opensta, none(segments.size());
    for (const Segment& s : segments) opensta.push_back(opensta_times(s, reports));
    for (SegmentTimes& t : none) t.missing = "not run";
    int compared = 0;
    for (const Figure& f : figures_of(segments, none, opensta, opensta)) {
      ASSERT_TRUE(f.opensta) << design << " " << f.pin << ": " << f.why;
      EXPECT_NEAR(*f.calculator, *f.opensta, 0.0005) << design << " " << figure_kind_name(f.kind) << " " << f.pin;
      ++compared;
    }
    EXPECT_GE(compared, 20) << design;
  }
}

// SPICE's crossings

TEST(PathsSpice, ACrossingOutsideItsCycleIsAMissAndHasNoValue) {
  const auto timing = timing_of("p1_two_latch", kTypLib);
  const auto segments = segments_of(*timing, stimulus_of("p1_two_latch"));
  const TimeAxis axis = time_axis(timing->sdc, stimulus_of("p1_two_latch"));
  const Segment& s = *std::find_if(segments.begin(), segments.end(), [](const Segment& x) { return x.end == "l1/D"; });
  std::map<std::string, double> crossings;
  for (const Probe& p : probes_of(s, 0, axis)) crossings[p.name] = p.after + axis.period / 2;
  std::vector<std::string> misses;
  const SegmentTimes good = spice_times(s, 0, crossings, axis, "p1 at typ", &misses);
  EXPECT_TRUE(misses.empty());
  EXPECT_NEAR(*good.end - *good.start, s.end_time - s.start_time, 1e-9);

  crossings["s0_end"] += axis.period * 0.51;
  const SegmentTimes late = spice_times(s, 0, crossings, axis, "p1 at typ", &misses);
  ASSERT_EQ(misses.size(), 1u);
  expect_has(misses[0], "SPICE sees l1/D");
  EXPECT_FALSE(late.end);
  crossings.erase("s0_start");
  expect_has(error_of([&] { spice_times(s, 0, crossings, axis, "p1 at typ", &misses); }), "no SPICE value s0_start");
}

TEST(PathsDeck, TheJobDrivesEveryInputAndAltersEveryDevice) {
  const auto timing = timing_of("p1_two_latch", kTypLib);
  const Stimulus stimulus = stimulus_of("p1_two_latch");
  const auto kit = spice::read_subckts(spice::kit_paths().stdcell_spice);
  const auto segments = segments_of(*timing, stimulus);
  const TimeAxis axis = time_axis(timing->sdc, stimulus);
  PathPoint typ{"typ", {}, probes_of(segments[0], 0, axis)};
  PathPoint die{"die_a", {7.3e-3, -12.1e-3}, probes_of(segments[0], 0, axis)};
  const spice::Job job = path_job("p1", *timing, stimulus, kit, {typ, die});
  ASSERT_EQ(job.points.size(), 2u);
  EXPECT_EQ(job.points[1].names.size(), typ.probes.size());
  size_t devices = 0;
  for (const sta::Instance& inst : timing->netlist.instances) devices += spice::flatten_cell(kit, inst.cell).size();
  auto count = [&](const std::string& what) {
    size_t n = 0;
    for (size_t at = job.deck.find(what); at != std::string::npos; at = job.deck.find(what, at + 1)) ++n;
    return n;
  };
  EXPECT_EQ(count("alter @n."), 2 * devices);
  EXPECT_EQ(count("[delvto] = 0\n"), devices);
  EXPECT_GT(count("_nmos[delvto] = -0.0121\n"), 0u);
  EXPECT_EQ(count("_nmos[delvto] = -0.0121\n") + count("_pmos[delvto] = 0.0073\n"), devices);
  EXPECT_NE(job.deck.find("xl1 "), std::string::npos);
  EXPECT_NE(job.deck.find("vclock "), std::string::npos);
  EXPECT_NE(job.deck.find("cload_"), std::string::npos);
  EXPECT_EQ(count("reset\n"), 2u);

  // Refusals
  Stimulus undriven = stimulus;
  undriven.inputs.clear();
  expect_has(error_of([&] { path_job("p1", *timing, undriven, kit, {typ}); }), "input din has no [[input]]");
  Stimulus stray = stimulus;
  stray.inputs.push_back({"nope", 0, {}, 9});
  expect_has(error_of([&] { path_job("p1", *timing, stray, kit, {typ}); }), ":9: [[input]] nope is no input");
  auto no_ramp = timing_of("p1_two_latch", kTypLib);
  no_ramp->sdc.input_transitions.erase("din");
  expect_has(error_of([&] { path_job("p1", *no_ramp, stimulus, kit, {typ}); }), "din has no set_input_transition");
  auto no_delay = timing_of("p1_two_latch", kTypLib);
  no_delay->sdc.input_delays.erase("din");
  expect_has(error_of([&] { path_job("p1", *no_delay, stimulus, kit, {typ}); }), "input din has edges in the stimulus but no input delay");
  auto no_kit = kit;
  no_kit.erase("sg13g2_dlhq_1");
  expect_has(error_of([&] { path_job("p1", *timing, stimulus, no_kit, {typ}); }), "the kit has no subcircuit sg13g2_dlhq_1");
}

TEST(PathsCommand, AMissingPointLibraryFailsNamingIt) {
  const char* b = std::getenv("ARCDELAY_BUILD");
  const std::string programme = std::string(b && *b ? b : ".") + "/arcdelay";
  const auto [status, out] = arcdelay::testing::run_command(
      programme + " paths --design " + project_file("tests/cases/paths/p1_two_latch") +
      " --point typ=" + project_file(kTypLib) + " --point die_b=/nonexistent/arcdelay_die_b.lib --build " +
      scratch_folder("paths_command").string());
  EXPECT_EQ(status, 2);
  expect_has(out, "/nonexistent/arcdelay_die_b.lib: no Liberty for the point die_b");
}
