// Flip-flop skeletons, plans, benches and the store, without ngspice: the ff group
// and its clear_preset_var, garbled skeletons, the flip-flop criteria just inside and just past
// each limit, the side states of arcs with and without a when, the slowest side state in both
// orders, and the event times of the constraint benches.
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>

#include "char/characterise.h"
#include "char/constraint.h"
#include "char/flipflop.h"
#include "common/error.h"
#include "liberty/skeleton.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::chr;
using arcdelay::testing::error_of;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

std::string cell_file(const std::string& c) { return std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + c + ".lib"; }

liberty::Skeleton sdfbbp() { return liberty::read_skeleton(cell_file("sg13g2_sdfbbp_1")); }

constexpr double kVdd = 1.2;
const ConstraintSettings kS;

// A made-up flip-flop skeleton (cell "nokitff") with `ff` as its ff group's body and `timings`
// inside pin Q, written to a temporary file.
struct TempSkeleton {
  fs::path dir = fs::temp_directory_path() / ("arcdelay-ff-" + std::to_string(::getpid()));
  TempSkeleton() { fs::create_directories(dir); }
  ~TempSkeleton() { fs::remove_all(dir); }
  liberty::Skeleton read(const std::string& ff, const std::string& q_timings = "",
                         const std::string& d_timings = "") {
    std::ofstream(dir / "nokitff.lib")
        << "cell (nokitff) {\n ff (IQ, IQN) {\n" << ff << " }\n"
        << " pin (CLK) { direction : input; clock : true; }\n"
        << " pin (D) { direction : input;\n" << d_timings << " }\n"
        << " pin (SE) { direction : input; }\n pin (SD) { direction : input; }\n"
        << " pin (R) { direction : input; }\n pin (S) { direction : input; }\n"
        << " pin (Q) { direction : output; function : \"IQ\";\n" << q_timings << " }\n}\n";
    return liberty::read_skeleton((dir / "nokitff.lib").string());
  }
};

const char* kGoodFf =
    "clocked_on : \"CLK\"; next_state : \"(D&!SE)|(SD&SE)\"; clear : \"!R\"; preset : \"!S\";\n"
    "clear_preset_var1 : L; clear_preset_var2 : H;\n";

}  // namespace

TEST(FlipFlopGroup, SdfbbpClearPresetVarsAreRead) {
  const FlipFlopInfo ff = ff_of(sdfbbp());
  ASSERT_TRUE(ff.present);
  EXPECT_EQ(ff.clock, "CLK");
  EXPECT_TRUE(ff.clock_rising);
  EXPECT_EQ(ff.clear_pin, "RESET_B");
  EXPECT_FALSE(ff.clear_high);
  EXPECT_EQ(ff.preset_pin, "SET_B");
  EXPECT_FALSE(ff.preset_high);
  // As simulated (FlipFlopSpice.BothAsyncAssertedIsWhatTheSkeletonSays): IQ high, IQN low.
  EXPECT_EQ(ff.var1, 'H');
  EXPECT_EQ(ff.var2, 'L');
  std::map<std::string, bool> v = {{"CLK", false}, {"D", false}, {"SCD", false}, {"SCE", false},
                                   {"RESET_B", false}, {"SET_B", false}};
  EXPECT_TRUE(ff_stored_value(ff, v));   // both asserted: clear_preset_var1 H
  v["SET_B"] = true;
  EXPECT_FALSE(ff_stored_value(ff, v));  // clear alone
  v["RESET_B"] = true;
  v["SET_B"] = false;
  EXPECT_TRUE(ff_stored_value(ff, v));   // preset alone
  v["SET_B"] = true;
  EXPECT_FALSE(ff_stored_value(ff, v));  // next_state with D = 0, SCE = 0
  v["D"] = true;
  EXPECT_TRUE(ff_stored_value(ff, v));
  v["SCE"] = true;
  EXPECT_FALSE(ff_stored_value(ff, v));  // SCE selects SCD = 0
}

TEST(FlipFlopGroup, ClearPresetVarParsingAndGarbledGroupsFail) {
  TempSkeleton t;
  // L / H the other way round from sdfbbp_1: read as written.
  FlipFlopInfo ff = ff_of(t.read(kGoodFf));
  EXPECT_EQ(ff.var1, 'L');
  EXPECT_EQ(ff.var2, 'H');
  EXPECT_FALSE(ff_stored_value(ff, {{"D", true}, {"SE", false}, {"SD", true}, {"R", false}, {"S", false}}));
  // X is a legal value, but gives IQ no one value with both asserted.
  ff = ff_of(t.read("clocked_on : \"CLK\"; next_state : \"D\"; clear : \"!R\"; preset : \"!S\";\n"
                    "clear_preset_var1 : X; clear_preset_var2 : X;\n"));
  EXPECT_EQ(ff.var1, 'X');
  EXPECT_NE(error_of([&] { ff_stored_value(ff, {{"D", true}, {"R", false}, {"S", false}}); })
                .find("gives IQ no one value"),
            std::string::npos);
  auto err = [&](const std::string& body) { return error_of([&] { ff_of(t.read(body)); }); };
  EXPECT_NE(err("clocked_on : \"CLK\"; next_state : \"D\"; clear : \"!R\"; preset : \"!S\";\n"
                "clear_preset_var1 : Q; clear_preset_var2 : L;\n")
                .find("clear_preset_var1 is 'Q', not one of L H N T X"),
            std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK\"; next_state : \"D\"; clear : \"!R\"; preset : \"!S\";\n"
                "clear_preset_var1 : HL; clear_preset_var2 : L;\n")
                .find("not one of L H N T X"),
            std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK\"; next_state : \"D\"; clear : \"!R\"; preset : \"!S\";\n")
                .find("without clear_preset_var1 and clear_preset_var2"),
            std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK\"; next_state : \"D\"; clear : \"!R\"; clear_preset_var1 : L;\n")
                .find("clear_preset_var without both clear and preset"),
            std::string::npos);
  EXPECT_NE(err("next_state : \"D\";\n").find("no clocked_on"), std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK\";\n").find("no next_state"), std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK&D\"; next_state : \"D\";\n").find("is not one pin"), std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK\"; next_state : \"(D&\";\n").find("unexpected end"), std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK\"; next_state : \"D&NOPIN\";\n").find("names NOPIN, not a data input"),
            std::string::npos);
  EXPECT_NE(err("clocked_on : \"CLK\"; next_state : \"D\"; clocked_on_also : \"CLK\";\n")
                .find("clocked_on_also is not characterised"),
            std::string::npos);
}

