// Constraint benches without ngspice: each criterion just inside and just past its limit, the
// search rule (proofs, widenings, regula falsi and its fallbacks, the count, the seed), garbled
// deck output, the largest of the side states and of the two histories in both orders, the
// bracket rule, the windows, and the plans of dlhq_1 and dllrq_1.
#include <gtest/gtest.h>

#include <cmath>

#include "char/characterise.h"
#include "char/constraint.h"
#include "common/error.h"
#include "liberty/skeleton.h"
#include "spice/protocol.h"
#include "test_support.h"

#include <algorithm>

#include <filesystem>
#include <fstream>
#include <unistd.h>

using namespace arcdelay;
using namespace arcdelay::chr;
using arcdelay::testing::error_of;
using nlohmann::json;

namespace {

std::string cell_file(const std::string& c) { return std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + c + ".lib"; }

constexpr double kVdd = 1.2;
const ConstraintSettings kS;

}  // namespace

TEST(ConstraintCriterion, CaptureDelayJustInsideAndJustPastTenPercent) {
  const double ref = 200e-12;  // 1.1 x 200 ps = 220 ps
  EXPECT_TRUE(trial_passes(Criterion::Capture, true, 219.99e-12, 1.2, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Capture, true, 220.01e-12, 1.2, ref, kVdd, kS));
  // Q never crossed 50 %: the deck's 1 s stands for no delay.
  EXPECT_FALSE(trial_passes(Criterion::Capture, true, 1.0, 1.2, ref, kVdd, kS));
}

TEST(ConstraintCriterion, CaptureEndLevelWithinTenPercentOfTheNewRail) {
  const double ref = 200e-12;
  // Rising Q: the new rail is 1.2 V, 10 % is 0.12 V.
  EXPECT_TRUE(trial_passes(Criterion::Capture, true, 100e-12, 1.0801, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Capture, true, 100e-12, 1.0799, ref, kVdd, kS));
  // Falling Q: the new rail is 0 V.
  EXPECT_TRUE(trial_passes(Criterion::Capture, false, 100e-12, 0.1199, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Capture, false, 100e-12, 0.1201, ref, kVdd, kS));
}

TEST(ConstraintCriterion, KeepStaysWithinTenPercentOfTheOldRail) {
  // q_rises: the old rail is 0 V and the metric is Q's maximum.
  EXPECT_TRUE(trial_passes(Criterion::Keep, true, 0.1199, 0.0, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Keep, true, 0.1201, 0.0, 0, kVdd, kS));
  // Falling disturbance: the old rail is 1.2 V and the metric is Q's minimum.
  EXPECT_TRUE(trial_passes(Criterion::Keep, false, 1.0801, 1.2, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Keep, false, 1.0799, 1.2, 0, kVdd, kS));
}

TEST(ConstraintCriterion, PulseDoesItsWork) {
  EXPECT_TRUE(trial_passes(Criterion::Pulse, true, 0, 1.0801, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Pulse, true, 0, 1.0799, 0, kVdd, kS));
  EXPECT_TRUE(trial_passes(Criterion::Pulse, false, 0, 0.1199, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Pulse, false, 0, 0.1201, 0, kVdd, kS));
}

namespace {

// A keep-criterion search on the grid of 0.25 ps, the rule's bracket -512 ... +512 ps.
SearchSpec keep_spec() {
  SearchSpec sp;
  sp.id = "0_0";
  sp.crit = Criterion::Keep;
  sp.q_rises = true;
  sp.ds = 0.25e-12;
  sp.k_min = sp.k_lo = -2048;
  sp.k_max = sp.k_hi = 2048;
  sp.budget = 14;
  sp.margin = 64;
  sp.widenings = 3;
  sp.flat = 100;
  return sp;
}

// A keep trial at k whose output's extreme is m (V), judged and measured as a correct deck does.
TrialRecord keep_trial(const SearchSpec& sp, long k, double m) {
  const TrialMeasure y = trial_measure(sp.crit, sp.q_rises, m, 0.0, 0, kVdd, kS);
  return {k, trial_passes(sp.crit, sp.q_rises, m, 0.0, 0, kVdd, kS) ? 1 : 0, m, 0.0, y.y, y.usable ? 1 : 0};
}

// The trials a correct deck prints for a keep search whose output extreme at k is extreme(k),
// and its final phase.
template <class F>
std::vector<TrialRecord> run_deck(SearchSpec* sp, F extreme) {
  SearchRule rule(*sp);
  std::vector<TrialRecord> t;
  long k = 0;
  while (rule.next(&k)) {
    t.push_back(keep_trial(*sp, k, extreme(k)));
    rule.observe(k, t.back().pass == 1, TrialMeasure{t.back().u == 1, t.back().y});
  }
  sp->deck_phase = rule.phase() == SearchRule::kNarrow ? 3 : -1;
  return t;
}

// Disturbed (Q flips to the other rail) below `truth` grid steps, clean (no glitch) from it.
auto step_at(long truth) {
  return [truth](long k) { return k >= truth ? 0.01 : 1.19; };
}

std::vector<long> ks(const std::vector<TrialRecord>& t) {
  std::vector<long> v;
  for (const auto& x : t) v.push_back(x.k);
  return v;
}

}  // namespace

TEST(ConstraintSearch, TwelveStepsReachAQuarterPicosecondInsideTheProvedBracket) {
  SearchSpec sp = keep_spec();
  const long truth = 494;  // 123.5 ps
  const auto t = run_deck(&sp, step_at(truth));
  const auto r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_EQ(r.transients, 14);
  EXPECT_EQ(r.proofs, 2);
  EXPECT_EQ(r.steps, 12);
  EXPECT_EQ(r.interpolations, 0);  // a saturated measure: every step halves
  EXPECT_NEAR(r.width_s, 0.25e-12, 1e-18);
  EXPECT_TRUE(r.resolved);
  EXPECT_NEAR(r.value_s, 123.5e-12, 1e-18);
  EXPECT_EQ(ks(t), (std::vector<long>{2048, -2048, 0, 1024, 512, 256, 384, 448, 480, 496, 488, 492, 494, 493}));
}

