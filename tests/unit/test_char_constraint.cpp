// Constraint benches without ngspice (issue 9 §1, §2, §6): each criterion just inside and just
// past its limit, the bracket's proof, the bisection's bookkeeping, garbled deck output, the
// largest of the side states in both orders, and the plans of dlhq_1 and dllrq_1.
#include <gtest/gtest.h>

#include <cmath>

#include "char/characterise.h"
#include "char/constraint.h"
#include "common/error.h"
#include "liberty/skeleton.h"
#include "spice/protocol.h"
#include "test_support.h"

#include <filesystem>
#include <fstream>
#include <unistd.h>

using namespace arcdelay;
using namespace arcdelay::chr;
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

// A keep-criterion search on [-512, +512] ps whose true value is `truth`: the trials a correct
// deck prints (clean end, disturbed end, then bisection to the count).
SearchSpec keep_spec() {
  SearchSpec sp;
  sp.id = "0_0";
  sp.crit = Criterion::Keep;
  sp.q_rises = true;
  sp.lo_s = -512e-12;
  sp.hi_s = 512e-12;
  sp.steps = 12;
  return sp;
}

std::vector<TrialRecord> bisect(const SearchSpec& sp, double truth) {
  auto rec = [&](long k) {
    const bool clean = sp.sep(k) >= truth;
    return TrialRecord{k, clean ? 1 : 0, clean ? 0.01 : 1.1, clean ? 0.0 : 1.2};
  };
  std::vector<TrialRecord> t = {rec(sp.grid()), rec(0)};
  long lo = 0, hi = sp.grid();
  for (int s = 0; s < sp.steps && hi - lo > 1; ++s) {
    const long m = (lo + hi) / 2;
    t.push_back(rec(m));
    (t.back().pass ? hi : lo) = m;
  }
  return t;
}

}  // namespace

TEST(ConstraintSearch, TwelveStepsReachAQuarterPicosecondInsideTheProvedBracket) {
  const SearchSpec sp = keep_spec();
  const double truth = 123.4e-12;
  const auto r = decide_search(sp, bisect(sp, truth), kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_EQ(r.transients, 14);
  EXPECT_EQ(r.steps, 12);
  EXPECT_NEAR(r.width_s, 0.25e-12, 1e-18);
  EXPECT_TRUE(r.resolved);
  EXPECT_GE(r.value_s, truth);
  EXPECT_LT(r.value_s - truth, 0.25e-12);
  EXPECT_GE(r.value_s, sp.lo_s);
  EXPECT_LE(r.value_s, sp.hi_s);
}

TEST(ConstraintSearch, ABracketThatCannotBeProvedFailsThePoint) {
  const SearchSpec sp = keep_spec();
  // The long end disturbed: the deck stops after the two ends.
  auto t = bisect(sp, 600e-12);
  t.resize(2);
  auto r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("bracket not proved: its long end 512.000 ps is disturbed"), std::string::npos) << r.error;
  // The short end clean.
  t = bisect(sp, -600e-12);
  t.resize(2);
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("bracket not proved: its short end -512.000 ps is clean"), std::string::npos) << r.error;
  // Only one trial.
  t.resize(1);
  EXPECT_FALSE(decide_search(sp, t, kVdd, kS).ok);
}

TEST(ConstraintSearch, ADeckVerdictThatDisagreesWithTheCriterionFails) {
  const SearchSpec sp = keep_spec();
  auto t = bisect(sp, 10e-12);
  t[5].m = 0.1201;  // the deck said clean, the figure is 0.2 mV past the 10 % limit
  t[5].pass = 1;
  const auto r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("the deck judged clean and the criterion disturbed"), std::string::npos) << r.error;
}

