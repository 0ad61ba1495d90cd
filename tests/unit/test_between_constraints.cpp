// The between-point sweep of the constraint tables
#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <filesystem>
#include <fstream>

#include <fmt/format.h>
#include <nlohmann/json.hpp>

#include "char/between_constraints.h"
#include "liberty/header.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"
#include "liberty/writer.h"
#include "spice/kit.h"

using namespace arcdelay;
using namespace arcdelay::chr;
using arcdelay::testing::error_of;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const std::string kCell = "sg13g2_dlhq_1";
const std::string kSetup = "sg13g2_dlhq_1/D/GATE/setup_falling";
const std::string kPulse = "sg13g2_dlhq_1/GATE/GATE/min_pulse_width";

// Corners that all differ and entries off any plane, so that a centre's value is the mean of
// its own four corners and of no others. ns.
liberty::Table two_axis() {
  return {"CONSTRAINT_4x4", {0.1, 0.5, 1.5}, {0.2, 0.4, 1.0},
          {{0.100, 0.130, 0.190}, {0.210, 0.260, 0.330}, {0.350, 0.420, 0.560}}};
}

liberty::Table one_axis() { return {"mpw_CONSTRAINT_4x4", {0.1, 0.5, 1.5}, {}, {{0.080, 0.150, 0.310}}}; }

liberty::CellData written_cell(bool with_fall = true) {
  liberty::CellData cd;
  cd.cell = kCell;
  liberty::ArcTables setup;
  setup.key = {kCell, "D", "GATE", "setup_falling", ""};
  setup.tables["rise_constraint"] = two_axis();
  if (with_fall) setup.tables["fall_constraint"] = two_axis();
  cd.arcs[setup.key] = setup;
  liberty::ArcTables pulse;
  pulse.key = {kCell, "GATE", "GATE", "min_pulse_width", ""};
  pulse.tables["rise_constraint"] = one_axis();
  cd.arcs[pulse.key] = pulse;
  return cd;
}

json point(const std::string& table, int i, int j, const std::string& side, double ps,
           const std::string& history = "") {
  json e = {{"table", table}, {"i", i}, {"j", j}, {"side", side}, {"ok", true}, {"value_s", ps * 1e-12}};
  if (!history.empty()) e["history"] = history;
  return e;
}

json group(const std::vector<double>& index_1, const std::vector<double>& index_2, const std::vector<json>& points) {
  return {{"index_1_ns", index_1}, {"index_2_ns", index_2}, {"side_states", {"A=0", "A=1"}},
          {"tables", {"rise_constraint", "fall_constraint"}}, {"points", points}};
}

// A store of runs at every centre of two_axis() (0.3, 1.0 by 0.3, 0.7 ns), both side states.
json centre_store(const std::map<std::pair<int, int>, std::pair<double, double>>& ps) {
  std::vector<json> pts;
  for (const auto& [ij, v] : ps) {
    pts.push_back(point("rise_constraint", ij.first, ij.second, "A=0", v.first));
    pts.push_back(point("rise_constraint", ij.first, ij.second, "A=1", v.second));
  }
  return {{"constraints", {{kSetup, group({0.3, 1.0}, {0.3, 0.7}, pts)}}}};
}

ConstraintSweep empty_sweep() {
  ConstraintSweep r;
  r.corner = "typ";
  return r;
}

Centre centre(const std::string& arc, double use) {
  Centre c;
  c.cell = kCell;
  c.arc = arc;
  c.table = "rise_constraint";
  c.x1 = 0.3;
  c.x2 = 0.7;
  c.table_s = 100e-12;
  c.spice_s = 100e-12 - use * 5e-12;
  c.use = use;
  c.miss = use > 1;
  return c;
}

const liberty::Header& kit_header() {
  static const liberty::Header hdr = liberty::read_header(spice::kit_paths().typ_liberty);
  return hdr;
}

fs::path write_file(const std::string& name, const std::string& text) {
  const fs::path p = arcdelay::testing::test_run_root("between_constraints", name);
  fs::create_directories(p.parent_path());
  std::ofstream(p) << text;
  return p;
}

}  // namespace