TEST(ConstraintSearch, ABracketThatCannotBeProvedFailsThePoint) {
  SearchSpec sp = keep_spec();
  // The rule's long end disturbed: one trial, no value.
  auto t = run_deck(&sp, step_at(2100));
  ASSERT_EQ(t.size(), 1u);
  auto r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("bracket not proved: its long end 512.000 ps is disturbed"), std::string::npos) << r.error;
  // The short end clean.
  sp = keep_spec();
  t = run_deck(&sp, step_at(-2100));
  ASSERT_EQ(t.size(), 2u);
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("bracket not proved: its short end -512.000 ps is clean"), std::string::npos) << r.error;
  // A deck that reports its bracket proved where the rule does not.
  sp.deck_phase = 3;
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("the deck ended in phase 3 and the search rule in phase -1"),
            std::string::npos);
  // The count spent on widenings before both ends are proved: a seeded search whose clean end
  // keeps failing, with too few transients for the widenings.
  sp = keep_spec();
  sp.seeded = true;
  sp.seed_k = 0;
  sp.budget = 3;
  t = run_deck(&sp, step_at(2000));
  EXPECT_EQ(ks(t), (std::vector<long>{64, 192, 448}));
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("bracket not proved within 3 transients"), std::string::npos) << r.error;
}

TEST(ConstraintSearch, ASeededBracketWhoseProofFailsWidensThenProvesOrFails) {
  // Seeded at 0 ps with a 16 ps margin: the clean end at +16 ps fails, so it is the disturbed end
  // and the clean end moves 32 ps further, where it holds.
  SearchSpec sp = keep_spec();
  sp.seeded = true;
  sp.seed_k = 0;
  auto t = run_deck(&sp, step_at(160));
  auto r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_EQ(ks(t), (std::vector<long>{64, 192, 128, 160, 144, 152, 156, 158, 159}));
  EXPECT_EQ(r.proofs, 2);
  EXPECT_NEAR(r.first_lo_s, -16e-12, 1e-18);
  EXPECT_NEAR(r.first_hi_s, 16e-12, 1e-18);
  EXPECT_NEAR(r.value_s, 40e-12, 1e-18);
  EXPECT_TRUE(r.resolved);
  // The disturbed end at -16 ps is clean: it becomes the clean end, and the disturbed end moves
  // 32, then 64 ps further down.
  sp = keep_spec();
  sp.seeded = true;
  sp.seed_k = 0;
  t = run_deck(&sp, step_at(-200));
  r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  auto first = ks(t);
  first.resize(4);
  EXPECT_EQ(first, (std::vector<long>{64, -64, -192, -448}));
  EXPECT_NEAR(r.value_s, -50e-12, 1e-18);
  // Three widenings (+32, +64, +128 ps), then the rule's long end, which is disturbed: no value.
  sp = keep_spec();
  sp.seeded = true;
  sp.seed_k = 0;
  t = run_deck(&sp, step_at(2100));
  EXPECT_EQ(ks(t), (std::vector<long>{64, 192, 448, 960, 2048}));
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("its long end 512.000 ps is disturbed"), std::string::npos) << r.error;
  // A seed beyond the rule's bracket is held inside it.
  sp = keep_spec();
  sp.seeded = true;
  sp.seed_k = 2048;
  SearchRule rule(sp);
  EXPECT_EQ(rule.first_hi(), 2048);
  EXPECT_EQ(rule.first_lo(), 1984);
}

TEST(ConstraintSearch, ATrialOutsideTheBracketIsClampedToIt) {
  const TrialMeasure d{true, 50000}, c0{true, 0}, c{true, -20000};
  bool rf = false;
  // The clean end's measure at the limit: regula falsi gives the clean end itself.
  EXPECT_EQ(narrowing_trial(100, d, 200, c0, 10, 100, &rf), 199);
  EXPECT_TRUE(rf);
  // A disturbed end barely past the limit: regula falsi gives the disturbed end itself.
  EXPECT_EQ(narrowing_trial(100, TrialMeasure{true, 100}, 200, TrialMeasure{true, -9000000}, 10, 100, &rf), 101);
  EXPECT_TRUE(rf);
  // Inside: kd + yd (kc - kd) / (yd - yc) = 100 + 50000 x 100 / 70000 = 171.43, rounded.
  EXPECT_EQ(narrowing_trial(100, d, 200, c, 10, 100, &rf), 171);
  EXPECT_TRUE(rf);
  // Negative grid indices round the same way.
  EXPECT_EQ(narrowing_trial(-200, d, -100, c, 10, 100, &rf), -129);
}

TEST(ConstraintSearch, AFlatUnusableOrNonMonotonicMeasureFallsBackToTheMidpoint) {
  const TrialMeasure d{true, 50000}, c{true, -20000};
  bool rf = true;
  // Flat: the ends' measures differ by 99 units, one short of the 100 that allows interpolation.
  EXPECT_EQ(narrowing_trial(100, TrialMeasure{true, 49}, 200, TrialMeasure{true, -50}, 10, 100, &rf), 150);
  EXPECT_FALSE(rf);
  EXPECT_EQ(narrowing_trial(100, TrialMeasure{true, 50}, 200, TrialMeasure{true, -50}, 10, 100, &rf), 150);
  EXPECT_TRUE(rf);  // 100 units: interpolated (to the midpoint here)
  // Unusable at either end (an output that never crossed 50 %, or a measure run out).
  EXPECT_EQ(narrowing_trial(100, TrialMeasure{false, 50000}, 200, c, 10, 100, &rf), 150);
  EXPECT_FALSE(rf);
  EXPECT_EQ(narrowing_trial(100, d, 200, TrialMeasure{false, -20000}, 10, 100, &rf), 150);
  EXPECT_FALSE(rf);
  // Not monotonic: the disturbed end's measure on the clean side, or the clean end's on the
  // disturbed side.
  EXPECT_EQ(narrowing_trial(100, TrialMeasure{true, 0}, 200, c, 10, 100, &rf), 150);
  EXPECT_FALSE(rf);
  EXPECT_EQ(narrowing_trial(100, d, 200, TrialMeasure{true, 1}, 10, 100, &rf), 150);
  EXPECT_FALSE(rf);
  // 100 grid steps need 7 halvings: with 7 left halving closes the bracket and is taken; with 8
  // there is a transient to spare, and with 6 halving cannot close it either.
  EXPECT_EQ(narrowing_trial(100, d, 200, c, 7, 100, &rf), 150);
  EXPECT_FALSE(rf);
  EXPECT_EQ(narrowing_trial(100, d, 200, c, 8, 100, &rf), 171);
  EXPECT_TRUE(rf);
  EXPECT_EQ(narrowing_trial(100, d, 200, c, 6, 100, &rf), 171);
  EXPECT_TRUE(rf);
  // Odd and negative midpoints round down.
  EXPECT_EQ(narrowing_trial(-7, TrialMeasure{false, 50000}, 0, c, 1, 100, &rf), -4);
}

