// The constraint gate at unseen points: its bound, its picks in both orders, its sample of a
// library of some groups, and each way an arm can fail (no table in the written library, no truth
// row, a failed twin run).
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <map>
#include <set>

#include <nlohmann/json.hpp>

#include "char/unseen.h"
#include "common/error.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"

using namespace arcdelay;
using namespace arcdelay::chr;
using nlohmann::json;

namespace {

UnseenValue setup(double est_ps, double truth_ps, const std::string& die = "die_a") {
  UnseenValue v;
  v.die = die;
  v.cell = "sg13g2_dlhq_1";
  v.arc = "sg13g2_dlhq_1/D/GATE/setup_falling";
  v.table = "rise_constraint";
  v.point = "grid (0.51636, 0.51636) ns";
  v.estimate_s = est_ps * 1e-12;
  v.truth_s = truth_ps * 1e-12;
  return v;
}

const std::string kArc = "sg13g2_dlhq_1/D/GATE/setup_falling";

// A written cell whose setup table has every entry different.
liberty::CellData written_cell() {
  liberty::ArcTables at;
  at.key = {"sg13g2_dlhq_1", "D", "GATE", "setup_falling", ""};
  at.tables["rise_constraint"] = {"CONSTRAINT_4x4", {0.1, 0.5, 1.0}, {0.2, 0.6}, {{0.10, 0.12}, {0.20, 0.25}, {0.31, 0.33}}};
  liberty::CellData cd;
  cd.cell = "sg13g2_dlhq_1";
  cd.arcs[at.key] = at;
  return cd;
}

json point(const std::string& side, double value_ps, bool ok = true) {
  json e = {{"table", "rise_constraint"}, {"i", 0}, {"j", 0}, {"side", side}, {"ok", ok}};
  if (ok) e["value_s"] = value_ps * 1e-12;
  else e["error"] = "ngspice: doAnalyses: TRAN: Timestep too small";
  return e;
}

json store_of(const std::vector<json>& points) {
  json g = {{"side_states", {"GATE=0", "GATE=1"}}, {"points", points}, {"tables", {"rise_constraint"}}};
  return {{"constraints", {{kArc, g}}}};
}

std::filesystem::path temp_dir(const std::string& tag) {
  const auto d = std::filesystem::temp_directory_path() / ("arcdelay_unseen_" + tag + "_" + std::to_string(getpid()));
  std::filesystem::create_directories(d);
  return d;
}

}  // namespace

TEST(Unseen, BoundIsFivePicosecondsEitherSign) {
  EXPECT_TRUE(judge_unseen({setup(104.99, 100)}).pass);
  EXPECT_FALSE(judge_unseen({setup(105.01, 100)}).pass);
  EXPECT_TRUE(judge_unseen({setup(95.01, 100)}).pass);
  EXPECT_FALSE(judge_unseen({setup(94.99, 100)}).pass);
  // Not a share of the value: a 500 ps setup 5.01 ps off misses.
  EXPECT_FALSE(judge_unseen({setup(505.01, 500)}).pass);
}

TEST(Unseen, WorstIsPickedInBothOrders) {
  const auto a = judge_unseen({setup(102, 100, "die_a"), setup(96, 100, "die_b")});
  const auto b = judge_unseen({setup(96, 100, "die_b"), setup(102, 100, "die_a")});
  EXPECT_NEAR(a.worst_use, 0.8, 1e-9);
  EXPECT_NEAR(b.worst_use, 0.8, 1e-9);
  EXPECT_NE(a.worst.find("die_b"), std::string::npos) << a.worst;
  EXPECT_NE(b.worst.find("die_b"), std::string::npos) << b.worst;
}