TEST(FlipFlopPlan, GarbledArcsOfAFlipFlopFail) {
  TempSkeleton t;
  auto plan = [&](const std::string& q) { return error_of([&] { plan_arcs(t.read(kGoodFf, q)); }); };
  const std::string clk = " timing () { related_pin : \"CLK\"; timing_type : ";
  EXPECT_EQ(plan(clk + "rising_edge; timing_sense : non_unate; }\n"), "");
  EXPECT_NE(plan(clk + "falling_edge; timing_sense : non_unate; }\n").find("is not the active edge"),
            std::string::npos);
  EXPECT_NE(plan(clk + "rising_edge; timing_sense : positive_unate; }\n").find("carries non_unate"),
            std::string::npos);
  EXPECT_NE(plan(clk + "combinational; timing_sense : positive_unate; }\n").find("not characterised"),
            std::string::npos);
  // R clears: Q falls, so R -> Q is a clear and positive_unate (R falls, Q falls).
  const std::string r = " timing () { related_pin : \"R\"; timing_type : ";
  EXPECT_EQ(plan(r + "clear; timing_sense : positive_unate; }\n"), "");
  EXPECT_NE(plan(r + "preset; timing_sense : negative_unate; }\n").find("timing_type clear, not preset"),
            std::string::npos);
  EXPECT_NE(plan(r + "clear; timing_sense : negative_unate; }\n").find("timing_sense positive_unate"),
            std::string::npos);
  EXPECT_NE(plan(" timing () { related_pin : \"D\"; timing_type : clear; timing_sense : positive_unate; }\n")
                .find("neither the clear"),
            std::string::npos);
}

TEST(FlipFlopPlan, SdfbbpArcsTakeEveryLegalSideState) {
  const auto plans = plan_arcs(sdfbbp());
  ASSERT_EQ(plans.size(), 6u);
  std::map<std::string, const ArcPlan*> by;
  for (const auto& p : plans) by[p.out_pin + "/" + p.in_pin] = &p;
  // CLK -> Q: D moves with SCE = 0 (SCD either), SCD with SCE = 1 (D either), SCE with D != SCD;
  // clear and preset off in each.
  const auto* cq = by.at("Q/CLK");
  EXPECT_EQ(cq->kind, "ff_edge");
  EXPECT_FALSE(cq->inverting);
  ASSERT_EQ(cq->side_states.size(), 6u);
  const FlipFlopInfo ff = ff_of(sdfbbp());
  const std::vector<std::string> inputs = {"CLK", "D", "SCD", "SCE", "RESET_B", "SET_B"};
  std::map<std::string, int> movers;
  for (const auto& s : cq->side_states) {
    EXPECT_TRUE(s.at("RESET_B"));
    EXPECT_TRUE(s.at("SET_B"));
    EXPECT_FALSE(s.count("CLK"));
    ++movers[ff_toggle_pin(ff, inputs, s)];
  }
  EXPECT_EQ(movers, (std::map<std::string, int>{{"D", 2}, {"SCD", 2}, {"SCE", 2}}));
  EXPECT_TRUE(by.at("Q_N/CLK")->inverting);
  // Clear and preset: the other pin off, every state of CLK, D, SCD, SCE.
  const auto* rq = by.at("Q/RESET_B");
  EXPECT_EQ(rq->kind, "ff_async");
  EXPECT_FALSE(rq->inverting);  // Q falls: cell_fall
  ASSERT_EQ(rq->side_states.size(), 16u);
  for (const auto& s : rq->side_states) EXPECT_TRUE(s.at("SET_B"));
  EXPECT_TRUE(by.at("Q_N/RESET_B")->inverting);  // Q_N rises: cell_rise (preset)
  EXPECT_TRUE(by.at("Q/SET_B")->inverting);
  EXPECT_FALSE(by.at("Q_N/SET_B")->inverting);
  for (const auto& s : by.at("Q/SET_B")->side_states) EXPECT_TRUE(s.at("RESET_B"));
}