TEST(ConstraintSearch, RegulaFalsiOnAGradedMeasureAndItsIllinoisStep) {
  // Q's extreme falls linearly through the 0.12 V limit at k = 533.3 (0.0006 V a grid step), from
  // a seed at 128 ps (k = 512): the proofs, then regula falsi.
  SearchSpec sp = keep_spec();
  sp.seeded = true;
  sp.seed_k = 512;
  auto extreme = [](long k) { return 0.12 - 0.0006 * (static_cast<double>(k) - 533.3); };
  const auto t = run_deck(&sp, extreme);
  const auto r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_EQ(r.value_s, sp.sep(534));
  EXPECT_TRUE(r.resolved);
  EXPECT_GE(r.interpolations, 1);
  EXPECT_LT(r.transients, 9);  // halving alone: 2 proofs and 7 steps
  // Illinois: a clean end kept twice has its measure halved for the next trial. Ends at 0
  // (disturbed, y = 1000) and 100 (clean, y = -1000); trials at 50 and 25 both disturbed, so the
  // third interpolates with the clean end's measure at -500.
  SearchSpec lin = keep_spec();
  lin.k_lo = lin.k_min = 0;
  lin.k_hi = lin.k_max = 100;
  SearchRule rule(lin);
  auto obs = [&](long k, bool pass, long y) { rule.observe(k, pass, TrialMeasure{true, y}); };
  long k = 0;
  ASSERT_TRUE(rule.next(&k));
  obs(k, true, -1000);   // 100
  ASSERT_TRUE(rule.next(&k));
  obs(k, false, 1000);   // 0
  bool rf = false;
  ASSERT_TRUE(rule.next(&k, &rf));
  EXPECT_EQ(k, 50);
  EXPECT_TRUE(rf);
  obs(k, false, 600);
  ASSERT_TRUE(rule.next(&k));
  EXPECT_EQ(k, 69);  // 50 + 600 x 50 / 1600 = 68.75
  obs(k, false, 300);
  ASSERT_TRUE(rule.next(&k));
  EXPECT_EQ(k, 81);  // the clean end kept twice, its -1000 halved: 69 + 300 x 31 / 800; without it 76
}

TEST(ConstraintSearch, ADeckVerdictMeasureOrGridIndexThatDisagreesFails) {
  SearchSpec sp = keep_spec();
  auto good = run_deck(&sp, step_at(40));
  ASSERT_TRUE(decide_search(sp, good, kVdd, kS).ok);
  auto t = good;
  t[5].m = 0.1201;  // the deck said clean, the figure is 0.1 mV past the 10 % limit
  t[5].pass = 1;
  t[5].y = trial_measure(sp.crit, sp.q_rises, 0.1201, 0, 0, kVdd, kS).y;
  auto r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("the deck judged clean and the criterion disturbed"), std::string::npos) << r.error;
  // A measure two units off its figures, and one that calls a run-out measure usable.
  t = good;
  t[3].y += 2;
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("does not follow from its figures"), std::string::npos);
  t = good;
  t[1].u = 1;
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("does not follow from its figures"), std::string::npos);
  // The deck tried another grid index than the rule gives.
  t = good;
  t[4] = keep_trial(sp, t[4].k + 1, t[4].m);
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("trial 4: the deck tried"), std::string::npos) << r.error;
  // The deck stopped early.
  t = good;
  t.resize(9);
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("the deck stopped after 9 trial(s)"), std::string::npos);
}

TEST(ConstraintSearch, MoreThanTwelveStepsFail) {
  SearchSpec sp = keep_spec();
  auto t = run_deck(&sp, step_at(40));
  ASSERT_EQ(t.size(), 14u);
  ASSERT_TRUE(decide_search(sp, t, kVdd, kS).ok);
  t.push_back(t.back());
  const auto r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("15 transients, more than the count 14 (12 steps after the two proofs)"), std::string::npos)
      << r.error;
}

TEST(ConstraintSearch, CaptureTakesItsReferenceFromTheCleanEndOrApart) {
  // Unseeded with the first clean end at the reference: the deck judges that trial against a
  // placeholder of 1 s, then takes its delay as the reference.
  SearchSpec sp = keep_spec();
  sp.crit = Criterion::Capture;
  sp.k_ref = sp.k_hi;
  sp.k_lo = sp.k_min = 0;
  sp.k_hi = sp.k_max = sp.k_ref = 2;
  sp.deck_phase = 3;
  auto cap = [&](long k, double d, double end, double ref) {
    const TrialMeasure y = trial_measure(Criterion::Capture, true, d, end, ref, kVdd, kS);
    return TrialRecord{k, trial_passes(Criterion::Capture, true, d, end, ref, kVdd, kS) ? 1 : 0, d, end, y.y,
                       y.usable ? 1 : 0};
  };
  std::vector<TrialRecord> t = {cap(2, 200e-12, 1.2, 1.0), cap(0, 1.0, 0.0, 200e-12), cap(1, 219.9e-12, 1.2, 200e-12)};
  auto r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_DOUBLE_EQ(r.ref_delay_s, 200e-12);
  EXPECT_EQ(r.transients, 3);
  EXPECT_EQ(t[0].u, 0);  // judged against the placeholder: no measure
  EXPECT_EQ(t[2].y, -50);  // 219.9 / 200 - 1.1 = -0.0005
  // Just past 1.1 x the reference: the deck's "clean" no longer agrees.
  t[2].m = 220.1e-12;
  EXPECT_FALSE(decide_search(sp, t, kVdd, kS).ok);
  // A clean end that never crossed 50 % is no reference: the point fails at its first trial.
  sp.deck_phase = -1;
  t = {cap(2, 1.0, 0.0, 1.0)};
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("the reference, is disturbed"), std::string::npos) << r.error;
  // Seeded, the reference is a run of its own (rn = 1) and counts as a transient.
  sp.seeded = true;
  sp.seed_k = 1;
  sp.margin = 1;
  sp.deck_phase = 3;
  sp.ref_runs = 1;
  sp.ref_delay_s = 200e-12;
  sp.ref_end_v = 1.2;
  t = {cap(2, 210e-12, 1.2, 200e-12), cap(0, 1.0, 0.0, 200e-12), cap(1, 219.9e-12, 1.2, 200e-12)};
  r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_EQ(r.transients, 4);
  // A reference that did not capture: no value.
  sp.ref_delay_s = 1.0;
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("the reference at 0.500 ps: the output did not reach"),
            std::string::npos);
  // The deck took its reference apart where the rule takes the clean end.
  sp.seeded = false;
  sp.ref_delay_s = 200e-12;
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("the deck took its reference apart and the search rule from the clean end"),
            std::string::npos);
}