TEST(ConstraintSearch, NotMonotonicOrTooManyStepsFails) {
  const SearchSpec sp = keep_spec();
  auto t = bisect(sp, 10e-12);
  // A failure above a pass.
  t.push_back({sp.grid() - 1, 0, 1.1, 1.2});
  t.erase(t.begin() + 2);  // keep 14 trials
  auto r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("not monotonic"), std::string::npos) << r.error;
  // Thirteen bisection steps.
  t = bisect(sp, 10e-12);
  t.push_back(t.back());
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("13 bisection steps, more than the count 12"), std::string::npos) << r.error;
  // Stopped early with the bracket open.
  t = bisect(sp, 10e-12);
  t.resize(8);
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("stopped after 6 of 12 steps"), std::string::npos) << r.error;
}

TEST(ConstraintSearch, CaptureTakesItsReferenceFromTheCleanEnd) {
  SearchSpec sp = keep_spec();
  sp.crit = Criterion::Capture;
  // Delay 200 ps at the clean end; 1.1 x is 220 ps. Trials: clean end, disturbed end, one step.
  sp.steps = 1;  // grid 0..2
  std::vector<TrialRecord> t = {{2, 1, 200e-12, 1.2}, {0, 0, 1.0, 0.0}, {1, 1, 219.9e-12, 1.2}};
  auto r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_DOUBLE_EQ(r.ref_delay_s, 200e-12);
  EXPECT_NEAR(r.value_s, 0.0, 1e-18);
  EXPECT_FALSE(r.resolved);  // one step of a 1.024 ns bracket: width 512 ps, recorded
  EXPECT_NEAR(r.width_s, 512e-12, 1e-18);
  // Just past 1.1 x the reference: the deck's "clean" verdict no longer agrees.
  t[2].m = 220.1e-12;
  EXPECT_FALSE(decide_search(sp, t, kVdd, kS).ok);
  // A clean end whose Q never crossed 50 % has no reference.
  t = {{2, 1, 1.0, 1.2}, {0, 0, 1.0, 0.0}};
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("did not cross 50 %"), std::string::npos) << r.error;
}

TEST(ConstraintDeckOutput, GarbledOrMissingResultsFailThePoint) {
  const SearchSpec sp = keep_spec();
  const int max_trials = 14;
  std::map<std::string, double> v{{"ntrials", 2}};
  for (int t = 0; t < max_trials; ++t) {
    const bool used = t < 2;
    v["k_" + std::to_string(t)] = used ? (t == 0 ? 4096 : 0) : -1;
    v["p_" + std::to_string(t)] = used ? (t == 0 ? 1 : 0) : -1;
    v["m_" + std::to_string(t)] = 0;
    v["e_" + std::to_string(t)] = 0;
  }
  std::vector<TrialRecord> out;
  EXPECT_EQ(read_trials(v, sp, max_trials, &out), "");
  EXPECT_EQ(out.size(), 2u);
  auto bad = v;
  bad["k_1"] = 4097;
  EXPECT_NE(read_trials(bad, sp, max_trials, &out).find("not a grid index"), std::string::npos);
  bad = v;
  bad["k_1"] = 0.5;
  EXPECT_NE(read_trials(bad, sp, max_trials, &out).find("not a grid index"), std::string::npos);
  bad = v;
  bad["p_0"] = 2;
  EXPECT_NE(read_trials(bad, sp, max_trials, &out).find("verdict 2 is not 0 or 1"), std::string::npos);
  bad = v;
  bad["k_5"] = 7;
  EXPECT_NE(read_trials(bad, sp, max_trials, &out).find("used past ntrials"), std::string::npos);
  bad = v;
  bad.erase("m_3");
  EXPECT_NE(read_trials(bad, sp, max_trials, &out).find("slot 3 missing"), std::string::npos);
  bad = v;
  bad["ntrials"] = 15;
  EXPECT_NE(read_trials(bad, sp, max_trials, &out).find("not a count"), std::string::npos);
  bad = v;
  bad.erase("ntrials");
  EXPECT_NE(read_trials(bad, sp, max_trials, &out).find("'ntrials' missing"), std::string::npos);

  // Through the protocol: a garbled value or a point the deck never finished fails.
  const auto names = constraint_names(max_trials);
  ASSERT_EQ(names.size(), 1u + 4u * max_trials);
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