TEST(FlipFlopPlan, AWhenArcIsMeasuredOnlyInItsState) {
  // A delay arc with a when: only the states it holds, and no mover that it names.
  TempSkeleton t;
  const auto plans = plan_arcs(t.read(
      kGoodFf, " timing () { related_pin : \"CLK\"; timing_type : rising_edge; timing_sense : non_unate; when : \"SE\"; }\n"
               " timing () { related_pin : \"CLK\"; timing_type : rising_edge; timing_sense : non_unate; }\n"));
  ASSERT_EQ(plans.size(), 2u);
  ASSERT_EQ(plans[0].key.when, "SE");
  ASSERT_EQ(plans[0].side_states.size(), 2u);  // SD moves, D either
  for (const auto& s : plans[0].side_states) {
    EXPECT_TRUE(s.at("SE"));
    EXPECT_FALSE(s.count("SD"));
  }
  EXPECT_EQ(plans[1].side_states.size(), 6u);  // without a when: every legal state
  // The constraints of sdfbbp_1: each when's states only, where the pin changes next_state.
  const auto cons = plan_constraints(sdfbbp());
  std::map<std::string, const ConstraintPlan*> by;
  for (const auto& p : cons) by[p.key.str()] = &p;
  const auto* d = by.at("sg13g2_sdfbbp_1/D/CLK/setup_rising/!SCE&RESET_B&SET_B");
  ASSERT_EQ(d->side_states.size(), 2u);  // SCD either
  for (const auto& s : d->side_states) EXPECT_FALSE(s.at("SCE"));
  for (const char* w : {"D&!SCD&RESET_B&SET_B", "!D&SCD&RESET_B&SET_B"}) {
    for (const char* tt : {"setup_rising", "hold_rising"}) {
      const auto* sce = by.at(std::string("sg13g2_sdfbbp_1/SCE/CLK/") + tt + "/" + w);
      ASSERT_EQ(sce->side_states.size(), 1u) << w;
      EXPECT_EQ(sce->side_states[0].at("D"), w[0] == 'D');
      EXPECT_NE(sce->side_states[0].at("D"), sce->side_states[0].at("SCD"));
      EXPECT_EQ(sce->edges, (std::vector<bool>{true, false}));
    }
  }
  const auto* scd = by.at("sg13g2_sdfbbp_1/SCD/CLK/hold_rising/SCE&RESET_B&SET_B");
  ASSERT_EQ(scd->side_states.size(), 2u);
  for (const auto& s : scd->side_states) EXPECT_TRUE(s.at("SCE"));
  // Recovery of RESET_B: where the clock edge stores 1 (the release changes the stored value).
  const FlipFlopInfo ff = ff_of(sdfbbp());
  const auto* rec = by.at("sg13g2_sdfbbp_1/RESET_B/CLK/recovery_rising");
  EXPECT_EQ(rec->edges, (std::vector<bool>{true}));
  EXPECT_EQ(rec->crit(), Criterion::Capture);
  ASSERT_EQ(rec->side_states.size(), 4u);
  for (auto s : rec->side_states) {
    s["RESET_B"] = true;
    EXPECT_TRUE(ff_stored_value(ff, s));
  }
  const auto* sr = by.at("sg13g2_sdfbbp_1/SET_B/CLK/removal_rising");
  EXPECT_EQ(sr->crit(), Criterion::Keep);
  ASSERT_EQ(sr->side_states.size(), 4u);
  for (auto s : sr->side_states) {
    s["SET_B"] = true;
    EXPECT_FALSE(ff_stored_value(ff, s));
  }
  // Pulse widths: CLK high and low, every state of the others with clear and preset off;
  // RESET_B and SET_B low, the other off.
  const auto* pc = by.at("sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width");
  EXPECT_EQ(pc->edges, (std::vector<bool>{true, false}));
  EXPECT_EQ(pc->side_states.size(), 8u);
  const auto* pr = by.at("sg13g2_sdfbbp_1/RESET_B/RESET_B/min_pulse_width");
  EXPECT_EQ(pr->edges, (std::vector<bool>{false}));
  EXPECT_EQ(pr->side_states.size(), 16u);
  EXPECT_EQ(cons.size(), 15u);
}

// The side pin a "moved" history changes: the first input of next_state, in the skeleton's pin
// order, that the written value does not depend on; none where next_state has no other input.
TEST(FlipFlopPlan, TheMovedSidePinIsTheInputTheWrittenValueDoesNotDependOn) {
  const auto sk = sdfbbp();
  const FlipFlopInfo ff = ff_of(sk);
  const std::vector<std::string> in = {"CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"};
  auto at = [](bool d, bool scd, bool sce) {
    return std::map<std::string, bool>{{"D", d}, {"SCD", scd}, {"SCE", sce}, {"RESET_B", true}, {"SET_B", true}};
  };
  EXPECT_EQ(ff_idle_pin(ff, in, at(false, false, false), "D"), "SCD");
  EXPECT_EQ(ff_idle_pin(ff, in, at(true, true, false), "D"), "SCD");
  EXPECT_EQ(ff_idle_pin(ff, in, at(false, true, true), "SCD"), "D");
  EXPECT_EQ(ff_idle_pin(ff, in, at(false, true, false), "SCE"), "SCD");  // SCE low selects D
  EXPECT_EQ(ff_idle_pin(ff, in, at(false, true, true), "SCE"), "D");    // SCE high selects SCD
  FlipFlopInfo plain = ff;
  plain.next_state = "D";
  EXPECT_NE(error_of([&] { ff_idle_pin(plain, {"CLK", "D"}, {{"D", false}}, "D"); }).find("no input of next_state 'D'"),
            std::string::npos);
  // Histories: a next_state with no other input has nothing to move.
  for (const auto& p : plan_constraints(sk)) {
    if (p.kind != "setup" && p.kind != "hold") continue;
    auto q = p;
    q.ff = std::make_shared<const FlipFlopInfo>(plain);
    q.pin = "D";
    const std::vector<std::string> want =
        p.kind == "setup" ? std::vector<std::string>{"held"} : std::vector<std::string>{"keep", "push"};
    EXPECT_EQ(constraint_histories(q), want);
  }
  EXPECT_TRUE(history_pushes("push-moved"));
  EXPECT_FALSE(history_pushes("keep-moved"));
  EXPECT_TRUE(history_moves("keep-moved"));
  EXPECT_FALSE(history_moves("push"));
}

TEST(FlipFlopPlan, ConstraintsOffTheActiveEdgeOrOnTheWrongPinFail) {
  TempSkeleton t;
  auto plan = [&](const std::string& d) { return error_of([&] { plan_constraints(t.read(kGoodFf, "", d)); }); };
  EXPECT_EQ(plan(" timing () { related_pin : \"CLK\"; timing_type : setup_rising; when : \"!SE\"; }\n"), "");
  EXPECT_NE(plan(" timing () { related_pin : \"CLK\"; timing_type : setup_falling; }\n").find("not on the active edge"),
            std::string::npos);
  EXPECT_NE(plan(" timing () { related_pin : \"SE\"; timing_type : setup_rising; }\n").find("not the clock CLK"),
            std::string::npos);
  EXPECT_NE(plan(" timing () { related_pin : \"CLK\"; timing_type : recovery_rising; }\n").find("neither clear nor preset"),
            std::string::npos);
  // A when that leaves D no state where it matters.
  EXPECT_NE(plan(" timing () { related_pin : \"CLK\"; timing_type : setup_rising; when : \"SE\"; }\n")
                .find("no side state lets D change the stored value"),
            std::string::npos);
  EXPECT_NE(plan(" timing () { related_pin : \"CLK\"; timing_type : setup_rising; when : \"NOPIN\"; }\n")
                .find("names NOPIN, not a side input"),
            std::string::npos);
}