// The typ sweep's sdfbbp_1 SCE setup "D&!SCD" centre at (0.235, 0.134) ns: 308.253 ps is 1.1 x
// 280.23 ps in the deck's decimals, and ngspice judged disturbed where C++ rounds clean.
TEST(ConstraintSearch, ADelayOnTheLimitInDecimalsKeepsTheDecksVerdict) {
  EXPECT_TRUE(trial_at_tie(Criterion::Capture, false, 3.08253e-10, 0, 2.8023e-10, kVdd, kS));
  EXPECT_FALSE(trial_at_tie(Criterion::Capture, false, 3.08254e-10, 0, 2.8023e-10, kVdd, kS));
  EXPECT_FALSE(trial_at_tie(Criterion::Capture, false, 3.08252e-10, 0, 2.8023e-10, kVdd, kS));
  EXPECT_TRUE(trial_at_tie(Criterion::Keep, true, 0.12, 0, 0, kVdd, kS));
  EXPECT_FALSE(trial_at_tie(Criterion::Keep, true, 0.1201, 0, 0, kVdd, kS));
  EXPECT_FALSE(trial_at_tie(Criterion::Keep, true, 0.1199, 0, 0, kVdd, kS));
  // At the supply rail the subtraction's last place is the supply's.
  EXPECT_TRUE(trial_at_tie(Criterion::Keep, false, 1.08, 0, 0, kVdd, kS));
  EXPECT_FALSE(trial_at_tie(Criterion::Keep, false, 1.0799, 0, 0, kVdd, kS));
  // A garbled figure is no tie, so a disagreement on it fails.
  EXPECT_FALSE(trial_at_tie(Criterion::Capture, false, std::nan(""), 0, 2.8023e-10, kVdd, kS));

  SearchSpec sp = keep_spec();
  sp.crit = Criterion::Capture;
  sp.q_rises = false;
  sp.k_lo = sp.k_min = 0;
  sp.k_hi = sp.k_max = sp.k_ref = 2;
  sp.deck_phase = 3;
  sp.seeded = true;
  sp.seed_k = 1;
  sp.margin = 1;
  sp.ref_runs = 1;
  sp.ref_delay_s = 2.8023e-10;
  sp.ref_end_v = 0;
  const double ref = sp.ref_delay_s;
  auto trial = [&](long k, double d, double end, int pass) {
    const TrialMeasure y = trial_measure(Criterion::Capture, false, d, end, ref, kVdd, kS);
    return TrialRecord{k, pass, d, end, y.y, y.usable ? 1 : 0};
  };
  for (const int pass : {0, 1}) {
    const std::vector<TrialRecord> t = {trial(2, 290e-12, 0, 1), trial(0, 1.0, 1.2, 0), trial(1, 3.08253e-10, 0, pass)};
    EXPECT_EQ(t[2].y, 0);
    const auto r = decide_search(sp, t, kVdd, kS);
    EXPECT_TRUE(r.ok) << "deck verdict " << pass << ": " << r.error;
  }
  // One unit of the sixth digit either side: the criterion decides again.
  auto t = std::vector<TrialRecord>{trial(2, 290e-12, 0, 1), trial(0, 1.0, 1.2, 0), trial(1, 3.08254e-10, 0, 1)};
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("the deck judged clean and the criterion disturbed"),
            std::string::npos);
  t[2] = trial(1, 3.08252e-10, 0, 0);
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("the deck judged disturbed and the criterion clean"),
            std::string::npos);
}

TEST(ConstraintSearch, EachPointIsSeededFromTheJobsPreviousPoint) {
  SearchSpec sp = keep_spec();
  SearchResult prev;
  long k = 0;
  EXPECT_FALSE(expected_seed(nullptr, 0, sp, &k));
  EXPECT_FALSE(expected_seed(&prev, 0, sp, &k));  // the previous point proved no bracket
  prev.found = true;
  prev.found_k = 400;
  ASSERT_TRUE(expected_seed(&prev, 0, sp, &k));
  EXPECT_EQ(k, 400);
  // A pulse's seed keeps its distance from half the ramp.
  sp.anchor = 1000;
  ASSERT_TRUE(expected_seed(&prev, 300, sp, &k));
  EXPECT_EQ(k, 1100);
  // Held inside the rule's bracket.
  prev.found_k = 5000;
  ASSERT_TRUE(expected_seed(&prev, 0, sp, &k));
  EXPECT_EQ(k, 2048);
  // What the deck proved by its own verdicts is the seed, whatever the re-judgement says.
  SearchSpec a = keep_spec();
  auto t = run_deck(&a, step_at(40));
  long f = 0;
  EXPECT_TRUE(deck_outcome(a, t, &f));
  EXPECT_EQ(f, 40);
  t.resize(1);
  EXPECT_FALSE(deck_outcome(a, t, &f));
}