TEST(BetweenConstraints, BoundIsFivePicosecondsEitherWayWhateverTheValue) {
  EXPECT_LE(between_use(104.99e-12, 100e-12, kConstraintBounds), 1.0);
  EXPECT_GT(between_use(105.01e-12, 100e-12, kConstraintBounds), 1.0);
  EXPECT_LE(between_use(95.01e-12, 100e-12, kConstraintBounds), 1.0);
  EXPECT_GT(between_use(94.99e-12, 100e-12, kConstraintBounds), 1.0);
  // Not a share of the value: 5.01 ps off a 500 ps setup misses, 4.99 ps off a 2 ps hold passes.
  EXPECT_GT(between_use(505.01e-12, 500e-12, kConstraintBounds), 1.0);
  EXPECT_LE(between_use(6.99e-12, 2e-12, kConstraintBounds), 1.0);
  EXPECT_NEAR(between_use(108e-12, 100e-12, kConstraintBounds), 1.6, 1e-9);

  // Through the judge: the centre of interval (1, 1) is 392.5 ps in the table.
  for (const auto& [run_ps, miss] : std::vector<std::pair<double, bool>>{
           {387.51, false}, {387.49, true}, {397.49, false}, {397.51, true}}) {
    auto r = empty_sweep();
    const auto cd = written_cell();
    judge_constraint_centres(kCell, &cd, centre_store({{{1, 1}, {run_ps - 3, run_ps}}}), {{kSetup, "rise_constraint"}},
                             {{1, 1}}, 1e-9, &r);
    ASSERT_EQ(r.centres, 1) << run_ps;
    EXPECT_EQ(r.tables[0].centres[0].miss, miss) << run_ps;
    EXPECT_EQ(r.misses, miss ? 1 : 0);
    EXPECT_TRUE(r.failures.empty());
  }
}

TEST(BetweenConstraints, CentresAreFourCornerMeansOffTheGridInBothAxes) {
  // Arithmetic centres, as the delay sweep takes them: (0.1 + 0.5) / 2 and so on.
  EXPECT_EQ(centres({0.1, 0.5, 1.5}), std::vector<double>({0.3, 1.0}));
  const auto cd = written_cell();
  // The runs are 2 ps above each table value, the larger side state A=1 in one order, A=0 in the other.
  const std::map<std::pair<int, int>, double> hand = {
      {{0, 0}, (100 + 130 + 210 + 260) / 4.0},  // 175.0
      {{0, 1}, (130 + 190 + 260 + 330) / 4.0},  // 227.5
      {{1, 0}, (210 + 260 + 350 + 420) / 4.0},  // 310.0
      {{1, 1}, (260 + 330 + 420 + 560) / 4.0},  // 392.5, the last interval of both axes
  };
  std::map<std::pair<int, int>, std::pair<double, double>> runs;
  for (const auto& [ij, v] : hand)
    runs[ij] = ij.first == ij.second ? std::make_pair(v - 9, v + 2) : std::make_pair(v + 2, v - 9);
  auto r = empty_sweep();
  judge_constraint_centres(kCell, &cd, centre_store(runs), {{kSetup, "rise_constraint"}},
                           chosen_intervals({}, 2, 2), 1e-9, &r);
  ASSERT_TRUE(r.failures.empty()) << r.failures.front();
  ASSERT_EQ(r.tables.size(), 1u);
  ASSERT_EQ(r.tables[0].centres.size(), 4u);
  for (const auto& c : r.tables[0].centres) {
    const double want = hand.at({static_cast<int>(c.i), static_cast<int>(c.j)});
    EXPECT_NEAR(c.table_s, want * 1e-12, 1e-17) << c.i << "," << c.j;
    EXPECT_NEAR(c.spice_s, (want + 2) * 1e-12, 1e-17);
    EXPECT_NEAR(c.use, 0.4, 1e-6);
    EXPECT_DOUBLE_EQ(c.x1, c.i == 0 ? 0.3 : 1.0);
    EXPECT_DOUBLE_EQ(c.x2, c.j == 0 ? 0.3 : 0.7);
  }

  // A pulse width: the centre of its last interval, 1.0 ns, is (150 + 310) / 2 = 230 ps.
  json store = {{"constraints", {{kPulse, group({0.3, 1.0}, {}, {point("rise_constraint", 1, 0, "A=0", 236),
                                                                   point("rise_constraint", 1, 0, "A=1", 233)})}}}};
  auto p = empty_sweep();
  judge_constraint_centres(kCell, &cd, store, {{kPulse, "rise_constraint"}}, chosen_intervals({{1, 5}}, 2, 0), 1e-9, &p);
  ASSERT_EQ(p.centres, 1);
  const Centre& c = p.tables[0].centres[0];
  EXPECT_NEAR(c.table_s, 230e-12, 1e-17);
  EXPECT_NEAR(c.spice_s, 236e-12, 1e-17);
  EXPECT_TRUE(c.miss);
  EXPECT_DOUBLE_EQ(c.x1, 1.0);
  EXPECT_TRUE(std::isnan(c.x2));

  // The edge midpoints of the last interval: on the grid in one axis, off it in the other.
  // Along index_1, (1.0, 0.4) and (1.0, 1.0): 340 and 445 ps; along index_2, (0.5, 0.7) and
  // (1.5, 0.7): 295 and 490 ps. Runs 10 ps and 2 ps off along index_1, 1 ps and 4 ps along index_2.
  const auto [u1, u2] = edge_uses(two_axis(), 1, 1, {350e-12, 443e-12, 296e-12, 486e-12}, 1e-9, kConstraintBounds);
  EXPECT_NEAR(u1, 2.0, 1e-6);
  EXPECT_NEAR(u2, 0.8, 1e-6);
  EXPECT_EQ(with_centres({0.1, 0.5, 1.5}), std::vector<double>({0.1, 0.3, 0.5, 1.0, 1.5}));
  EXPECT_THROW(edge_uses(one_axis(), 1, 0, {0, 0, 0, 0}, 1e-9, kConstraintBounds), Error);
  EXPECT_THROW(edge_uses(two_axis(), 2, 1, {0, 0, 0, 0}, 1e-9, kConstraintBounds), Error);
}