TEST(FlipFlopCriterion, CaptureOnTheClockDelayJustInsideAndJustPastTenPercent) {
  // Setup: CLK->Q against a reference of 300 ps measured apart at large separation; 1.1 x is
  // 330 ps. The trials' metrics are CLK->Q. A seeded search: clean end, disturbed end, one step.
  SearchSpec sp;
  sp.id = "0_0";
  sp.crit = Criterion::Capture;
  sp.q_rises = true;
  sp.k_lo = sp.k_min = 0;
  sp.k_hi = sp.k_max = 2;
  sp.k_ref = 17916;
  sp.seeded = true;
  sp.seed_k = 1;
  sp.margin = 1;
  sp.deck_phase = 3;
  sp.ref_runs = 1;
  sp.ref_delay_s = 300e-12;
  sp.ref_end_v = 1.2;
  auto trial = [&](long k, double d, double end) {
    const TrialMeasure y = trial_measure(sp.crit, true, d, end, 300e-12, kVdd, kS);
    return TrialRecord{k, trial_passes(sp.crit, true, d, end, 300e-12, kVdd, kS) ? 1 : 0, d, end, y.y, y.usable ? 1 : 0};
  };
  std::vector<TrialRecord> t = {trial(2, 320e-12, 1.2), trial(0, 1.0, 0.0), trial(1, 329.99e-12, 1.2)};
  auto r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_DOUBLE_EQ(r.ref_delay_s, 300e-12);
  EXPECT_NEAR(r.value_s, 0.25e-12, 1e-18);
  EXPECT_EQ(r.transients, 4);  // the reference apart is one more
  EXPECT_EQ(r.steps, 1);
  t[2] = trial(1, 330.01e-12, 1.2);  // just past: disturbed, and the value is the clean end
  r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_NEAR(r.value_s, 0.5e-12, 1e-18);
  t[2].pass = 1;  // the deck called it clean, 0.01 ps past 1.1 x the reference
  EXPECT_NE(decide_search(sp, t, kVdd, kS).error.find("the deck judged clean and the criterion disturbed"),
            std::string::npos);
  // A reference that never captured: no value.
  t[2] = trial(1, 329.99e-12, 1.2);
  sp.ref_delay_s = 1.0;
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("the reference at 4479.000 ps: the output did not reach its new value"), std::string::npos)
      << r.error;
  sp.ref_delay_s = 300e-12;
  sp.ref_end_v = 1.0799;  // crossed 50 %, but ended short of 90 % of the rail
  EXPECT_FALSE(decide_search(sp, t, kVdd, kS).ok);
  // Q reached its new value but 0.1 mV short of 90 % of the rail: disturbed.
  EXPECT_TRUE(trial_passes(Criterion::Capture, true, 310e-12, 1.0801, 300e-12, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Capture, true, 310e-12, 1.0799, 300e-12, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Capture, false, 310e-12, 0.1201, 300e-12, kVdd, kS));
}

TEST(FlipFlopCriterion, HoldKeepsQWithinTenPercentOfItsOldRail) {
  // Q's old rail 0 V (it would rise): its maximum after the write phase is the metric.
  EXPECT_TRUE(trial_passes(Criterion::Keep, true, 0.1199, 0.0, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Keep, true, 0.1201, 0.0, 0, kVdd, kS));
  // Old rail 1.2 V: the minimum.
  EXPECT_TRUE(trial_passes(Criterion::Keep, false, 1.0801, 1.2, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::Keep, false, 1.0799, 1.2, 0, kVdd, kS));
}

TEST(FlipFlopBracket, TwelveStepsReachAQuarterPicosecondAndTheProbeValuesLieInside) {
  const std::vector<double> slews = {0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9};
  for (const char* kind : {"setup", "hold", "recovery", "removal", "pulse"})
    for (double sc : slews)
      for (double sr : slews) {
        const Bracket b = ff_constraint_bracket(kind, sc, sr, kS);
        EXPECT_EQ(b.steps, 12);
        EXPECT_NEAR((b.hi_s - b.lo_s) / 4096, 0.25e-12, 1e-21) << kind;
      }
  EXPECT_THROW(ff_constraint_bracket("nokit", 1e-11, 1e-11, kS), Error);
  // The extremes of the probes at the grid's corners ("The characteriser as built", section 6.5),
  // ps: each lies at least 100 ps inside its bracket.
  struct Probe {
    const char* kind;
    int i, j;
    double value_ps;
  };
  const Probe probes[] = {{"setup", 3, 0, 649.00},     {"setup", 3, 0, 539.50},   {"setup", 0, 3, -117.50},
                          {"setup", 0, 0, 213.75},     {"setup", 3, 3, 473.75},   {"recovery", 0, 3, -290.25},
                          {"recovery", 3, 0, 452.75},  {"hold", 3, 0, -616.00},   {"hold", 3, 3, -466.50},
                          {"hold", 0, 3, 163.75},      {"hold", 0, 0, -161.50},   {"removal", 0, 3, 325.50},
                          {"removal", 3, 3, 83.75},    {"removal", 3, 0, -404.50}};
  for (const auto& p : probes) {
    const Bracket b = ff_constraint_bracket(p.kind, slews[p.i], slews[p.j], kS);
    EXPECT_GT(p.value_ps * 1e-12, b.lo_s + 100e-12) << p.kind << " " << p.i << p.j;
    EXPECT_LT(p.value_ps * 1e-12, b.hi_s - 100e-12) << p.kind << " " << p.i << p.j;
  }
  // The latches' rule would not hold the flip-flop's slow-data setup.
  EXPECT_LT(constraint_bracket("setup", slews[3], slews[0], kS).hi_s, 649.00e-12);
}

