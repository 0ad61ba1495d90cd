// The unseen-point gate's judgement (src/char/unseen.h, eq. U1): a value just past each bound
// fails and just inside passes; the worst is picked in both orders; a missing estimate, a failed
// direct run, an empty sample and a garbled truth file fail. The sensitivity plane (eq. U2)
// against a hand-made plane.
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <set>

#include "char/unseen.h"
#include "liberty/skeleton.h"
#include "common/error.h"

using namespace arcdelay;
using namespace arcdelay::chr;

namespace {

UnseenValue delay(double est_ps, double truth_ps, const std::string& die = "die_a") {
  UnseenValue v;
  v.die = die;
  v.cell = "sg13g2_inv_1";
  v.arc = "sg13g2_inv_1/Y/A/combinational";
  v.table = "cell_rise";
  v.point = "grid (0.3294 ns, 0.039 pF)";
  v.estimate_s = est_ps * 1e-12;
  v.truth_s = truth_ps * 1e-12;
  return v;
}

UnseenValue setup(double est_ps, double truth_ps) {
  UnseenValue v = delay(est_ps, truth_ps);
  v.arc = "sg13g2_dlhq_1/D/GATE/setup_falling";
  v.table = "rise_constraint";
  v.constraint = true;
  return v;
}

}  // namespace

TEST(Unseen, DelayBoundIsFivePerCentOrTwoPicoseconds) {
  // 5 % of 200 ps is 10 ps: 9.9 ps passes, 10.1 ps fails, either sign.
  EXPECT_TRUE(judge_unseen({delay(209.9, 200)}).pass);
  EXPECT_FALSE(judge_unseen({delay(210.1, 200)}).pass);
  EXPECT_FALSE(judge_unseen({delay(189.9, 200)}).pass);
  // 5 % of 20 ps is 1 ps, less than 2 ps: 1.99 ps passes, 2.01 ps fails.
  EXPECT_TRUE(judge_unseen({delay(21.99, 20)}).pass);
  EXPECT_FALSE(judge_unseen({delay(22.01, 20)}).pass);
}

TEST(Unseen, ConstraintBoundIsFivePicoseconds) {
  EXPECT_TRUE(judge_unseen({setup(104.99, 100)}).pass);
  EXPECT_FALSE(judge_unseen({setup(105.01, 100)}).pass);
  // Not 5 %: a 500 ps setup 6 ps off fails, where a delay would pass.
  EXPECT_FALSE(judge_unseen({setup(506, 500)}).pass);
  EXPECT_TRUE(judge_unseen({delay(506, 500)}).pass);
}

TEST(Unseen, WorstIsPickedInBothOrders) {
  const auto a = judge_unseen({delay(204, 200, "die_a"), delay(208, 200, "die_b")});
  const auto b = judge_unseen({delay(208, 200, "die_b"), delay(204, 200, "die_a")});
  EXPECT_NEAR(a.worst_use, 0.8, 1e-9);
  EXPECT_NEAR(b.worst_use, 0.8, 1e-9);
  EXPECT_NE(a.worst.find("die_b"), std::string::npos) << a.worst;
  EXPECT_NE(b.worst.find("die_b"), std::string::npos) << b.worst;
}

TEST(Unseen, MissingValuesFailAndEveryValueIsJudged) {
  auto no_table = delay(200, 200);
  no_table.estimate_s = NAN;
  no_table.why = "table cell_rise left out";
  auto failed = delay(200, 200);
  failed.truth_s = NAN;
  failed.why = "ngspice: timestep too small";
  const auto v = judge_unseen({delay(200, 200), no_table, failed, delay(230, 200)});
  EXPECT_FALSE(v.pass);
  EXPECT_EQ(v.values, 4);
  EXPECT_EQ(v.misses, 3);
  EXPECT_NE(v.judged[1].line.find("no table value"), std::string::npos);
  EXPECT_NE(v.judged[2].line.find("direct run at the true offsets failed"), std::string::npos);
  EXPECT_NE(v.judged[3].line.find("table 230.000 ps, direct run 200.000 ps"), std::string::npos) << v.judged[3].line;
  EXPECT_FALSE(judge_unseen({}).pass);
}