TEST(BetweenConstraints, WorstCentreInBothOrders) {
  const Centre a = centre(kSetup, 0.6), b = centre(kPulse, 1.4);
  EXPECT_EQ(worst_centre({a, b}).arc, kPulse);
  EXPECT_EQ(worst_centre({b, a}).arc, kPulse);

  // The report's worst centre over tables, given in both orders.
  for (const bool pulse_first : {false, true}) {
    ConstraintSweep s = empty_sweep();
    TableSweep ta{kCell, kSetup, "rise_constraint", {a}}, tb{kCell, kPulse, "rise_constraint", {b}};
    s.tables = pulse_first ? std::vector<TableSweep>{tb, ta} : std::vector<TableSweep>{ta, tb};
    const std::string text = constraint_sweep_report({s}, {}, "Run: test.");
    const auto at = text.find("## Worst centre");
    ASSERT_NE(at, std::string::npos);
    EXPECT_EQ(text.find("typ " + kPulse + " rise_constraint", at), text.find("\n\n", at) + 2) << text.substr(at, 200);
  }
}

TEST(BetweenConstraints, SplitRuleOnTheConstraintAxes) {
  // The last interval of both constraint axes, 1.263 to 2.5074 ns. Two parts up to a use of 3.2
  // at the geometric mean, 1.7796 ns (the arithmetic one would round to 1.9); three just past
  // 3.2; four just past 7.2; five just past 12.8.
  EXPECT_EQ(split_points(1.263, 2.5074, 1.01), std::vector<double>({1.8}));
  EXPECT_EQ(split_points(1.263, 2.5074, 3.19), std::vector<double>({1.8}));
  EXPECT_EQ(split_points(1.263, 2.5074, 3.21), std::vector<double>({1.6, 2.0}));
  EXPECT_EQ(split_points(1.263, 2.5074, 7.19), std::vector<double>({1.6, 2.0}));
  EXPECT_EQ(split_points(1.263, 2.5074, 7.21), std::vector<double>({1.5, 1.8, 2.1}));
  EXPECT_EQ(split_points(1.263, 2.5074, 12.79), std::vector<double>({1.5, 1.8, 2.1}));
  EXPECT_EQ(split_points(1.263, 2.5074, 12.81), std::vector<double>({1.4, 1.7, 1.9, 2.2}));
  // The kit's first interval, 0.0186 to 0.056 ns, at 3.38 (16.9 ps over 5 ps): three parts.
  EXPECT_EQ(split_points(0.0186, 0.056, 3.38), std::vector<double>({0.027, 0.039}));

  // The axes of CONSTRAINT_4x4 with one two-axis miss in the last interval, use 3.38 along
  // index_1 and 0.7 along index_2: only index_1 is split. A second miss in (3, 4) with both
  // uses past the bound splits index_2's last interval and index_1's fourth.
  const std::vector<double> axis = {0.0186, 0.056, 0.17, 0.51636, 1.263, 2.5074};
  SplitUses uses;
  uses.add(4, 4, 3.38, 0.7);
  EXPECT_EQ(proposed_points(axis, uses.axis_1), std::vector<double>({1.6, 2.0}));
  EXPECT_TRUE(proposed_points(axis, uses.axis_2).empty());
  uses.add(3, 4, 1.2, 1.1);
  EXPECT_EQ(proposed_points(axis, uses.axis_1), std::vector<double>({0.81, 1.6, 2.0}));
  EXPECT_EQ(proposed_points(axis, uses.axis_2), std::vector<double>({1.8}));
  // The larger use of an interval is kept, in either order.
  SplitUses a, b;
  a.add(4, 4, 3.38, 0.7);
  a.add(4, 4, 1.3, 0.2);
  b.add(4, 4, 1.3, 0.2);
  b.add(4, 4, 3.38, 0.7);
  EXPECT_DOUBLE_EQ(a.axis_1.at(4), 3.38);
  EXPECT_DOUBLE_EQ(b.axis_1.at(4), 3.38);
  // A pulse interval takes its centre's use.
  SplitUses pulse;
  pulse.add_one_axis(0, 3.38);
  EXPECT_EQ(proposed_points(axis, pulse.axis_1), std::vector<double>({0.027, 0.039}));
  EXPECT_THROW(pulse.add_one_axis(1, NAN), Error);
  EXPECT_THROW(proposed_points(axis, {{5, 2.0}}), Error);
}