TEST(FlipFlopBracket, TheRecoveryCleanEndPassesTheSlowRampAndTheReferenceLead) {
  // Review finding K2: SET_B recovery at a 2.5074 ns SET_B ramp and an 18.6 ps clock. The rule's
  // bracket, -96 ... 928 ps, had SET_B at about 0.87 V when CLK rose at its clean end; the clean
  // end may now reach 2089.5 + 300 ps, and the reference lies where SET_B ends 300 ps before the
  // clock edge starts (2405 ps).
  const auto cons = plan_constraints(sdfbbp());
  for (const auto& p : cons) {
    if (p.kind != "recovery" && p.kind != "setup") continue;
    const SearchSpec sp = plan_search(p, 2.5074e-9, 0.0186e-9, kS);
    EXPECT_EQ(sp.k_lo, -384) << p.key.str();
    EXPECT_EQ(sp.k_hi, 3712) << p.key.str();
    EXPECT_EQ(sp.k_max, 9558) << p.key.str();
    EXPECT_EQ(sp.k_ref, 9620) << p.key.str();
    // At the fastest slews nothing moves: the clean end, 514 ps, is also the reference.
    const SearchSpec fast = plan_search(p, 0.0186e-9, 0.0186e-9, kS);
    EXPECT_EQ(fast.k_max, fast.k_hi);
    EXPECT_EQ(fast.k_ref, 2056);
    EXPECT_TRUE(fast.capture() && fast.k_ref == fast.k_hi);
  }
  // A hold or removal keeps the rule's bracket.
  for (const auto& p : cons)
    if (p.kind == "removal") {
      const SearchSpec sp = plan_search(p, 2.5074e-9, 0.0186e-9, kS);
      EXPECT_EQ(sp.k_max, sp.k_hi);
      EXPECT_EQ(sp.k_min, -3712);
    }
}

namespace {

ConstraintBench bench_of(const ConstraintPlan& p, bool edge, size_t side, const std::string& history = "") {
  ConstraintBench b;
  b.title = "test";
  b.cell = "sg13g2_sdfbbp_1";
  b.ports = {"Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"};
  b.inputs = {"CLK", "D", "SCD", "SCE", "RESET_B", "SET_B"};
  b.outputs = {"Q", "Q_N"};
  b.plan = p;
  b.edge_rise = edge;
  b.side = p.side_states.at(side);
  b.history = history;
  return b;
}

ConstraintPoint point(const ConstraintPlan& p, double slew_c, double slew_r) {
  ConstraintPoint pt;
  pt.spec = plan_search(p, slew_c, p.kind == "pulse" ? 0 : slew_r, kS);
  pt.spec.id = "0_0";
  pt.tt_c = slew_c / 0.6;
  pt.tt_r = p.kind == "pulse" ? 0 : slew_r / 0.6;
  pt.load_f = 1e-15;
  return pt;
}

}  // namespace