TEST(Unseen, MissingTableInTheWrittenLibraryFails) {
  const auto cd = written_cell();
  std::string why;
  auto v = setup(100, 100);
  v.estimate_s = library_value(&cd, kArc, "fall_constraint", 0.5, 0.6, true, &why);
  EXPECT_TRUE(std::isnan(v.estimate_s));
  EXPECT_NE(why.find("no fall_constraint"), std::string::npos) << why;
  v.why = why;
  EXPECT_TRUE(std::isnan(library_value(&cd, "sg13g2_dlhq_1/D/GATE/hold_falling", "rise_constraint", 0.5, 0.6, true, &why)));
  EXPECT_NE(why.find("no timing group"), std::string::npos) << why;
  EXPECT_TRUE(std::isnan(library_value(nullptr, kArc, "rise_constraint", 0.5, 0.6, true, &why)));
  // The grid point must lie on the table's own index.
  EXPECT_TRUE(std::isnan(library_value(&cd, kArc, "rise_constraint", 0.51636, 0.6, true, &why)));
  EXPECT_NE(why.find("not on the table's index_1"), std::string::npos) << why;

  const auto verdict = judge_unseen({setup(100, 100), v});
  EXPECT_FALSE(verdict.pass);
  EXPECT_EQ(verdict.values, 2);
  EXPECT_EQ(verdict.misses, 1);
  EXPECT_NE(verdict.judged[1].line.find("no value in the written library: the timing group has no fall_constraint"),
            std::string::npos)
      << verdict.judged[1].line;
  EXPECT_FALSE(judge_unseen({}).pass);
}

TEST(Unseen, LibraryValueOnTheGridAndBetween) {
  const auto cd = written_cell();
  std::string why;
  EXPECT_DOUBLE_EQ(library_value(&cd, kArc, "rise_constraint", 0.5, 0.6, true, &why), 0.25);
  EXPECT_DOUBLE_EQ(library_value(&cd, kArc, "rise_constraint", 1.0, 0.2, true, &why), 0.31);
  // The centre of (0.1 .. 0.5, 0.2 .. 0.6): the mean of its four corners, by hand.
  EXPECT_NEAR(library_value(&cd, kArc, "rise_constraint", 0.3, 0.4, false, &why), (0.10 + 0.12 + 0.20 + 0.25) / 4, 1e-12);
}

TEST(Unseen, MissingTruthRowOrFileFails) {
  const auto d = temp_dir("truth");
  std::ofstream(d / "t.csv") << "# c\ndie,dvth_p_mv,dvth_n_mv\ndie_a,7.3,-12.1\ndie_b,-16.4,3.7\n";
  const auto a = truth_of((d / "t.csv").string(), "die_a");
  EXPECT_DOUBLE_EQ(a.first, 7.3);
  EXPECT_DOUBLE_EQ(a.second, -12.1);
  EXPECT_THROW(truth_of((d / "t.csv").string(), "die_c"), Error);
  EXPECT_THROW(truth_of((d / "absent.csv").string(), "die_a"), Error);
  std::filesystem::remove_all(d);
}

TEST(Unseen, TruthFileGarbledFails) {
  const auto d = temp_dir("garbled");
  auto write = [&](const std::string& text) {
    std::ofstream(d / "t.csv") << text;
    return (d / "t.csv").string();
  };
  EXPECT_THROW(read_truth(write("die,dvth_p_mv,dvth_n_mv\ndie_a,7.3\n")), Error);
  EXPECT_THROW(read_truth(write("die,dvth_p_mv,dvth_n_mv\ndie_a,7.x,1\n")), Error);
  EXPECT_THROW(read_truth(write("die,dvth_p_mv,dvth_n_mv\ndie_a,1,1\ndie_a,2,2\n")), Error);
  EXPECT_THROW(read_truth(write("die,p,n\ndie_a,1,1\n")), Error);
  std::filesystem::remove_all(d);
}

TEST(Unseen, TruthTakesTheLargerSideStateInBothOrders) {
  std::string why;
  EXPECT_NEAR(truth_from_store(store_of({point("GATE=0", 90), point("GATE=1", 97)}), kArc, "rise_constraint", 0, 0, &why),
              97e-12, 1e-18);
  EXPECT_NEAR(truth_from_store(store_of({point("GATE=1", 97), point("GATE=0", 90)}), kArc, "rise_constraint", 0, 0, &why),
              97e-12, 1e-18);
}