TEST(ConstraintDeckOutput, GarbledOrMissingResultsFailThePoint) {
  SearchSpec sp = keep_spec();
  const auto t = run_deck(&sp, step_at(40));
  std::map<std::string, double> v{{"ntrials", static_cast<double>(t.size())}, {"sf", 0}, {"sk", 0}, {"ph", 3}};
  for (int n = 0; n < sp.budget; ++n) {
    const bool used = n < static_cast<int>(t.size());
    v["k_" + std::to_string(n)] = used ? t[n].k : -1;
    v["p_" + std::to_string(n)] = used ? t[n].pass : -1;
    v["m_" + std::to_string(n)] = used ? t[n].m : 0;
    v["e_" + std::to_string(n)] = used ? t[n].e : 0;
    v["y_" + std::to_string(n)] = used ? t[n].y : 0;
    v["u_" + std::to_string(n)] = used ? t[n].u : 0;
  }
  std::vector<TrialRecord> out;
  SearchSpec rd = keep_spec();
  EXPECT_EQ(read_search(v, &rd, &out), "");
  EXPECT_EQ(out.size(), t.size());
  EXPECT_EQ(rd.deck_phase, 3);
  EXPECT_TRUE(decide_search(rd, out, kVdd, kS).ok);
  auto bad_of = [&](const std::string& name, double x) {
    auto bad = v;
    if (std::isnan(x)) bad.erase(name);
    else bad[name] = x;
    SearchSpec b = keep_spec();
    return read_search(bad, &b, &out);
  };
  EXPECT_NE(bad_of("k_1", 2049).find("not a grid index"), std::string::npos);
  EXPECT_NE(bad_of("k_1", 0.5).find("not a grid index"), std::string::npos);
  EXPECT_NE(bad_of("p_0", 2).find("verdict 2 is not 0 or 1"), std::string::npos);
  EXPECT_NE(bad_of("u_0", 0.5).find("usable flag"), std::string::npos);
  EXPECT_NE(bad_of("y_0", 0.5).find("not a whole number"), std::string::npos);
  EXPECT_NE(bad_of("ntrials", 13).find("used past ntrials"), std::string::npos);
  EXPECT_NE(bad_of("m_3", NAN).find("slot 3 missing"), std::string::npos);
  EXPECT_NE(bad_of("ntrials", 15).find("not a count"), std::string::npos);
  EXPECT_NE(bad_of("ntrials", NAN).find("'ntrials' missing"), std::string::npos);
  EXPECT_NE(bad_of("sk", NAN).find("missing"), std::string::npos);
  EXPECT_NE(bad_of("ph", 2).find("final phase 2"), std::string::npos);
  auto seeded = v;
  seeded["sf"] = 1;
  seeded["sk"] = 3000;
  SearchSpec b = keep_spec();
  EXPECT_NE(read_search(seeded, &b, &out).find("seed k = 3000"), std::string::npos);
  // A capture also prints its reference.
  b = keep_spec();
  b.crit = Criterion::Capture;
  EXPECT_NE(read_search(v, &b, &out).find("'rm', 're' or 'rn' missing"), std::string::npos);

  // Through the protocol: a garbled value or a point the deck never finished fails.
  const auto names = constraint_names(sp.budget, false);
  ASSERT_EQ(names.size(), 1u + 6u * sp.budget + 3u);
  std::string text = "@@ point 0_0\n";
  for (const auto& [n, x] : v) text += "@ 0_0 " + n + " " + std::to_string(x) + "\n";
  auto pr = spice::parse_output(text, 0, {{"0_0", names}}, "run");
  ASSERT_EQ(pr.size(), 1u);
  EXPECT_TRUE(pr[0].ok) << pr[0].error;
  std::string garbled = text;
  const size_t at = garbled.find("@ 0_0 e_1 ");
  garbled.replace(at, garbled.find('\n', at) - at, "@ 0_0 e_1 abc");
  pr = spice::parse_output(garbled, 0, {{"0_0", names}}, "run");
  EXPECT_FALSE(pr[0].ok);
  EXPECT_NE(pr[0].error.find("not a number"), std::string::npos) << pr[0].error;
  std::string cut = text.substr(0, text.find("@ 0_0 p_"));
  pr = spice::parse_output(cut + "doAnalyses: TRAN:  Timestep too small\n", 1, {{"0_0", names}}, "run");
  EXPECT_FALSE(pr[0].ok);
}

namespace {

liberty::Header ns_header() {
  liberty::Header h;
  h.time_unit = "1ns";
  h.capacitive_load_unit_value = 1;
  h.capacitive_load_unit_name = "pf";
  return h;
}

// A store holding one constraint on a 2x3 grid, rise_constraint only, with two side states;
// `v(i, j, side)` gives each point's value in seconds. Points are listed side 0 first, or
// side 1 first with `reversed`.
json constraint_store(double (*v)(int, int, int), bool reversed, bool fail_one = false) {
  json pts = json::array();
  for (int n = 0; n < 2; ++n) {
    const int s = reversed ? 1 - n : n;
    for (int i = 0; i < 2; ++i)
      for (int j = 0; j < 3; ++j) {
        json e = {{"job", "j"}, {"point", "p"}, {"table", "rise_constraint"}, {"i", i}, {"j", j},
                  {"side", s ? "D=1" : "D=0"}};
        if (fail_one && s == 1 && i == 1 && j == 1) {
          e["ok"] = false;
          e["error"] = "run: point 1_1: bracket not proved: its long end 512.000 ps is disturbed";
        } else {
          e["ok"] = true;
          e["value_s"] = v(i, j, s);
          e["resolved"] = true;
        }
        pts.push_back(e);
      }
  }
  json con = {{"key", {{"cell", "c"}, {"pin", "D"}, {"related_pin", "G"}, {"timing_type", "setup_falling"}, {"when", ""}}},
              {"kind", "setup"}, {"template", "C2x3"}, {"index_1_ns", {0.01, 0.1}}, {"index_2_ns", {0.01, 0.1, 1.0}},
              {"tables", {"rise_constraint"}}, {"points", pts}, {"cost", json::object()}};
  return {{"cell", "c"}, {"vdd", 1.2}, {"index_1_ns", {0.01}}, {"index_2_pf", {0.001}}, {"template", "T"},
          {"arcs", json::object()}, {"caps", json::object()}, {"constraints", {{"c/D/G/setup_falling", con}}}};
}

}  // namespace

TEST(ConstraintStore, LargestSideStateIsWrittenInBothOrders) {
  // Side 1 larger at (0,0), side 0 larger at (1,1); elsewhere 10 (1 + 3i + j) ps in both, so
  // that every entry differs. Negative values too: the largest is the least negative.
  auto v = [](int i, int j, int s) {
    if (i == 0 && j == 0) return s == 1 ? 50e-12 : 40e-12;
    if (i == 1 && j == 1) return s == 0 ? -20e-12 : -30e-12;
    return 10e-12 * (1 + 3 * i + j);
  };
  for (bool reversed : {false, true}) {
    std::vector<std::string> missing;
    const auto cd = cell_data_from_store(constraint_store(v, reversed), ns_header(), &missing);
    EXPECT_TRUE(missing.empty()) << missing.front();
    ASSERT_EQ(cd.arcs.size(), 1u);
    const auto& t = cd.arcs.begin()->second.tables.at("rise_constraint");
    EXPECT_EQ(t.template_name, "C2x3");
    ASSERT_EQ(t.values.size(), 2u);
    ASSERT_EQ(t.values[0].size(), 3u);
    EXPECT_NEAR(t.values[0][0], 0.050, 1e-12) << "reversed " << reversed;
    EXPECT_NEAR(t.values[1][1], -0.020, 1e-12) << "reversed " << reversed;
    EXPECT_NEAR(t.values[0][1], 0.020, 1e-12);
    EXPECT_NEAR(t.values[1][0], 0.040, 1e-12);
    EXPECT_NEAR(t.values[1][2], 0.060, 1e-12);
  }
}