TEST(FlipFlopDeck, CaptureTimesTheClockAndEveryCriterionLooksOnlyAfterTheWritePhase) {
  const auto cons = plan_constraints(sdfbbp());
  std::map<std::string, const ConstraintPlan*> by;
  for (const auto& p : cons) by[p.key.str()] = &p;
  // Setup: CLK's active edge to Q's 50 %, both after the write phase; pushout 1.1 x the reference.
  {
    const auto& p = *by.at("sg13g2_sdfbbp_1/D/CLK/setup_rising/!SCE&RESET_B&SET_B");
    std::vector<ConstraintPoint> pts = {point(p, 18.6e-12, 18.6e-12)};
    const auto b = bench_of(p, true, 0, "held");
    const auto job = make_constraint_job("j", b, pts, kS);
    const std::string tobs = spice::num(trial_window(b, pts[0]).t_obs);
    EXPECT_EQ(tobs, "1.1e-09");
    EXPECT_NE(job.deck.find("trig v(clk) val=0.6 td=" + tobs + " rise=1 targ v(q) val=0.6 td=" + tobs + " rise=1"),
              std::string::npos);
    EXPECT_NE(job.deck.find("le 1.1 * $dref"), std::string::npos);
    // At the fastest slews the first clean end (514 ps) is already far: unseeded, it is the reference.
    EXPECT_EQ(pts[0].spec.k_ref, pts[0].spec.k_hi);
    EXPECT_NE(job.deck.find("* Unseeded, the first clean end is the reference.\nif $sf eq 0\n  set rn = 0\nend"),
              std::string::npos);
    ASSERT_EQ(job.points.size(), 1u);
    const auto& names = job.points[0].names;
    EXPECT_NE(std::find(names.begin(), names.end(), "rm"), names.end());
    // At the slowest, a run of its own with the data edge done 300 ps before the clock edge starts.
    std::vector<ConstraintPoint> slow = {point(p, 2.5074e-9, 2.5074e-9)};
    const auto js = make_constraint_job("j", bench_of(p, true, 0, "held"), slow, kS);
    EXPECT_NEAR(slow[0].spec.sep(slow[0].spec.k_ref), 2.5074e-9 / 0.6 + 0.3e-9, 1e-15);
    EXPECT_NE(js.deck.find("* The reference at 4479.000 ps."), std::string::npos);
    EXPECT_EQ(js.deck.find("set rn = 0"), std::string::npos);
    EXPECT_NE(job.deck.find("ff_constraint.sp"), std::string::npos);
    EXPECT_EQ(pts[0].spec.crit, Criterion::Capture);
    EXPECT_TRUE(pts[0].spec.q_rises);  // D rises with SCE = 0: Q rises
    // The fall table: D falls, Q falls.
    std::vector<ConstraintPoint> pf = {point(p, 18.6e-12, 18.6e-12)};
    const auto jf = make_constraint_job("j", bench_of(p, false, 0, "held"), pf, kS);
    EXPECT_FALSE(pf[0].spec.q_rises);
    EXPECT_NE(jf.deck.find("targ v(q) val=0.6 td=" + tobs + " fall=1"), std::string::npos);
  }
  // Hold: Q's extreme from the end of the write phase, not from t = 0.
  {
    const auto& p = *by.at("sg13g2_sdfbbp_1/SCE/CLK/hold_rising/D&!SCD&RESET_B&SET_B");
    std::vector<ConstraintPoint> pts = {point(p, 18.6e-12, 18.6e-12)};
    const auto job = make_constraint_job("j", bench_of(p, true, 0, "keep"), pts, kS);
    EXPECT_EQ(pts[0].spec.crit, Criterion::Keep);
    EXPECT_FALSE(pts[0].spec.q_rises);  // SCE rises with D = 1, SCD = 0: next_state falls
    EXPECT_NE(job.deck.find("meas tran qx min v(q) from=1.1e-09 to=$tss"), std::string::npos);
    EXPECT_EQ(job.deck.find("from=0 "), std::string::npos);
  }
  // Hold from the opposite value: the write phase stores what D's new level gives, D goes back to
  // its old level at 1.1 ns, and the edge under test moves Q to the old value, timed from CLK.
  {
    const auto& p = *by.at("sg13g2_sdfbbp_1/D/CLK/hold_rising/!SCE&RESET_B&SET_B");
    EXPECT_EQ(constraint_histories(p), (std::vector<std::string>{"keep", "push", "keep-moved", "push-moved"}));
    EXPECT_EQ(history_criterion(p, "keep"), Criterion::Keep);
    EXPECT_EQ(history_criterion(p, "push"), Criterion::Capture);
    std::vector<ConstraintPoint> pts = {point(p, 18.6e-12, 18.6e-12)};
    const auto b = bench_of(p, true, 0, "push");
    const auto job = make_constraint_job("j", b, pts, kS);
    EXPECT_EQ(pts[0].spec.crit, Criterion::Capture);
    EXPECT_FALSE(pts[0].spec.q_rises);  // D rises after the edge: the edge stores 0
    EXPECT_NE(job.deck.find("Vd D 0 pwl(0 {vdd} 1.1e-09 {vdd} 1.15e-09 0 {nint((tc+sep-ttc/2)*1e15)*1e-15} 0 "
                            "{nint((tc+sep+ttc/2)*1e15)*1e-15} {vdd})"),
              std::string::npos) << job.deck;
    const std::string tobs = spice::num(trial_window(b, pts[0]).t_obs);
    EXPECT_EQ(tobs, "1.55e-09");
    EXPECT_NE(job.deck.find("trig v(clk) val=0.6 td=" + tobs + " rise=1 targ v(q) val=0.6 td=" + tobs + " fall=1"),
              std::string::npos);
    EXPECT_NE(job.deck.find("le 1.1 * $dref"), std::string::npos);
    // The reference: the rule's clean end at the fastest slews; at the slowest a run of its own
    // with the D edge starting 300 ps after the clock edge ends.
    EXPECT_EQ(pts[0].spec.k_ref, pts[0].spec.k_hi);
    std::vector<ConstraintPoint> slow = {point(p, 2.5074e-9, 2.5074e-9)};
    const auto js = make_constraint_job("j", bench_of(p, true, 0, "push"), slow, kS);
    EXPECT_NEAR(slow[0].spec.sep(slow[0].spec.k_ref), 2.5074e-9 / 0.6 + 0.3e-9, 1e-15);
    EXPECT_NE(js.deck.find("* The reference at 4479.000 ps."), std::string::npos);
    // The fall table: D falls after the edge, which stores 1 from a written 0.
    std::vector<ConstraintPoint> pf = {point(p, 18.6e-12, 18.6e-12)};
    const auto jf = make_constraint_job("j", bench_of(p, false, 0, "push"), pf, kS);
    EXPECT_TRUE(pf[0].spec.q_rises);
    EXPECT_NE(jf.deck.find("Vd D 0 pwl(0 0 1.1e-09 0 1.15e-09 {vdd} "), std::string::npos);
    EXPECT_NE(error_of([&] { make_constraint_job("j", bench_of(p, true, 0), pts, kS); }).find("no history ''"),
              std::string::npos);
  }
  // A side pin moved after the write phase: the input of next_state that the written value does
  // not depend on stands at its other level and moves to the side state at 1.1 ns with 50 ps edges.
  {
    const auto& p = *by.at("sg13g2_sdfbbp_1/SCE/CLK/setup_rising/!D&SCD&RESET_B&SET_B");
    EXPECT_EQ(constraint_histories(p), (std::vector<std::string>{"held", "moved"}));
    std::vector<ConstraintPoint> pts = {point(p, 1.263e-9, 1.263e-9)};
    const auto b = bench_of(p, true, 0, "moved");
    const auto deck = make_constraint_job("j", b, pts, kS).deck;
    EXPECT_EQ(pts[0].spec.crit, Criterion::Capture);
    EXPECT_NE(deck.find("Vscd SCD 0 pwl(0 0 1.1e-09 0 1.15e-09 {vdd})"), std::string::npos) << deck;
    EXPECT_NE(deck.find("Vd D 0 0"), std::string::npos);
    EXPECT_EQ(spice::num(trial_window(b, pts[0]).t_obs), "1.55e-09");
    const auto held = make_constraint_job("j", bench_of(p, true, 0, "held"), pts, kS).deck;
    EXPECT_NE(held.find("Vscd SCD 0 {vdd}"), std::string::npos);
    // Pushing, the write phase has SCE at its new level, which selects SCD: D is the idle pin.
    const auto& h = *by.at("sg13g2_sdfbbp_1/SCE/CLK/hold_rising/!D&SCD&RESET_B&SET_B");
    std::vector<ConstraintPoint> hp = {point(h, 18.6e-12, 18.6e-12)};
    const auto pm = make_constraint_job("j", bench_of(h, true, 0, "push-moved"), hp, kS).deck;
    EXPECT_EQ(hp[0].spec.crit, Criterion::Capture);
    EXPECT_NE(pm.find("Vd D 0 pwl(0 {vdd} 1.1e-09 {vdd} 1.15e-09 0)"), std::string::npos) << pm;
    EXPECT_NE(pm.find("Vsce SCE 0 pwl(0 {vdd} 1.1e-09 {vdd} 1.15e-09 0 "), std::string::npos) << pm;
    EXPECT_NE(pm.find("Vscd SCD 0 {vdd}"), std::string::npos);
    const auto km = make_constraint_job("j", bench_of(h, true, 0, "keep-moved"), hp, kS).deck;
    EXPECT_EQ(hp[0].spec.crit, Criterion::Keep);
    EXPECT_NE(km.find("Vscd SCD 0 pwl(0 0 1.1e-09 0 1.15e-09 {vdd})"), std::string::npos) << km;
  }
  // Removal from both histories: the write pulse is the clock pair with SET_B low; from the
  // operating point the clock stays low until the edge under test, and Q is judged from 0.2 ns.
  {
    const auto& p = *by.at("sg13g2_sdfbbp_1/SET_B/CLK/removal_rising");
    std::vector<ConstraintPoint> pts = {point(p, 1.263e-9, 18.6e-12)};
    const auto wr = make_constraint_job("j", bench_of(p, true, 0, "write"), pts, kS).deck;
    EXPECT_NE(wr.find("Vclk CLK 0 pwl(0 0 2e-10 0 2.5e-10 {vdd} 6.5e-10 {vdd} 7e-10 0 {nint((tc-ttr/2)*1e15)*1e-15} 0 {nint((tc+ttr/2)*1e15)*1e-15} {vdd})"),
              std::string::npos);
    EXPECT_NE(wr.find("from=1.1e-09 to=$tss"), std::string::npos);
    const auto op = make_constraint_job("j", bench_of(p, true, 0, "op"), pts, kS).deck;
    EXPECT_NE(op.find("Vclk CLK 0 pwl(0 0 {nint((tc-ttr/2)*1e15)*1e-15} 0 {nint((tc+ttr/2)*1e15)*1e-15} {vdd})"), std::string::npos);
    EXPECT_NE(op.find("meas tran qx min v(q) from=2e-10 to=$tss"), std::string::npos);
    EXPECT_NE(op.find("Vset_b SET_B 0 pwl(0 0 {nint((tc+sep-ttc/2)*1e15)*1e-15} 0 {nint((tc+sep+ttc/2)*1e15)*1e-15} {vdd})"), std::string::npos);
    EXPECT_NE(error_of([&] { make_constraint_job("j", bench_of(p, true, 0), pts, kS); }).find("no history ''"),
              std::string::npos);
  }
  // A side state in which the pin does not change Q is refused by the bench.
  {
    auto p = *by.at("sg13g2_sdfbbp_1/D/CLK/setup_rising/!SCE&RESET_B&SET_B");
    p.side_states = {{{"SCD", false}, {"SCE", true}, {"RESET_B", true}, {"SET_B", true}}};
    std::vector<ConstraintPoint> pts = {point(p, 18.6e-12, 18.6e-12)};
    EXPECT_NE(error_of([&] { make_constraint_job("j", bench_of(p, true, 0, "held"), pts, kS); }).find("does not let D change Q"),
              std::string::npos);
  }
}