TEST(Unseen, TruthTakesTheLargerHistoryInBothOrdersAndNeedsBoth) {
  auto at = [](const std::string& side, const std::string& history, double ps) {
    json e = point(side, ps);
    e["history"] = history;
    return e;
  };
  auto with_histories = [](json st) {
    st["constraints"][kArc]["histories"] = {"op", "write"};
    return st;
  };
  std::string why;
  const std::vector<json> pts = {at("GATE=0", "op", 90), at("GATE=0", "write", 95), at("GATE=1", "op", 93),
                                 at("GATE=1", "write", 92)};
  std::vector<json> rev(pts.rbegin(), pts.rend());
  EXPECT_NEAR(truth_from_store(with_histories(store_of(pts)), kArc, "rise_constraint", 0, 0, &why), 95e-12, 1e-18);
  EXPECT_NEAR(truth_from_store(with_histories(store_of(rev)), kArc, "rise_constraint", 0, 0, &why), 95e-12, 1e-18);
  const std::vector<json> missing = {at("GATE=0", "op", 90), at("GATE=0", "write", 95), at("GATE=1", "op", 93)};
  EXPECT_TRUE(std::isnan(truth_from_store(with_histories(store_of(missing)), kArc, "rise_constraint", 0, 0, &why)));
  EXPECT_NE(why.find("side GATE=1 from history write was not simulated"), std::string::npos) << why;
}

TEST(Unseen, FailedTwinRunFails) {
  std::string why;
  const double failed = truth_from_store(store_of({point("GATE=0", 90), point("GATE=1", 0, false)}), kArc,
                                         "rise_constraint", 0, 0, &why);
  EXPECT_TRUE(std::isnan(failed));
  EXPECT_NE(why.find("side GATE=1 failed: ngspice"), std::string::npos) << why;
  auto v = setup(100, 100);
  v.truth_s = failed;
  v.why = why;
  const auto verdict = judge_unseen({v});
  EXPECT_FALSE(verdict.pass);
  EXPECT_NE(verdict.judged[0].line.find("the twin run at the true offsets failed"), std::string::npos);

  // A side state not simulated, a point not simulated and a group absent from the store.
  EXPECT_TRUE(std::isnan(truth_from_store(store_of({point("GATE=0", 90)}), kArc, "rise_constraint", 0, 0, &why)));
  EXPECT_NE(why.find("side GATE=1 was not simulated"), std::string::npos) << why;
  EXPECT_TRUE(std::isnan(truth_from_store(store_of({point("GATE=0", 90), point("GATE=1", 97)}), kArc,
                                          "rise_constraint", 1, 1, &why)));
  EXPECT_TRUE(std::isnan(truth_from_store(json::object(), kArc, "rise_constraint", 0, 0, &why)));
}

TEST(Unseen, LeftOutGroupsAreTheTypAndCornerRows) {
  const auto d = temp_dir("pending");
  std::ofstream(d / "pending") << "# comment\n"
                                  "project:leftout:die/c/A/B/setup_rising   a point failed\n"
                                  "project:leftout:typ/c/S/B/recovery_rising left out of both\n"
                                  "project:leftout:die_b/c/H/B/hold_rising  another corner\n"
                                  "project:budget:unseen-gate               not a group\n";
  EXPECT_EQ(left_out_groups((d / "pending").string(), "die"),
            (std::set<std::string>{"c/A/B/setup_rising", "c/S/B/recovery_rising"}));
  EXPECT_EQ(left_out_groups((d / "pending").string(), "die_b"),
            (std::set<std::string>{"c/H/B/hold_rising", "c/S/B/recovery_rising"}));
  EXPECT_THROW(left_out_groups((d / "absent").string(), "die"), Error);
  std::filesystem::remove_all(d);
}

TEST(Unseen, FewestSideStatesInBothOrders) {
  const UnseenPick two{"c", "setup", "c/D/CLK/setup_rising", "rise_constraint", 2};
  const UnseenPick one{"c", "setup", "c/SCE/CLK/setup_rising", "rise_constraint", 1};
  const UnseenPick tie{"c", "setup", "c/SCD/CLK/setup_rising", "rise_constraint", 1};
  EXPECT_EQ(fewest_sides({two, one}), 1);
  EXPECT_EQ(fewest_sides({one, two}), 0);
  EXPECT_EQ(fewest_sides({one, tie}), 0);
  EXPECT_EQ(fewest_sides({tie, one}), 0);
  EXPECT_EQ(fewest_sides({}), -1);
}