TEST(ConstraintStore, LargerHistoryIsWrittenInBothOrders) {
  // A removal searched from the operating point and after the write pulse, and a flip-flop's hold
  // from the old value and from the opposite value: the first history larger at (0, 0), the
  // second at (1, 2); the entries given in both orders.
  auto v = [](int i, int j, int s) { return 10e-12 * (1 + 3 * i + j) + (s ? 1e-12 : 0); };
  const std::vector<std::pair<std::string, std::vector<std::string>>> kinds = {
      {"removal_rising", {"op", "write"}}, {"hold_rising", {"keep", "push"}}};
  for (const auto& [type, histories] : kinds)
    for (bool reversed : {false, true}) {
      SCOPED_TRACE(type);
      json st = constraint_store(v, false);
      auto& con = st["constraints"]["c/D/G/setup_falling"];
      con["key"]["timing_type"] = type;
      con["histories"] = histories;
      json pts = json::array();
      for (const auto& e0 : con["points"]) {
        if (e0["side"] != "D=0") continue;
        for (const auto& h : histories) {
          json e = e0;
          e["history"] = h;
          const int i = e["i"], j = e["j"];
          const bool first = h == histories[0];
          if (i == 0 && j == 0) e["value_s"] = first ? -124.5e-12 : -133.25e-12;
          if (i == 1 && j == 2) e["value_s"] = first ? 20e-12 : 31.5e-12;
          pts.push_back(e);
        }
      }
      if (reversed) std::reverse(pts.begin(), pts.end());
      con["points"] = pts;
      std::vector<std::string> missing;
      const auto cd = cell_data_from_store(st, ns_header(), &missing);
      ASSERT_TRUE(missing.empty()) << missing.front();
      const auto& t = cd.arcs.begin()->second.tables.at("rise_constraint");
      EXPECT_NEAR(t.values[0][0], -0.1245, 1e-12) << "reversed " << reversed;
      EXPECT_NEAR(t.values[1][2], 0.0315, 1e-12) << "reversed " << reversed;
      EXPECT_NEAR(t.values[0][1], 0.020, 1e-12);
      // One history missing at one point: the table is not built, and the point is named.
      json cut = st;
      auto& cp = cut["constraints"]["c/D/G/setup_falling"]["points"];
      for (size_t n = 0; n < cp.size(); ++n)
        if (cp[n]["i"] == 1 && cp[n]["j"] == 1 && cp[n]["history"] == histories[0]) {
          cp.erase(n);
          break;
        }
      missing.clear();
      EXPECT_TRUE(cell_data_from_store(cut, ns_header(), &missing).arcs.empty());
      ASSERT_EQ(missing.size(), 1u);
      EXPECT_NE(missing[0].find("point (1, 1) side D=0 from history " + histories[0] + " was not simulated"),
                std::string::npos)
          << missing[0];
    }
}

TEST(ConstraintStore, AFailedPointLeavesTheConstraintOutAndNamesIt) {
  auto v = [](int, int, int) { return 10e-12; };
  std::vector<std::string> missing;
  const auto cd = cell_data_from_store(constraint_store(v, false, true), ns_header(), &missing);
  EXPECT_TRUE(cd.arcs.empty());
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_NE(missing[0].find("c/D/G/setup_falling rise_constraint: point (1, 1) failed"), std::string::npos) << missing[0];
  EXPECT_NE(missing[0].find("bracket not proved"), std::string::npos) << missing[0];
  EXPECT_NE(missing[0].find("constraint left out"), std::string::npos) << missing[0];
}

TEST(ConstraintStore, PulseWidthIsOneRowAndAnUnresolvedPointIsNoted) {
  json st = constraint_store([](int, int, int) { return 10e-12; }, false);
  auto& con = st["constraints"]["c/D/G/setup_falling"];
  con["key"]["timing_type"] = "min_pulse_width";
  con["key"]["related_pin"] = "D";
  con["template"] = "mpw2";
  con["index_2_ns"] = json::array();
  json pts = json::array();
  for (int i = 0; i < 2; ++i)
    pts.push_back({{"table", "rise_constraint"}, {"i", i}, {"j", 0}, {"side", "-"}, {"ok", true},
                   {"value_s", (i + 1) * 100e-12}, {"resolved", i == 0}, {"width_s", 0.5e-12}});
  con["points"] = pts;
  std::vector<std::string> missing, notes;
  const auto cd = cell_data_from_store(st, ns_header(), &missing, &notes);
  ASSERT_EQ(cd.arcs.size(), 1u);
  const auto& t = cd.arcs.begin()->second.tables.at("rise_constraint");
  EXPECT_TRUE(t.index_2.empty());
  ASSERT_EQ(t.values.size(), 1u);
  EXPECT_NEAR(t.values[0][0], 0.1, 1e-12);
  EXPECT_NEAR(t.values[0][1], 0.2, 1e-12);
  ASSERT_EQ(notes.size(), 1u);
  EXPECT_NE(notes[0].find("point (1, 0)"), std::string::npos) << notes[0];
  EXPECT_NE(notes[0].find("0.500 ps"), std::string::npos) << notes[0];
}

TEST(ConstraintPlanTest, DlhqSetupHoldAndGatePulse) {
  const auto plans = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_dlhq_1")));
  ASSERT_EQ(plans.size(), 3u);
  EXPECT_EQ(plans[0].kind, "setup");
  EXPECT_EQ(plans[0].key.timing_type, "setup_falling");
  EXPECT_EQ(plans[0].edges, (std::vector<bool>{true, false}));
  ASSERT_EQ(plans[0].side_states.size(), 1u);  // no side input
  EXPECT_TRUE(plans[0].side_states[0].empty());
  EXPECT_EQ(plans[1].kind, "hold");
  EXPECT_EQ(plans[1].crit(), Criterion::Keep);
  EXPECT_EQ(plans[2].kind, "pulse");
  EXPECT_EQ(plans[2].edges, (std::vector<bool>{true}));  // GATE high opens: rise_constraint
  EXPECT_EQ(plans[2].side_states.size(), 2u);            // D = 0 and D = 1
}

TEST(ConstraintPlanTest, DllrqSideStatesAreWhereThePinChangesTheStoredValue) {
  const auto plans = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_dllrq_1")));
  ASSERT_EQ(plans.size(), 6u);
  std::map<std::string, const ConstraintPlan*> by;
  for (const auto& p : plans) by[p.pin + "/" + p.key.timing_type] = &p;
  // D changes the stored value only with the clear off.
  const auto* su = by.at("D/setup_rising");
  ASSERT_EQ(su->side_states.size(), 1u);
  EXPECT_TRUE(su->side_states[0].at("RESET_B"));
  EXPECT_EQ(by.at("D/hold_rising")->side_states, su->side_states);
  // RESET_B changes it only where D is 1; its release is the rising edge.
  const auto* rec = by.at("RESET_B/recovery_rising");
  ASSERT_EQ(rec->side_states.size(), 1u);
  EXPECT_TRUE(rec->side_states[0].at("D"));
  EXPECT_EQ(rec->edges, (std::vector<bool>{true}));
  EXPECT_EQ(by.at("RESET_B/removal_rising")->crit(), Criterion::Keep);
  // GATE_N's low pulse with the clear off, D either; RESET_B's low pulse with the latch closed.
  const auto* pg = by.at("GATE_N/min_pulse_width");
  EXPECT_EQ(pg->edges, (std::vector<bool>{false}));
  ASSERT_EQ(pg->side_states.size(), 2u);
  for (const auto& s : pg->side_states) EXPECT_TRUE(s.at("RESET_B"));
  const auto* pr = by.at("RESET_B/min_pulse_width");
  EXPECT_EQ(pr->edges, (std::vector<bool>{false}));
  ASSERT_EQ(pr->side_states.size(), 2u);
  for (const auto& s : pr->side_states) EXPECT_TRUE(s.at("GATE_N"));
}