TEST(BetweenConstraints, IntervalPicks) {
  EXPECT_EQ(chosen_intervals({}, 2, 3).size(), 6u);
  EXPECT_EQ(chosen_intervals({parse_interval("last,*")}, 5, 5),
            (std::vector<std::pair<int, int>>{{4, 0}, {4, 1}, {4, 2}, {4, 3}, {4, 4}}));
  EXPECT_EQ(chosen_intervals({parse_interval("1,2"), parse_interval("0,last"), parse_interval("1,2")}, 5, 5),
            (std::vector<std::pair<int, int>>{{0, 4}, {1, 2}}));
  // A pulse width takes I alone.
  EXPECT_EQ(chosen_intervals({parse_interval("last,0"), parse_interval("2,*")}, 5, 0),
            (std::vector<std::pair<int, int>>{{2, 0}, {4, 0}}));
  for (const char* bad : {"", "1", "1,2,3", "a,1", "-1,0", "1,", " 1,2", "last,first"})
    EXPECT_NE(error_of([&] { parse_interval(bad); }).find("expected I,J"), std::string::npos) << bad;
  EXPECT_NE(error_of([&] { chosen_intervals({parse_interval("5,0")}, 5, 5); }).find("has 5 intervals"),
            std::string::npos);
  EXPECT_THROW(chosen_intervals({parse_interval("0,5")}, 5, 5), Error);
  EXPECT_THROW(chosen_intervals({}, 0, 5), Error);
}