// The sample of the committed skeletons: a group left out is not taken, a low pulse takes its
// fall_constraint, and the flip-flop's SCE group (one side state) stands before D's (two).
TEST(Unseen, SampleOfTheCommittedSkeletons) {
  const std::string dir = std::string(ARCDELAY_SOURCE_DIR) + "/cells";
  const auto picks = unseen_sample(
      liberty::read_skeletons(dir, {"sg13g2_inv_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1"}),
      {"sg13g2_slgcp_1/GATE/CLK/hold_rising/!SCE", "sg13g2_sdfbbp_1/RESET_B/CLK/recovery_rising"});
  std::map<std::string, std::string> got;
  for (const auto& p : picks) got[p.cell + " " + p.kind] = p.arc + " " + p.table;
  EXPECT_EQ(got, (std::map<std::string, std::string>{
                     {"sg13g2_dllrq_1 setup", "sg13g2_dllrq_1/D/GATE_N/setup_rising/RESET_B rise_constraint"},
                     {"sg13g2_dllrq_1 hold", "sg13g2_dllrq_1/D/GATE_N/hold_rising/RESET_B rise_constraint"},
                     {"sg13g2_dllrq_1 recovery", "sg13g2_dllrq_1/RESET_B/GATE_N/recovery_rising rise_constraint"},
                     {"sg13g2_dllrq_1 removal", "sg13g2_dllrq_1/RESET_B/GATE_N/removal_rising rise_constraint"},
                     {"sg13g2_dllrq_1 pulse", "sg13g2_dllrq_1/GATE_N/GATE_N/min_pulse_width fall_constraint"},
                     {"sg13g2_slgcp_1 setup", "sg13g2_slgcp_1/GATE/CLK/setup_rising/!SCE rise_constraint"},
                     {"sg13g2_slgcp_1 hold", "sg13g2_slgcp_1/SCE/CLK/hold_rising/!GATE rise_constraint"},
                     {"sg13g2_slgcp_1 pulse", "sg13g2_slgcp_1/CLK/CLK/min_pulse_width rise_constraint"},
                     {"sg13g2_sdfbbp_1 setup", "sg13g2_sdfbbp_1/SCE/CLK/setup_rising/D&!SCD&RESET_B&SET_B rise_constraint"},
                     {"sg13g2_sdfbbp_1 hold", "sg13g2_sdfbbp_1/SCE/CLK/hold_rising/D&!SCD&RESET_B&SET_B rise_constraint"},
                     {"sg13g2_sdfbbp_1 recovery", "sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising rise_constraint"},
                     {"sg13g2_sdfbbp_1 removal", "sg13g2_sdfbbp_1/RESET_B/CLK/removal_rising rise_constraint"},
                     {"sg13g2_sdfbbp_1 pulse", "sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width rise_constraint"}}));
}

// A library of some groups (die_b's, written with --arc) is sampled on the groups its leading
// comment lists: sg13g2_slgcp_1's setup is SCE's group there, GATE's in a whole library.
TEST(Unseen, ALibraryOfSomeGroupsIsSampledOnTheGroupsItCarries) {
  const std::string dir = std::string(ARCDELAY_SOURCE_DIR) + "/cells";
  const auto cells = liberty::read_skeletons(dir, {"sg13g2_dlhq_1", "sg13g2_slgcp_1"});
  UnseenLibrary L;
  L.carried = std::set<std::string>{"sg13g2_dlhq_1/Q/D/combinational", "sg13g2_dlhq_1/D/GATE/setup_falling",
                                    "sg13g2_slgcp_1/SCE/CLK/setup_rising/!GATE"};
  const auto skipped = groups_not_carried(cells, L);
  EXPECT_TRUE(skipped.count("sg13g2_slgcp_1/GATE/CLK/setup_rising/!SCE"));
  EXPECT_TRUE(skipped.count("sg13g2_dlhq_1/D/GATE/hold_falling"));
  EXPECT_FALSE(skipped.count("sg13g2_dlhq_1/D/GATE/setup_falling"));
  std::map<std::string, std::string> got;
  for (const auto& p : unseen_sample(cells, skipped)) got[p.cell + " " + p.kind] = p.arc;
  EXPECT_EQ(got, (std::map<std::string, std::string>{
                     {"sg13g2_dlhq_1 setup", "sg13g2_dlhq_1/D/GATE/setup_falling"},
                     {"sg13g2_slgcp_1 setup", "sg13g2_slgcp_1/SCE/CLK/setup_rising/!GATE"}}));
  L.carried.reset();
  EXPECT_TRUE(groups_not_carried(cells, L).empty());
}

