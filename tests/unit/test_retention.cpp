// Retention decision logic (architecture §4.2) without ngspice: the lowest passing supply,
// censoring at V_floor, the bracket rule, V_DR = max over stored values; and the grid CSV.
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include <fmt/format.h>

#include "common/error.h"
#include "sense/grid.h"
#include "sense/retention.h"
#include "sense/sensors.h"

using namespace arcdelay;
using namespace arcdelay::sense;

namespace {

RetentionSettings settings() { return RetentionSettings{}; }

ValueResult decided(double vdr_mv) {
  ValueResult v;
  v.ok = true;
  v.vdr_v = vdr_mv * 1e-3;
  return v;
}

ValueResult censored() {
  ValueResult v;
  v.ok = true;
  v.censored = true;
  return v;
}

}  // namespace

TEST(RetentionDecide, LowestPassingSupplyInBothOrdersOfArrival) {
  // A bracket of 0.008 mV at 83.764 mV, with passes and fails on both sides.
  std::vector<Trial> t = {{0.08576, true, 1}, {0.08476, true, 1}, {0.08374, false, 1},
                          {0.083764, true, 1}, {0.083756, false, 1}, {0.08400, true, 1}};
  const auto a = decide_trials(t, settings());
  std::reverse(t.begin(), t.end());
  const auto b = decide_trials(t, settings());
  ASSERT_TRUE(a.ok) << a.error;
  ASSERT_TRUE(b.ok) << b.error;
  EXPECT_DOUBLE_EQ(a.vdr_v, 0.083764);
  EXPECT_DOUBLE_EQ(b.vdr_v, 0.083764);
  EXPECT_NEAR(a.bracket_v, 8e-6, 1e-12);
}

TEST(RetentionDecide, BracketJustPastTheResolutionFailsWithNoNumber) {
  // 0.0101 mV left after the count: no number.
  const auto r = decide_trials({{0.0900101, true, 1}, {0.09, false, 1}}, settings());
  EXPECT_FALSE(r.ok);
  EXPECT_TRUE(std::isnan(r.vdr_v));
  EXPECT_NE(r.error.find("bracket"), std::string::npos);
  // 0.0099 mV passes.
  EXPECT_TRUE(decide_trials({{0.0900099, true, 1}, {0.09, false, 1}}, settings()).ok);
}

TEST(RetentionDecide, SurvivesExactlyAtFloorIsCensored) {
  const auto r = decide_trials({{0.010, true, 1}}, settings());
  ASSERT_TRUE(r.ok);
  EXPECT_TRUE(r.censored);
  EXPECT_TRUE(std::isnan(r.vdr_v));
}

TEST(RetentionDecide, FailsJustAboveFloorIsNotCensored) {
  // Fails at 10.005 mV, passes at 10.010 mV: bracketed, V_DR = 10.010 mV, not censored.
  const auto r = decide_trials({{0.010010, true, 1}, {0.010005, false, 1}}, settings());
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_FALSE(r.censored);
  EXPECT_DOUBLE_EQ(r.vdr_v, 0.010010);
  // Only a failure at the floor, nothing passing: no number.
  EXPECT_FALSE(decide_trials({{0.010, false, 1}}, settings()).ok);
}

TEST(RetentionDecide, NoFailureBelowTheLowestPassIsNoBracket) {
  // The descent ran out of steps above the floor without a failure.
  const auto r = decide_trials({{0.09, true, 1}, {0.089, true, 1}, {0.088, true, 1}}, settings());
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("bracket not proved"), std::string::npos);
}

TEST(RetentionDecide, NonMonotonicSurvivalFails) {
  const auto r = decide_trials({{0.0845, false, 1}, {0.0840, true, 1}, {0.0830, false, 1}}, settings());
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("not monotonic"), std::string::npos);
}