TEST(FlipFlopDeck, EveryEdgeFallsAfterTheWritePhaseAndInsideTheWindow) {
  const auto cons = plan_constraints(sdfbbp());
  const std::vector<double> slews = {0.0186e-9, 0.51636e-9, 1.263e-9, 2.5074e-9};
  for (const auto& p : cons)
    for (const auto& history : constraint_histories(p))
      for (double sc : slews)
        for (double sr : slews) {
          const ConstraintPoint pt = point(p, sc, sr);
          const TrialWindow w = trial_window(bench_of(p, true, 0, history), pt);
          const double ttc = pt.tt_c, ttr = pt.tt_r;
          SCOPED_TRACE(p.key.str() + " " + history);
          EXPECT_DOUBLE_EQ(w.t_obs, w.t_w);
          EXPECT_GE(w.t_w, history == "op" ? 0.2e-9 - 1e-18 : 0.65e-9 - 1e-18);
          if (history == "push") {
            EXPECT_NEAR(w.t_w, 1.55e-9, 1e-18);  // 0.4 ns after the pin's return
          }
          // Every trial of the search (the rule's ends, the reference, one between): the first edge
          // starts at t_w, the last ends settle before the stop.
          std::vector<long> ks = {pt.spec.k_min, pt.spec.k_max, (pt.spec.k_min + pt.spec.k_max) / 2};
          if (is_capture(history_criterion(p, history))) ks.push_back(pt.spec.k_ref);
          for (long k : ks) {
            const double sep = pt.spec.sep(k), tc = w.tc(sep);
            double first = 0, last = 0;
            if (p.kind == "pulse") {
              first = tc - ttc / 2;
              last = tc + sep + ttc / 2;
            } else {
              const double tx = p.kind == "setup" || p.kind == "recovery" ? tc - sep : tc + sep;
              first = std::min(tc - ttr / 2, tx - ttc / 2);
              last = std::max(tc + ttr / 2, tx + ttc / 2);
            }
            EXPECT_NEAR(first, w.t_w, 1e-18) << sep;
            EXPECT_NEAR(w.tstop(sep) - last, 0.5e-9 + 15e3 * pt.load_f, 1e-18) << sep;
          }
        }
}