// The list in a library's leading comment: read from the committed die_b library; none in a
// whole library; empty, unclosed or garbled lists fail.
TEST(Unseen, CarriedGroupsAreReadFromTheLeadingComment) {
  const std::string src = ARCDELAY_SOURCE_DIR;
  const auto die_b = liberty::carried_groups(src + "/liberty/die_b/arcdelay_die_b.lib");
  ASSERT_TRUE(die_b.has_value());
  EXPECT_EQ(die_b->size(), 12u);
  EXPECT_TRUE(die_b->count("sg13g2_slgcp_1/SCE/CLK/setup_rising/!GATE"));
  EXPECT_FALSE(liberty::carried_groups(src + "/liberty/die/arcdelay_die.lib").has_value());
  const auto d = temp_dir("carried");
  const auto lib = [&](const std::string& comment) {
    std::ofstream((d / "x.lib").string()) << "/*\n" << comment << "*/\nlibrary (x) {\n}\n";
    return (d / "x.lib").string();
  };
  const std::string head = " Only the timing groups\n", tail = " with their cells' pins, groups and capacitances.\n";
  EXPECT_EQ(*liberty::carried_groups(lib(head + "   c/A/B/setup_rising\n   c/Y/A/combinational\n" + tail)),
            (std::set<std::string>{"c/A/B/setup_rising", "c/Y/A/combinational"}));
  EXPECT_THROW(liberty::carried_groups(lib(head + tail)), Error);
  EXPECT_THROW(liberty::carried_groups(lib(head + "   c/A/B/setup_rising\n")), Error);
  try {
    liberty::carried_groups(lib(head + "   c/A/B/setup_rising\n Run record: r.json.\n" + tail));
    ADD_FAILURE() << "a garbled list was read";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("x.lib:4: the list of timing groups in the leading comment holds 'Run record: r.json.'"),
              std::string::npos) << e.what();
  }
  EXPECT_THROW(liberty::carried_groups((d / "absent.lib").string()), Error);
  std::filesystem::remove_all(d);
}

TEST(Unseen, PointsOnAndOffTheGrid) {
  const liberty::Template two{"CONSTRAINT_4x4", "constrained_pin_transition", "related_pin_transition",
                              {0.0186, 0.51636, 1.263, 2.5074}, {0.0186, 0.51636, 1.263, 2.5074}};
  const auto p = unseen_points(two);
  EXPECT_DOUBLE_EQ(p.g1, 0.51636);
  EXPECT_DOUBLE_EQ(p.g2, 0.51636);
  EXPECT_DOUBLE_EQ(p.o1, 0.26748);
  EXPECT_DOUBLE_EQ(p.o2, 0.26748);
  EXPECT_THROW(unseen_points(liberty::Template{"x", "a", "", {0.1}, {}}), Error);
}

TEST(Unseen, SensitivityPlaneRecoversAHandPlane) {
  // v = 100 ps + 0.4 ps/mV · p − 0.7 ps/mV · n
  auto v = [](double p, double n) { return (100 + 0.4 * p - 0.7 * n) * 1e-12; };
  const auto s = fit_sensitivity({{{0, 0}, v(0, 0)}, {{7.3, -12.1}, v(7.3, -12.1)}, {{-16.4, 3.7}, v(-16.4, 3.7)},
                                  {{11.8, 17.2}, v(11.8, 17.2)}});
  EXPECT_NEAR(s.v0_s, 100e-12, 1e-21);
  EXPECT_NEAR(s.a_s_per_mv, 0.4e-12, 1e-21);
  EXPECT_NEAR(s.b_s_per_mv, -0.7e-12, 1e-21);
  EXPECT_THROW(fit_sensitivity({{{0, 0}, 1}, {{1, 1}, 2}}), Error);
  EXPECT_THROW(fit_sensitivity({{{0, 0}, 1}, {{1, 1}, 2}, {{2, 2}, 3}}), Error);  // on one line
}

TEST(Unseen, MostSensitiveInBothOrders) {
  const TableChange small{"a", 100e-12, 101e-12, 10};
  const TableChange large{"b", 100e-12, 97e-12, 10};
  const TableChange missing{"c", NAN, 50e-12, 10};
  EXPECT_EQ(most_sensitive({small, large, missing}), 1);
  EXPECT_EQ(most_sensitive({missing, large, small}), 1);
  EXPECT_EQ(most_sensitive({missing}), -1);
}