TEST(RetentionDecide, DoubledHoldMustNotMoveTheResult) {
  auto s = settings();
  std::vector<Trial> t = {{0.083764, true, 1}, {0.083756, false, 1},
                          {0.083770, true, 2}, {0.083762, false, 2}};
  auto r = decide_trials(t, s);
  ASSERT_TRUE(r.ok) << r.error;  // moved 0.006 mV
  EXPECT_TRUE(r.doubled);
  // Moved 0.012 mV: not converged in t_hold.
  t[2].v = 0.083776;
  t[3].v = 0.083768;
  r = decide_trials(t, s);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("not converged"), std::string::npos);
}

TEST(RetentionCombine, MaximumOverStoredValuesInBothOrders) {
  auto a = combine(decided(56.6), decided(135.3));
  auto b = combine(decided(135.3), decided(56.6));
  EXPECT_DOUBLE_EQ(a.vdr_v, 0.1353);
  EXPECT_EQ(a.governing, 1);
  EXPECT_DOUBLE_EQ(b.vdr_v, 0.1353);
  EXPECT_EQ(b.governing, 0);
}

TEST(RetentionCombine, CensoredValueLiesBelowAndBothCensoredHasNoGoverning) {
  auto a = combine(censored(), decided(83.76));
  EXPECT_EQ(a.governing, 1);
  EXPECT_DOUBLE_EQ(a.vdr_v, 0.08376);
  auto b = combine(decided(83.76), censored());
  EXPECT_EQ(b.governing, 0);
  auto c = combine(censored(), censored());
  EXPECT_TRUE(c.ok);
  EXPECT_TRUE(c.censored);
  EXPECT_EQ(c.governing, -1);
  ValueResult bad;
  bad.error = "v1: ngspice error at line 9";
  EXPECT_FALSE(combine(decided(50), bad).ok);
}

TEST(RetentionResult, GarbledOrMissingTrialFailsThatValue) {
  auto s = settings();
  spice::PointResult p;
  p.id = "v1";
  p.ok = true;
  p.values = {{"vf", 0.0837}, {"nofold", 0}, {"ntrials", 2}};
  for (int k = 0; k < s.max_trials(); ++k) {
    p.values[fmt::format("tv_{}", k)] = 0;
    p.values[fmt::format("tp_{}", k)] = -1;
    p.values[fmt::format("th_{}", k)] = 0;
  }
  p.values["tv_0"] = 0.083764; p.values["tp_0"] = 1; p.values["th_0"] = 1;
  p.values["tv_1"] = 0.083756; p.values["tp_1"] = 0; p.values["th_1"] = 1;
  EXPECT_TRUE(value_result(p, s).ok);
  auto q = p;
  q.values["tp_1"] = 0.5;  // not a pass/fail flag
  EXPECT_FALSE(value_result(q, s).ok);
  q = p;
  q.values["tp_5"] = 1;  // a slot used past ntrials
  EXPECT_FALSE(value_result(q, s).ok);
  q = p;
  q.ok = false;
  q.error = "run: point v1: result 'tv_3' missing";
  const auto r = value_result(q, s);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("tv_3"), std::string::npos);
}

TEST(Grid, SplitIsFixed) {
  const auto g = grid_points();
  ASSERT_EQ(g.size(), 81u);
  EXPECT_EQ(std::count_if(g.begin(), g.end(), [](const GridPoint& p) { return p.fit; }), 25);
  EXPECT_TRUE(in_fit_set(-20, 10));
  EXPECT_FALSE(in_fit_set(-15, 10));
  EXPECT_FALSE(in_fit_set(25, 0));
  EXPECT_EQ(fixed_points().size(), 5u);
}

namespace {
GridRow row(int p, int n, double f, double v1) {
  GridRow r;
  r.pt = {p, n, in_fit_set(p, n)};
  r.ring_ok = true;
  r.f_mhz = f;
  r.v_ro_v = 0.45;
  for (auto& l : r.latch) {
    l.ok = true;
    l.cens[0] = true;
    l.vdr_mv[1] = v1;
    l.folds[1] = true;
    l.fold_mv[1] = v1 - 0.01;
    l.vdr_max_mv = v1;
    l.governing = 1;
  }
  return r;
}
}  // namespace