namespace {

// A store of one flip-flop arc on a 2x2 grid with two side states; `d(i, j, s)` gives "da" in s.
// Points are listed side 0 first, or side 1 first with `reversed`.
json ff_store(const std::string& kind, bool inverting, double (*d)(int, int, int), bool reversed) {
  json pts = json::array();
  for (int n = 0; n < 2; ++n) {
    const int s = reversed ? 1 - n : n;
    for (int i = 0; i < 2; ++i)
      for (int j = 0; j < 2; ++j) {
        json v = {{"da", d(i, j, s)}, {"sa", 20e-12 + s * 1e-12}};
        if (kind == "ff_edge") {
          v["db"] = d(j, i, 1 - s);
          v["sb"] = 40e-12;
        }
        pts.push_back({{"job", "j"}, {"point", "p"}, {"i", i}, {"j", j}, {"side", s ? "SCE=1" : "SCE=0"},
                       {"ok", true}, {"values", v}});
      }
  }
  json arc = {{"key", {{"cell", "c"}, {"pin", "Q"}, {"related_pin", "CLK"}, {"timing_type", "rising_edge"}, {"when", ""}}},
              {"kind", kind}, {"inverting", inverting}, {"points", pts}};
  return {{"cell", "c"}, {"vdd", 1.2}, {"index_1_ns", {0.01, 0.1}}, {"index_2_pf", {0.001, 0.01}}, {"template", "T2x2"},
          {"arcs", {{"c/Q/CLK/rising_edge", arc}}}, {"caps", json::object()}};
}

liberty::Header ns_pf_header() {
  liberty::Header h;
  h.time_unit = "1ns";
  h.capacitive_load_unit_value = 1;
  h.capacitive_load_unit_name = "pf";
  return h;
}

}  // namespace

TEST(FlipFlopStore, SlowestSideStateIsTakenInBothOrders) {
  // Side 1 slower at (0, 0), side 0 slower at (1, 1), equal elsewhere.
  auto d = [](int i, int j, int s) {
    if (i == 0 && j == 0) return s == 1 ? 300e-12 : 280e-12;
    if (i == 1 && j == 1) return s == 0 ? 410e-12 : 400e-12;
    return 350e-12;
  };
  for (bool reversed : {false, true}) {
    std::vector<std::string> missing;
    const auto cd = cell_data_from_store(ff_store("ff_edge", false, d, reversed), ns_pf_header(), &missing);
    ASSERT_TRUE(missing.empty()) << missing.front();
    const auto& at = cd.arcs.begin()->second;
    EXPECT_NEAR(at.tables.at("cell_rise").values[0][0], 0.300, 1e-12) << reversed;
    EXPECT_NEAR(at.tables.at("cell_rise").values[1][1], 0.410, 1e-12) << reversed;
    EXPECT_NEAR(at.tables.at("cell_rise").values[0][1], 0.350, 1e-12);
    EXPECT_NEAR(at.tables.at("rise_transition").values[0][0], 0.021, 1e-12);  // side 1's slew
    // "db": d(j, i, 1 - s): the fall takes its own slowest side.
    EXPECT_NEAR(at.tables.at("cell_fall").values[0][0], 0.300, 1e-12);
    EXPECT_NEAR(at.tables.at("cell_fall").values[1][1], 0.410, 1e-12);
  }
}

TEST(FlipFlopStore, ClearAndPresetArcsWriteOneEdge) {
  auto d = [](int, int, int s) { return s ? 120e-12 : 110e-12; };
  for (bool inverting : {false, true}) {
    std::vector<std::string> missing;
    const auto cd = cell_data_from_store(ff_store("ff_async", inverting, d, inverting), ns_pf_header(), &missing);
    ASSERT_TRUE(missing.empty()) << missing.front();
    const auto& at = cd.arcs.begin()->second;
    ASSERT_EQ(at.tables.size(), 2u);
    const char* delay = inverting ? "cell_rise" : "cell_fall";
    EXPECT_NEAR(at.tables.at(delay).values[1][0], 0.120, 1e-12);
    EXPECT_TRUE(at.tables.count(inverting ? "rise_transition" : "fall_transition"));
  }
}

// Finding CH2 of the design review table: the operating point may hold IQ at 1, so the write edge
// at 0.2 ns moves the output, and at the largest load the output had not settled by the first
// measured clock edge (die corner, CLK->Q_N at 0.3 pF: Q_N at 0.764 V at 1.55 ns). The first
// measured edge waits 0.3 ns and 15 kOhm times the load after the write edge ends (0.25 ns);
// below 66.7 fF the write phase's own 1.55 ns stands. w is characterise.cpp's window,
// t_t + 0.3 ns + 15 kOhm x C_L.
TEST(FlipFlopDeck, TheFirstMeasuredClockEdgeWaitsForTheWriteEdgeToSettle) {
  const auto sk = sdfbbp();
  std::vector<std::string> inputs;
  for (const auto& p : sk.pins)
    if (p.direction == "input") inputs.push_back(p.name);
  const auto plans = plan_arcs(sk);
  const auto it = std::find_if(plans.begin(), plans.end(), [](const ArcPlan& p) {
    return p.key.pin == "Q_N" && p.key.related_pin == "CLK" && p.key.timing_type == "rising_edge";
  });
  ASSERT_NE(it, plans.end());
  const double tt = 0.0186e-9;
  // (load, expected start of the first measured clock edge), s: 1 fF, just below and just above
  // 66.7 fF, 108 fF, 300 fF.
  const std::vector<std::pair<double, double>> cases = {{1e-15, 1.55e-9},
                                                        {66e-15, 1.55e-9},
                                                        {68e-15, 0.55e-9 + 15e3 * 68e-15},
                                                        {108e-15, 2.17e-9},
                                                        {300e-15, 5.05e-9}};
  for (const auto& [cl, t1_expected] : cases) {
    for (size_t s = 0; s < it->side_states.size(); ++s) {
      std::vector<DriveShape> drives;
      BenchPoint pt;
      FfLevels lv;
      const double w = tt + 0.3e-9 + 15e3 * cl;
      ff_delay_point(*it, s, inputs, tt, w, kVdd, 30, 70, &drives, &pt, &lv);
      const auto& clk = pt.edges.at("CLK");
      ASSERT_EQ(clk.size(), 5u);
      EXPECT_NEAR(clk[2].first, t1_expected, 1e-15) << cl << " side " << s;
      // The write edge ends at 0.25 ns; the output has 0.3 ns + 15 kOhm x C_L after it.
      EXPECT_GE(clk[2].first + 1e-15, 0.25e-9 + 0.3e-9 + 15e3 * cl) << cl;
      // The second measured edge and the stop keep their windows after the first.
      EXPECT_NEAR(pt.tstop, clk[4].first + tt + w, 1e-15);
      EXPECT_GE(clk[3].first, clk[2].first + tt + w - 1e-15);
    }
  }
}