TEST(BetweenConstraints, AMissingTableSideStateOrHistoryOrAFailedRunFails) {
  const std::map<std::pair<int, int>, std::pair<double, double>> both = {{{1, 1}, {390, 392}}};

  // The library has no fall_constraint.
  {
    auto r = empty_sweep();
    const auto cd = written_cell(false);
    judge_constraint_centres(kCell, &cd, centre_store(both), {{kSetup, "fall_constraint"}}, {{1, 1}}, 1e-9, &r);
    ASSERT_EQ(r.failures.size(), 1u);
    EXPECT_NE(r.failures[0].find("fall_constraint: not in the library"), std::string::npos) << r.failures[0];
    EXPECT_EQ(r.centres, 0);
    auto none = empty_sweep();
    judge_constraint_centres(kCell, nullptr, centre_store(both), {{kSetup, "rise_constraint"}}, {{1, 1}}, 1e-9, &none);
    EXPECT_EQ(none.failures.size(), 1u);
  }
  // One side state not run.
  {
    json st = centre_store(both);
    st["constraints"][kSetup]["points"].erase(1);
    auto r = empty_sweep();
    const auto cd = written_cell();
    judge_constraint_centres(kCell, &cd, st, {{kSetup, "rise_constraint"}}, {{1, 1}}, 1e-9, &r);
    ASSERT_EQ(r.failures.size(), 1u);
    EXPECT_NE(r.failures[0].find("side A=1 was not simulated"), std::string::npos) << r.failures[0];
    EXPECT_EQ(r.centres, 0);
    EXPECT_TRUE(r.tables.empty());
  }
  // A recovery's second history not run; with it, the larger history is taken in both orders.
  {
    const std::vector<json> pts = {point("rise_constraint", 1, 1, "A=0", 380, "op"),
                                   point("rise_constraint", 1, 1, "A=0", 391, "write"),
                                   point("rise_constraint", 1, 1, "A=1", 389, "op"),
                                   point("rise_constraint", 1, 1, "A=1", 385, "write")};
    for (const bool reversed : {false, true}) {
      json g = group({0.3, 1.0}, {0.3, 0.7}, reversed ? std::vector<json>(pts.rbegin(), pts.rend()) : pts);
      g["histories"] = {"op", "write"};
      auto r = empty_sweep();
      const auto cd = written_cell();
      judge_constraint_centres(kCell, &cd, {{"constraints", {{kSetup, g}}}}, {{kSetup, "rise_constraint"}}, {{1, 1}}, 1e-9,
                               &r);
      ASSERT_EQ(r.centres, 1);
      EXPECT_NEAR(r.tables[0].centres[0].spice_s, 391e-12, 1e-17);
    }
    json g = group({0.3, 1.0}, {0.3, 0.7}, {pts[0], pts[1], pts[2]});
    g["histories"] = {"op", "write"};
    auto r = empty_sweep();
    const auto cd = written_cell();
    judge_constraint_centres(kCell, &cd, {{"constraints", {{kSetup, g}}}}, {{kSetup, "rise_constraint"}}, {{1, 1}}, 1e-9,
                             &r);
    ASSERT_EQ(r.failures.size(), 1u);
    EXPECT_NE(r.failures[0].find("side A=1 from history write was not simulated"), std::string::npos) << r.failures[0];
  }
  // A failed search.
  {
    json st = centre_store(both);
    st["constraints"][kSetup]["points"][0]["ok"] = false;
    st["constraints"][kSetup]["points"][0]["error"] = "ngspice: doAnalyses: TRAN: Timestep too small";
    auto r = empty_sweep();
    const auto cd = written_cell();
    judge_constraint_centres(kCell, &cd, st, {{kSetup, "rise_constraint"}}, {{1, 1}}, 1e-9, &r);
    ASSERT_EQ(r.failures.size(), 1u);
    EXPECT_NE(r.failures[0].find("failed: ngspice"), std::string::npos) << r.failures[0];
    EXPECT_EQ(r.centres, 0);
  }
  // A store without the group, and runs at other points than the centres.
  {
    auto r = empty_sweep();
    const auto cd = written_cell();
    judge_constraint_centres(kCell, &cd, json{{"constraints", json::object()}}, {{kSetup, "rise_constraint"}}, {{1, 1}},
                             1e-9, &r);
    EXPECT_EQ(r.failures.size(), 1u);
    json st = centre_store(both);
    st["constraints"][kSetup]["index_1_ns"] = {0.3, 0.9};
    EXPECT_NE(error_of([&] {
                judge_constraint_centres(kCell, &cd, st, {{kSetup, "rise_constraint"}}, {{1, 1}}, 1e-9, &r);
              }).find("not at the centres"),
              std::string::npos);
    EXPECT_THROW(judge_constraint_centres(kCell, &cd, centre_store(both), {{kSetup, "rise_constraint"}}, {{2, 1}}, 1e-9, &r),
                 Error);
  }
}