TEST(Grid, CsvRoundTripAndComparisonJustPastEachLimit) {
  const auto dir = std::filesystem::temp_directory_path() / ("arcdelay_grid_" + std::to_string(getpid()));
  std::filesystem::create_directories(dir);
  std::vector<GridRow> rows = {row(0, 0, 10.0, 135.4740), row(-15, 5, 9.0, 120.0)};
  rows[1].latch[1].ok = false;
  rows[1].latch[1].error = "v1: bracket not proved";
  const auto path = (dir / "g.csv").string();
  std::ofstream(path) << grid_csv(rows, {"test grid"});
  const auto back = read_grid_csv(path);
  ASSERT_EQ(back.size(), 2u);
  EXPECT_DOUBLE_EQ(back[0].latch[0].vdr_mv[1], 135.474);
  EXPECT_TRUE(back[0].latch[0].cens[0]);
  EXPECT_FALSE(back[1].latch[1].ok);
  EXPECT_FALSE(back[1].pt.fit);
  // Just inside and just past 0.01 mV and 1e-4 relative.
  auto fresh = std::vector<GridRow>{row(0, 0, 10.0 * (1 + 0.99e-4), 135.4740 + 0.0099)};
  EXPECT_TRUE(compare_rows(back, fresh, 0.01, 1e-4).empty());
  fresh = {row(0, 0, 10.0 * (1 + 1.01e-4), 135.4740)};
  EXPECT_EQ(compare_rows(back, fresh, 0.01, 1e-4).size(), 1u);
  fresh = {row(0, 0, 10.0, 135.4740 - 0.0101)};
  EXPECT_EQ(compare_rows(back, fresh, 0.01, 1e-4).size(), 2u);  // both latches moved
  std::filesystem::remove_all(dir);
}

TEST(Grid, GarbledCsvFailsNamingTheLine) {
  const auto dir = std::filesystem::temp_directory_path() / ("arcdelay_gridbad_" + std::to_string(getpid()));
  std::filesystem::create_directories(dir);
  const auto good = grid_csv({row(0, 0, 10.0, 135.0)}, {"x"});
  auto write = [&](const std::string& text) {
    const auto p = (dir / "g.csv").string();
    std::ofstream(p) << text;
    return p;
  };
  EXPECT_THROW(read_grid_csv((dir / "missing.csv").string()), Error);
  std::string bad = good;
  bad.replace(bad.find("135.0000"), 8, "13x.0000");
  try {
    read_grid_csv(write(bad));
    FAIL() << "garbled number accepted";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find(":3:"), std::string::npos) << e.what();
  }
  bad = good;
  bad.replace(bad.find(",fit,"), 5, ",held-out,");
  EXPECT_THROW(read_grid_csv(write(bad)), Error);  // the split is fixed
  EXPECT_THROW(read_grid_csv(write("# only a comment\n")), Error);
  // V_RO is data: a grid without its column, or with an empty value, fails.
  bad = good;
  bad.replace(bad.find(",v_ro_v"), 7, "");
  bad.replace(bad.rfind(",0.45"), 5, "");
  EXPECT_THROW(read_grid_csv(write(bad)), Error);
  bad = good;
  bad.replace(bad.rfind(",0.45"), 5, ",");
  EXPECT_THROW(read_grid_csv(write(bad)), Error);
  std::filesystem::remove_all(dir);
}