TEST(ConstraintPlanTest, ConstraintsOffTheClosingEdgeOrOnTheWrongPinFail) {
  namespace fs = std::filesystem;
  const fs::path dir = fs::temp_directory_path() / ("arcdelay-cons-" + std::to_string(::getpid()));
  fs::create_directories(dir);
  auto plan_of = [&](const std::string& d_timing) {
    std::ofstream(dir / "c.lib") << "cell (c) {\n latch (IQ, IQN) { enable : \"G\"; data_in : \"D\"; }\n"
                                    " pin (D) { direction : input;\n timing () {\n" << d_timing
                                 << " }\n }\n pin (G) { direction : input; }\n"
                                    " pin (Q) { direction : output; function : \"IQ\"; }\n}\n";
    return arcdelay::testing::error_of([&] { plan_constraints(liberty::read_skeleton((dir / "c.lib").string())); });
  };
  EXPECT_NE(plan_of("related_pin : G; timing_type : setup_rising;\n").find("not on the closing edge"), std::string::npos);
  EXPECT_NE(plan_of("related_pin : G; timing_type : recovery_falling;\n").find("not the latch clear"), std::string::npos);
  EXPECT_NE(plan_of("related_pin : G; timing_type : min_pulse_width;\n").find("min_pulse_width with related_pin G"), std::string::npos);
  EXPECT_EQ(plan_of("related_pin : G; timing_type : setup_falling;\n"), "");
  fs::remove_all(dir);
}

TEST(ConstraintBracketRule, TwelveStepsReachAQuarterPicosecondOnTheWholeGrid) {
  const std::vector<double> slews = {0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9};
  for (const char* kind : {"setup", "hold", "recovery", "removal", "pulse"})
    for (double sc : slews)
      for (double sr : slews) {
        const Bracket b = constraint_bracket(kind, sc, sr, kS);
        EXPECT_EQ(b.steps, 12);
        EXPECT_LE((b.hi_s - b.lo_s) / 4096, 0.25e-12 * (1 + 1e-12)) << kind;
        EXPECT_GT(b.hi_s, b.lo_s);
        if (std::string(kind) == "pulse") {
          EXPECT_GE(b.lo_s, 0.0);
          EXPECT_GT(b.hi_s, sc / 0.6 / 2);  // reaches past tt / 2, where the pulse first crosses 50 %
        }
      }
  EXPECT_THROW(constraint_bracket("nokit", 1e-11, 1e-11, kS), Error);
}

TEST(ConstraintBracketRule, TheCleanEndOfASetupOrRecoveryPassesTheConstrainedRampAndTheReferenceLead) {
  const auto dllrq = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_dllrq_1")));
  const ConstraintPlan* recovery = nullptr;
  const ConstraintPlan* removal = nullptr;
  for (const auto& p : dllrq) {
    if (p.kind == "recovery") recovery = &p;
    if (p.kind == "removal") removal = &p;
  }
  ASSERT_NE(recovery, nullptr);
  ASSERT_NE(removal, nullptr);
  // A 2.5074 ns constrained slew: the ramp is 4179 ps, so the clean end lies at least 2089.5 +
  // 300 ps out; the first bracket is the rule's 2^12 steps. The reference, where the RESET_B ramp
  // ends 300 ps before GATE_N's starts, lies further still (2089.5 + 15.5 + 300 ps).
  SearchSpec sp = plan_search(*recovery, 2.5074e-9, 18.6e-12, kS);
  EXPECT_EQ(sp.k_min, -2048);
  EXPECT_EQ(sp.k_lo, -2048);
  EXPECT_EQ(sp.k_hi, 2048);
  EXPECT_EQ(sp.k_max, 9558);  // 2389.5 ps
  EXPECT_EQ(sp.k_ref, 9620);  // 2405 ps
  // At the fastest slews the rule's clean end is already further out than that: 512 ps.
  EXPECT_EQ(plan_search(*recovery, 18.6e-12, 18.6e-12, kS).k_ref, 2048);
  // A latch's setup likewise: at (2.5074, 2.5074) ns the D ramp ends 300 ps before GATE's starts.
  const auto dlhq_plans = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_dlhq_1")));
  EXPECT_EQ(plan_search(dlhq_plans[0], 2.5074e-9, 2.5074e-9, kS).k_ref, 17916);  // 4479 ps
  EXPECT_EQ(plan_search(dlhq_plans[0], 1.263e-9, 0.0186e-9, kS).k_ref, 5472);  // 1368 ps
  EXPECT_EQ(plan_search(dlhq_plans[0], 1.263e-9, 1.263e-9, kS).k_ref, 9620);  // 2405 ps
  EXPECT_EQ(sp.budget, 14);
  EXPECT_EQ(sp.margin, 64);
  // Just short of it: a ramp of 2 x (512 - 300) ps = 424 ps (a slew of 254.4 ps) needs no more.
  EXPECT_EQ(plan_search(*recovery, 254.4e-12, 18.6e-12, kS).k_max, 2048);
  EXPECT_EQ(plan_search(*recovery, 254.6e-12, 18.6e-12, kS).k_max, 2049);
  // A removal's clean end is its long end as the rule has it.
  EXPECT_EQ(plan_search(*removal, 2.5074e-9, 18.6e-12, kS).k_max, 2048);
  // A pulse's seed moves with half its ramp.
  const auto dlhq = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_dlhq_1")));
  EXPECT_EQ(plan_search(dlhq[2], 1.263e-9, 0, kS).anchor, 4210);  // 1052.5 ps
  EXPECT_EQ(plan_search(dlhq[0], 1.263e-9, 0.0186e-9, kS).anchor, 0);
}