TEST(BetweenConstraints, AGarbledOrMissingLibraryOrGroupFailsTheSweep) {
  const auto& hdr = kit_header();
  const auto kit = spice::kit_paths();
  const auto sks = liberty::read_skeletons(std::string(ARCDELAY_SOURCE_DIR) + "/cells", {kCell});
  ConstraintSweepOptions opt;
  opt.corner = "typ";
  opt.build_dir = arcdelay::testing::test_run_root("between_constraints", "no_run").string();
  opt.workers = 1;
  opt.arcs = {kSetup};

  const auto missing = arcdelay::testing::test_run_root("between_constraints", "absent.lib");
  EXPECT_NE(error_of([&] { sweep_constraints(missing.string(), sks, hdr, kit, opt); }).find(missing.string()),
            std::string::npos);
  const auto garbled = write_file("garbled.lib", "library (x) {\n  cell (sg13g2_dlhq_1) {\n    area : 1;\n");
  EXPECT_NE(error_of([&] { sweep_constraints(garbled.string(), sks, hdr, kit, opt); }).find(garbled.string()),
            std::string::npos);

  // The committed library without the swept group: both its tables fail, and nothing is run.
  auto cd = liberty::read_library_tables(std::string(ARCDELAY_SOURCE_DIR) + "/liberty/typ/arcdelay_typ.lib").at(kCell);
  cd.arcs.erase(liberty::ArcKey{kCell, "D", "GATE", "setup_falling", ""});
  std::vector<std::string> left;
  const auto lib = write_file("no_setup.lib", liberty::write_library(hdr, "no_setup", {}, sks, {{kCell, cd}}, &left));
  const auto r = sweep_constraints(lib.string(), sks, hdr, kit, opt);
  ASSERT_EQ(r.failures.size(), 2u);
  EXPECT_NE(r.failures[0].find(kSetup + " rise_constraint: not in the library"), std::string::npos) << r.failures[0];
  EXPECT_NE(r.failures[1].find(kSetup + " fall_constraint: not in the library"), std::string::npos) << r.failures[1];
  EXPECT_EQ(r.centres, 0);
  EXPECT_EQ(r.total().searches, 0);

  // An --arc that names no group of the cells.
  opt.arcs = {"sg13g2_dlhq_1/D/GATE/setup_rising"};
  const auto none = sweep_constraints(lib.string(), sks, hdr, kit, opt);
  EXPECT_EQ(none.failures.size(), 2u);
  EXPECT_NE(none.failures.back().find("no constraint group of the cells swept"), std::string::npos);
}

TEST(BetweenConstraints, ReportAndRecordNameEveryCentreAndTheProposedPoints) {
  ConstraintSweep s = empty_sweep();
  s.library = "lib/typ.lib";
  s.proposing = true;
  Centre miss = centre(kSetup, 3.38);
  miss.i = miss.j = 4;
  s.tables = {{kCell, kSetup, "rise_constraint", {miss}}};
  s.centres = 1;
  s.misses = 1;
  s.by_cell[kCell] = {1, 2, 28, 10.0};
  s.by_class["latch/setup"] = {1, 2, 28, 10.0};
  s.edges = {0, 4, 50, 20.0};
  s.proposed["CONSTRAINT_4x4"][1] = {1.6, 2.0};
  s.failures = {"typ " + kPulse + " rise_constraint: not in the library"};
  const std::string text = constraint_sweep_report({s}, {}, "Run: test.");
  EXPECT_NE(text.find("| typ | sg13g2_dlhq_1 | D/GATE/setup_falling | rise_constraint | (4, 4) | 0.3 | 0.7 | 100.00 | 83.10 | "
                      "+16.90 | 3.380 (miss) |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| typ | CONSTRAINT_4x4 | index_1 | 1.6, 2 |"), std::string::npos);
  EXPECT_NE(text.find("| typ | sg13g2_dlhq_1 | 1 | 2 | 2.00 | 28 | 10 |"), std::string::npos);
  EXPECT_NE(text.find("## Failures"), std::string::npos);
  const json rec = constraint_sweep_record({s});
  ASSERT_EQ(rec.size(), 1u);
  EXPECT_EQ(rec[0].at("cost").at("all").at("searches").get<long>(), 6);
  EXPECT_EQ(rec[0].at("cost").at("all").at("transients").get<long>(), 78);
  EXPECT_EQ(rec[0].at("proposed").at("CONSTRAINT_4x4").at("index_1"), json({1.6, 2.0}));
  EXPECT_EQ(rec[0].at("failures").size(), 1u);
}