TEST(Unseen, TruthFileIsReadAndGarbledFilesFail) {
  const auto d = std::filesystem::temp_directory_path() / ("arcdelay_truth_" + std::to_string(getpid()));
  std::filesystem::create_directories(d);
  auto write = [&](const std::string& text) {
    std::ofstream(d / "t.csv") << text;
    return (d / "t.csv").string();
  };
  const auto t = read_truth(write("# c\ndie,dvth_p_mv,dvth_n_mv\ndie_a,7.3,-12.1\ndie_b,-16.4,3.7\n"));
  ASSERT_EQ(t.size(), 2u);
  EXPECT_DOUBLE_EQ(t.at("die_a").first, 7.3);
  EXPECT_DOUBLE_EQ(t.at("die_a").second, -12.1);
  EXPECT_THROW(read_truth(write("die,dvth_p_mv,dvth_n_mv\ndie_a,7.3\n")), Error);
  EXPECT_THROW(read_truth(write("die,dvth_p_mv,dvth_n_mv\ndie_a,7.x,1\n")), Error);
  EXPECT_THROW(read_truth(write("die,dvth_p_mv,dvth_n_mv\ndie_a,1,1\ndie_a,2,2\n")), Error);
  EXPECT_THROW(read_truth(write("die,p,n\ndie_a,1,1\n")), Error);
  EXPECT_THROW(read_truth((d / "absent.csv").string()), Error);
  std::filesystem::remove_all(d);
}

TEST(Unseen, SensitivityPlaneRecoversAHandPlane) {
  // v = 100 (1 + 0.02 p − 0.03 n) in per cent per mV: a = 2 %/mV, b = −3 %/mV.
  auto v = [](double p, double n) { return 100 * (1 + 0.02 * p - 0.03 * n); };
  const auto s = fit_sensitivity({{{0, 0}, v(0, 0)}, {{7.3, -12.1}, v(7.3, -12.1)}, {{-16.4, 3.7}, v(-16.4, 3.7)},
                                  {{11.8, 17.2}, v(11.8, 17.2)}});
  EXPECT_NEAR(s.v0, 100, 1e-9);
  EXPECT_NEAR(s.a_pct_per_mv, 2, 1e-9);
  EXPECT_NEAR(s.b_pct_per_mv, -3, 1e-9);
  EXPECT_THROW(fit_sensitivity({{{0, 0}, 1}, {{1, 1}, 2}}), Error);
  EXPECT_THROW(fit_sensitivity({{{0, 0}, 1}, {{1, 1}, 2}, {{2, 2}, 3}}), Error);  // on one line
}

// The fixed sample's rule on the committed skeletons, in both orders of the cells: for each delay
// kind the arc with the fewest side states (ties: cell order), then each uncovered cell's arc with
// the fewest; each constraint class from a cell that has not given one where there is one, then
// the fewest side states, then cell order.
TEST(Unseen, SampleRuleInBothOrdersOfTheCells) {
  const std::string dir = std::string(ARCDELAY_SOURCE_DIR) + "/cells";
  const auto a = unseen_sample(liberty::read_skeletons(dir, {"sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_dllrq_1"}));
  EXPECT_EQ(a.delay_arcs, (std::set<std::string>{"sg13g2_inv_1/Y/A/combinational", "sg13g2_dlhq_1/Q/GATE/rising_edge",
                                                  "sg13g2_dllrq_1/Q/RESET_B/clear"}));
  EXPECT_EQ(a.constraint_by_class.at("recovery"), "sg13g2_dllrq_1/RESET_B/GATE_N/recovery_rising");
  EXPECT_EQ(a.constraint_by_class.at("removal"), "sg13g2_dllrq_1/RESET_B/GATE_N/removal_rising");
  EXPECT_EQ(a.constraint_by_class.at("setup"), "sg13g2_dlhq_1/D/GATE/setup_falling");  // a fresh cell
  EXPECT_EQ(a.constraint_by_class.at("hold"), "sg13g2_dlhq_1/D/GATE/hold_falling");    // a tie: cell order
  EXPECT_EQ(a.constraint_by_class.at("pulse"), "sg13g2_dlhq_1/GATE/GATE/min_pulse_width");
  const auto b = unseen_sample(liberty::read_skeletons(dir, {"sg13g2_dllrq_1", "sg13g2_dlhq_1", "sg13g2_inv_1"}));
  EXPECT_EQ(b.delay_arcs, (std::set<std::string>{"sg13g2_dllrq_1/Q/D/combinational", "sg13g2_dllrq_1/Q/GATE_N/falling_edge",
                                                  "sg13g2_dllrq_1/Q/RESET_B/clear", "sg13g2_dlhq_1/Q/D/combinational",
                                                  "sg13g2_inv_1/Y/A/combinational"}));
  EXPECT_EQ(b.constraint_by_class.at("setup"), "sg13g2_dlhq_1/D/GATE/setup_falling");
  EXPECT_EQ(b.constraint_by_class.at("hold"), "sg13g2_dllrq_1/D/GATE_N/hold_rising/RESET_B");
  // dllrq_1's pulses are low pulses (fall_constraint only): the high pulse of dlhq_1 GATE stands.
  EXPECT_EQ(b.constraint_by_class.at("pulse"), "sg13g2_dlhq_1/GATE/GATE/min_pulse_width");
}