TEST(ConstraintBench, RecoveryAndRemovalAreSearchedFromBothHistories) {
  const auto plans = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_dllrq_1")));
  for (const auto& p : plans) {
    const auto hs = constraint_histories(p);
    if (p.kind == "recovery" || p.kind == "removal") {
      EXPECT_EQ(hs, (std::vector<std::string>{"op", "write"})) << p.key.str();
    } else {
      EXPECT_EQ(hs, (std::vector<std::string>{""})) << p.key.str();
    }
  }
  const ConstraintPlan* rem = nullptr;
  for (const auto& p : plans)
    if (p.kind == "removal") rem = &p;
  ASSERT_NE(rem, nullptr);
  ConstraintBench b;
  b.title = "test";
  b.cell = "sg13g2_dllrq_1";
  b.ports = {"Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"};
  b.inputs = {"D", "GATE_N", "RESET_B"};
  b.outputs = {"Q"};
  b.plan = *rem;
  b.edge_rise = true;
  b.side = rem->side_states.at(0);
  auto deck_of = [&](const std::string& history, std::vector<ConstraintPoint>* pts) {
    b.history = history;
    ConstraintPoint pt;
    pt.spec = plan_search(*rem, 18.6e-12, 18.6e-12, kS);
    pt.spec.id = "0_0";
    pt.tt_c = pt.tt_r = 31e-12;
    pt.load_f = 1e-15;
    *pts = {pt};
    return make_constraint_job("j", b, *pts, kS).deck;
  };
  std::vector<ConstraintPoint> pts;
  // From the operating point the enable only closes at tc; after the write pulse it first closes
  // and opens again (0.2 and 0.65 ns) with the clear asserted, and Q is judged from 1.1 ns.
  const std::string op = deck_of("op", &pts);
  EXPECT_NE(op.find("Vgate_n GATE_N 0 pwl(0 0 {nint((tc-ttr/2)*1e15)*1e-15} 0 {nint((tc+ttr/2)*1e15)*1e-15} {vdd})"), std::string::npos);
  EXPECT_NE(op.find("meas tran qx max v(q) from=0 to=$tss"), std::string::npos);
  EXPECT_NE(op.find("from history op"), std::string::npos);
  const std::string wr = deck_of("write", &pts);
  EXPECT_NE(wr.find("Vgate_n GATE_N 0 pwl(0 0 2e-10 0 2.5e-10 {vdd} 6.5e-10 {vdd} 7e-10 0 {nint((tc-ttr/2)*1e15)*1e-15} 0 {nint((tc+ttr/2)*1e15)*1e-15} {vdd})"),
            std::string::npos);
  EXPECT_NE(wr.find("meas tran qx max v(q) from=1.1e-09 to=$tss"), std::string::npos);
  EXPECT_NE(error_of([&] { deck_of("", &pts); }).find("removal has no history ''"), std::string::npos);
}

TEST(ConstraintBench, EachTrialStartsItsFirstEdgeAtTheSameTime) {
  // The window follows the trial: the first edge starts at t_w whatever the separation, the last
  // ends settle before the stop.
  const auto plans = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_dlhq_1")));
  for (const auto& p : plans) {
    ConstraintBench b;
    b.plan = p;
    for (double sc : {18.6e-12, 2.5074e-9})
      for (double sr : {18.6e-12, 2.5074e-9}) {
        ConstraintPoint pt;
        pt.tt_c = sc / 0.6;
        pt.tt_r = p.kind == "pulse" ? 0 : sr / 0.6;
        pt.load_f = 1e-15;
        const TrialWindow w = trial_window(b, pt);
        const bool setup_like = p.kind == "setup";
        for (double sep : {-512e-12, -3e-12, 40e-12, 900e-12}) {
          if (p.kind == "pulse" && sep < 0) continue;
          const double tc = w.tc(sep);
          double first = tc - pt.tt_r / 2, last = tc + pt.tt_r / 2;
          const double tx = p.kind == "pulse" ? tc + sep : setup_like ? tc - sep : tc + sep;
          if (p.kind == "pulse") first = tc - pt.tt_c / 2;
          first = std::min(first, tx - pt.tt_c / 2);
          last = std::max(last, tx + pt.tt_c / 2);
          EXPECT_NEAR(first, w.t_w, 1e-18) << p.key.str() << " " << sep;
          EXPECT_NEAR(w.tstop(sep) - last, 0.5e-9 + 15e3 * 1e-15, 1e-18) << p.key.str() << " " << sep;
        }
      }
  }
}

TEST(ConstraintStepBound, RampsStayOffTheStepGrid) {
  // 4.179 ns is exactly 5572 steps of 0.75 ps: the bound shrinks until it is not.
  const double t = tmax_off_grid(0.75e-12, {4.179e-9, 31e-12});
  EXPECT_LT(t, 0.75e-12);
  for (double r : {4.179e-9, 31e-12}) {
    const double q = r / t, f = q - std::floor(q);
    EXPECT_GE(f, 0.01);
    EXPECT_LE(f, 0.99);
  }
  EXPECT_DOUBLE_EQ(tmax_off_grid(0.75e-12, {31e-12}), 0.75e-12);  // 41.33 steps: kept
  EXPECT_DOUBLE_EQ(tmax_off_grid(0.75e-12, {31e-12, 0.0}), 0.75e-12);  // a pulse: no related ramp
}

TEST(CharPlanDllrq, EdgeArcTakesOnlyLegalSideStatesAndClearArcStartsFromAStoredOne) {
  const auto plans = plan_arcs(liberty::read_skeleton(cell_file("sg13g2_dllrq_1")));
  ASSERT_EQ(plans.size(), 3u);
  // D->Q: transparent (GATE_N = 0) with the clear off.
  EXPECT_EQ(plans[0].kind, "combinational");
  ASSERT_EQ(plans[0].side_states.size(), 1u);
  EXPECT_FALSE(plans[0].side_states[0].at("GATE_N"));
  EXPECT_TRUE(plans[0].side_states[0].at("RESET_B"));
  // GATE_N->Q: RESET_B = 0 would clear the latch and is not legal.
  EXPECT_EQ(plans[1].kind, "edge");
  EXPECT_FALSE(plans[1].enable_active_high);
  ASSERT_EQ(plans[1].side_states.size(), 1u);
  EXPECT_TRUE(plans[1].side_states[0].at("RESET_B"));
  // RESET_B->Q clear: Q (IQ) falls; closed with D either, or open with D = 1.
  EXPECT_EQ(plans[2].kind, "clear");
  EXPECT_FALSE(plans[2].inverting);
  EXPECT_FALSE(plans[2].clear_active_high);
  ASSERT_EQ(plans[2].side_states.size(), 3u);
  for (const auto& s : plans[2].side_states) EXPECT_TRUE(s.at("GATE_N") || s.at("D"));
}