TEST(Grid, VroIsReadAsDataAndMustBeOneValue) {
  const auto dir = std::filesystem::temp_directory_path() / ("arcdelay_gridvro_" + std::to_string(getpid()));
  std::filesystem::create_directories(dir);
  std::vector<GridRow> rows = {row(0, 0, 10.0, 135.0), row(5, 5, 9.0, 130.0)};
  rows[0].v_ro_v = rows[1].v_ro_v = 0.40;
  const auto path = (dir / "g.csv").string();
  std::ofstream(path) << grid_csv(rows, {"grid at 0.40 V"});
  EXPECT_DOUBLE_EQ(grid_vro(read_grid_csv(path)), 0.40);
  // Rows that differ in V_RO, in both orders, fail on reading and in grid_vro.
  for (int first = 0; first < 2; ++first) {
    auto two = rows;
    two[first].v_ro_v = 0.45;
    std::ofstream(path) << grid_csv(two, {"mixed"});
    EXPECT_THROW(read_grid_csv(path), Error) << "first " << first;
    EXPECT_THROW(grid_vro(two), Error) << "first " << first;
  }
  EXPECT_THROW(grid_vro({}), Error);
  // A row without V_RO is not written.
  auto none = rows;
  none[1].v_ro_v = NAN;
  EXPECT_THROW(grid_csv(none, {"x"}), Error);
  // The comparison sees a V_RO that moved.
  auto fresh = std::vector<GridRow>{rows[0]};
  fresh[0].v_ro_v = 0.45;
  EXPECT_EQ(compare_rows(rows, fresh, 0.01, 1e-4).size(), 1u);
  std::filesystem::remove_all(dir);
}

namespace {
spice::PointResult ok_value(const std::string& id, double vdr, bool censor) {
  RetentionSettings s;
  spice::PointResult p;
  p.id = id;
  p.ok = true;
  p.values = {{"vf", censor ? 0 : vdr}, {"nofold", censor ? 1 : 0}, {"ntrials", censor ? 1 : 2}};
  for (int k = 0; k < s.max_trials(); ++k) {
    p.values[fmt::format("tv_{}", k)] = 0;
    p.values[fmt::format("tp_{}", k)] = -1;
    p.values[fmt::format("th_{}", k)] = 0;
  }
  if (censor) {
    p.values["tv_0"] = 0.010; p.values["tp_0"] = 1; p.values["th_0"] = 1;
  } else {
    p.values["tv_0"] = vdr; p.values["tp_0"] = 1; p.values["th_0"] = 1;
    p.values["tv_1"] = vdr - 8e-6; p.values["tp_1"] = 0; p.values["th_1"] = 1;
  }
  return p;
}
}  // namespace

// An ngspice error in one grid point's job fails that part of that row only; the others
// stand and the failure is listed.
TEST(GridAssemble, OneFailedPointFailsOnlyItsPart) {
  SensorSettings ss;
  ss.ring.vro = 0.4;
  ss.ring.expected_period_s = 240e-9;
  const std::vector<GridPoint> pts = {{-5, 5, false}, {10, 10, true}};
  std::vector<spice::JobResult> res;
  for (const auto& p : pts) {
    spice::JobResult ring;
    ring.id = "ring." + p.id();
    spice::PointResult f;
    f.id = "f";
    f.ok = true;
    f.values = {{"ta", 1e-6}, {"tb", 1e-6 + 2 * 240e-9}};
    ring.points = {f};
    res.push_back(ring);
    for (const char* l : {"dfrbp2", "dlhq1"}) {
      spice::JobResult jr;
      jr.id = std::string(l) + "." + p.id();
      jr.points = {ok_value("v0", 0, true), ok_value("v1", 0.120, false)};
      res.push_back(jr);
    }
  }
  // The first point's dlhq1 job: an ngspice error in its stored-1 search.
  res[2].points[1].ok = false;
  res[2].points[1].values.clear();
  res[2].points[1].error = "run: point v1: ngspice error at line 412 'doAnalyses: TRAN:  Timestep too small'";
  std::vector<std::string> failures;
  const auto rows = assemble_rows(pts, res, ss, &failures);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_TRUE(rows[0].ring_ok);
  EXPECT_TRUE(rows[0].latch[0].ok);
  EXPECT_FALSE(rows[0].latch[1].ok);
  EXPECT_TRUE(rows[1].ok());
  EXPECT_DOUBLE_EQ(rows[1].latch[1].vdr_max_mv, 120.0);
  ASSERT_EQ(failures.size(), 1u);
  EXPECT_NE(failures[0].find("p-05n+05 dlhq1"), std::string::npos);
  EXPECT_NE(failures[0].find("Timestep too small"), std::string::npos);
  // Results out of order are a setup fault, not a silent mix-up.
  std::swap(res[0], res[3]);
  EXPECT_THROW(assemble_rows(pts, res, ss, nullptr), Error);
}