// One interval of sg13g2_dlhq_1 D setup_falling from the committed typ library, the first of
// both axes (0.0186 to 0.056 ns), with 60 ps planted on the rise table's corner at (0.056,
// 0.056) ns. That centre misses by about 15 ps, and the edge midpoints next to the corner by
// about 30 ps, a use near 6 on both axes: three parts of each, 0.027 and 0.039 ns. The fall
// table stands as committed and holds. Measured: rise 114.00 ps in the table against 98.25 ps,
// fall 44.75 ps in both.
TEST(BetweenConstraintsSpice, Dlhq1SetupFirstIntervalWithAPlantedError) {
  const auto kit = spice::kit_paths();
  const auto& hdr = kit_header();
  const auto sks = liberty::read_skeletons(std::string(ARCDELAY_SOURCE_DIR) + "/cells", {kCell});
  auto cd = liberty::read_library_tables(std::string(ARCDELAY_SOURCE_DIR) + "/liberty/typ/arcdelay_typ.lib").at(kCell);
  liberty::Table& rise = cd.arcs.at(liberty::ArcKey{kCell, "D", "GATE", "setup_falling", ""}).tables.at("rise_constraint");
  ASSERT_DOUBLE_EQ(rise.index_1.at(1), 0.056);
  ASSERT_DOUBLE_EQ(rise.index_2.at(1), 0.056);
  rise.values[1][1] += 0.060;
  std::vector<std::string> left;
  const auto lib = write_file("planted.lib", liberty::write_library(hdr, "planted", {}, sks, {{kCell, cd}}, &left));

  ConstraintSweepOptions opt;
  opt.corner = "typ";
  opt.build_dir = arcdelay::testing::test_run_root("between_constraints", "sweep").string();
  opt.workers = std::min(3, spice::default_workers());
  opt.propose = true;
  opt.arcs = {kSetup};
  opt.intervals = {parse_interval("0,0")};
  const auto r = sweep_constraints(lib.string(), sks, hdr, kit, opt);
  ASSERT_TRUE(r.failures.empty()) << r.failures.front();
  ASSERT_EQ(r.tables.size(), 2u);
  EXPECT_EQ(r.centres, 2);
  for (const auto& t : r.tables) {
    const Centre& c = t.centres.at(0);
    EXPECT_DOUBLE_EQ(c.x1, (0.0186 + 0.056) / 2);
    EXPECT_DOUBLE_EQ(c.x2, (0.0186 + 0.056) / 2);
    std::printf("[ figures  ] %s at (%.4f, %.4f) ns: table %.2f ps, ngspice %.2f ps, use %.3f\n", t.table.c_str(), c.x1,
                c.x2, c.table_s * 1e12, c.spice_s * 1e12, c.use);
    EXPECT_EQ(c.miss, t.table == "rise_constraint") << t.table;
  }
  EXPECT_EQ(r.by_cell.at(kCell).searches, 2);
  EXPECT_EQ(r.edges.searches, 4);
  EXPECT_GT(r.total().transients, 6 * 4);
  EXPECT_GT(r.total().cpu_s, 0);
  for (const int axis : {1, 2}) EXPECT_EQ(r.proposed.at("CONSTRAINT_4x4").at(axis), std::vector<double>({0.027, 0.039}));
  EXPECT_EQ(r.proposed.count("mpw_CONSTRAINT_4x4"), 0u);
}
