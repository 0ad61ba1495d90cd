// The flip-flop against ngspice: what the kit's sg13g2_sdfbbp_1 does with RESET_B
// and SET_B both low, against the skeleton's clear_preset_var1 / var2, one D setup point
// searched inside one session in its proved bracket, and SET_B's removal at the point of review
// finding K1 from both histories.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>

#include <fmt/format.h>

#include "char/bench.h"
#include "char/constraint.h"
#include "char/flipflop.h"
#include "liberty/skeleton.h"
#include "spice/kit.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::chr;

namespace {

const std::string kCell = "sg13g2_sdfbbp_1";

liberty::Skeleton sdfbbp() {
  return liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + kCell + ".lib");
}

}  // namespace

// RESET_B and SET_B low from t = 0, released one at a time (1 ns, then 2 ns), at each level of
// CLK and D (SCE = SCD = 0), in both orders: 8 transients of 3 ns. With both low, Q and Q_N must
// sit within 10 % of the rails that clear_preset_var1 and var2 name; after the first release,
// the pin still low decides.
TEST(FlipFlopSpice, BothAsyncAssertedIsWhatTheSkeletonSays) {
  const FlipFlopInfo ff = ff_of(sdfbbp());
  ASSERT_TRUE(ff.var1 == 'L' || ff.var1 == 'H');
  ASSERT_TRUE(ff.var2 == 'L' || ff.var2 == 'H');
  const double vdd = 1.2, tol = 0.1 * vdd;
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  std::vector<spice::Job> jobs;
  for (int clk = 0; clk < 2; ++clk)
    for (int d = 0; d < 2; ++d) {
      Bench b;
      b.title = fmt::format("{} both asynchronous pins low, CLK = {}, D = {}", kCell, clk, d);
      b.cell = kCell;
      b.ports = lib.at(kCell).ports;
      b.outputs = {"Q", "Q_N"};
      b.devices = spice::flatten_cell(lib, kCell);
      b.drives = {{"CLK", clk == 1, 0}, {"D", d == 1, 0}, {"SCD", false, 0}, {"SCE", false, 0},
                  {"RESET_B", false, 1}, {"SET_B", false, 1}};
      std::vector<BenchPoint> pts;
      for (int reset_first = 1; reset_first >= 0; --reset_first) {
        BenchPoint pt;
        pt.id = reset_first ? "reset_first" : "set_first";
        pt.edges["RESET_B"] = {{reset_first ? 1e-9 : 2e-9, 50e-12}};
        pt.edges["SET_B"] = {{reset_first ? 2e-9 : 1e-9, 50e-12}};
        pt.loads_f = {{"Q", 1e-15}, {"Q_N", 1e-15}};
        pt.tstop = 3e-9;
        pt.tmax = 2e-12;
        pt.meas = {meas_at("q_both", "Q", 0.9e-9), meas_at("qn_both", "Q_N", 0.9e-9),
                   meas_at("q_one", "Q", 1.9e-9), meas_at("qn_one", "Q_N", 1.9e-9)};
        pt.names = {"q_both", "qn_both", "q_one", "qn_one"};
        pts.push_back(pt);
      }
      jobs.push_back(make_job(fmt::format("cpv.c{}d{}", clk, d), b, pts));
    }
  const auto res = spice::run_jobs(jobs, arcdelay::testing::test_run_options("flipflop", "cpv"));
  const double iq_both = ff.var1 == 'H' ? vdd : 0, iqn_both = ff.var2 == 'H' ? vdd : 0;
  double cpu = 0;
  for (const auto& jr : res) {
    cpu += jr.cpu_seconds;
    ASSERT_EQ(jr.points.size(), 2u);
    for (const auto& pr : jr.points) {
      ASSERT_TRUE(pr.ok) << pr.error;
      const auto& v = pr.values;
      EXPECT_NEAR(v.at("q_both"), iq_both, tol) << jr.id << " " << pr.id;
      EXPECT_NEAR(v.at("qn_both"), iqn_both, tol) << jr.id << " " << pr.id;
      // RESET_B released first: SET_B still low presets (Q high); SET_B first: RESET_B clears.
      const double q_one = pr.id == "reset_first" ? vdd : 0;
      EXPECT_NEAR(v.at("q_one"), q_one, tol) << jr.id << " " << pr.id;
      EXPECT_NEAR(v.at("qn_one"), vdd - q_one, tol) << jr.id << " " << pr.id;
      std::printf("%s %s: both low Q = %.4f V, Q_N = %.4f V; one released Q = %.4f V, Q_N = %.4f V\n",
                  jr.id.c_str(), pr.id.c_str(), v.at("q_both"), v.at("qn_both"), v.at("q_one"), v.at("qn_one"));
    }
  }
  std::printf("8 transients, ngspice CPU %.1f s\n", cpu);
}

// One point of sg13g2_sdfbbp_1's D setup_rising when "!SCE&RESET_B&SET_B" (rise_constraint,
// SCD = 0) at the grid's first slews, typ, zero offsets: the bracket is proved, the value lies in
// it, the search takes at most 2 + 12 transients and a reference to reach 0.25 ps.
TEST(FlipFlopSpice, OneDSetupPointLiesInItsProvedBracket) {
  const auto sk = sdfbbp();
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  const ConstraintPlan* plan = nullptr;
  const auto plans = plan_constraints(sk);
  for (const auto& p : plans)
    if (p.key.str() == "sg13g2_sdfbbp_1/D/CLK/setup_rising/!SCE&RESET_B&SET_B") plan = &p;
  ASSERT_NE(plan, nullptr);
  const ConstraintSettings s;
  ConstraintBench b;
  b.title = "test D setup point";
  b.cell = kCell;
  b.ports = lib.at(kCell).ports;
  b.inputs = {"CLK", "D", "SCD", "SCE", "RESET_B", "SET_B"};
  b.outputs = {"Q", "Q_N"};
  b.devices = spice::flatten_cell(lib, kCell);
  b.plan = *plan;
  b.edge_rise = true;
  b.side = plan->side_states.at(0);
  b.history = "held";
  ASSERT_FALSE(b.side.at("SCD"));
  const double slew = 0.0186e-9;
  ConstraintPoint pt;
  pt.spec = plan_search(b.plan, slew, slew, s);
  pt.spec.id = "0_0";
  pt.tt_c = pt.tt_r = slew / 0.6;
  pt.load_f = 1e-15;
  std::vector<ConstraintPoint> pts = {pt};
  const auto job = make_constraint_job("setup-point", b, pts, s);
  const auto res = spice::run_jobs({job}, arcdelay::testing::test_run_options("flipflop", "setup"));
  ASSERT_EQ(res.at(0).points.size(), 1u);
  const auto& pr = res[0].points[0];
  ASSERT_TRUE(pr.ok) << pr.error;
  std::vector<TrialRecord> trials;
  SearchSpec spec = pts[0].spec;
  ASSERT_EQ(read_search(pr.values, &spec, &trials), "");
  const auto r = decide_search(spec, trials, 1.2, s);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_LE(r.steps, 12);
  EXPECT_LE(r.transients, 14);
  EXPECT_GT(r.value_s, spec.sep(spec.k_min));
  EXPECT_LE(r.value_s, spec.sep(spec.k_max));
  EXPECT_TRUE(r.resolved) << r.width_s;
  EXPECT_GT(r.ref_delay_s, 0);
  std::printf("sdfbbp_1 D setup_rising !SCE&RESET_B&SET_B rise at (0.0186, 0.0186) ns: %.3f ps, bracket %.3f ... %.3f ps, "
              "final width %.3f ps, %d transients, CLK->Q reference %.3f ps, ngspice CPU %.1f s\n",
              r.value_s * 1e12, spec.sep(spec.k_min) * 1e12, spec.sep(spec.k_max) * 1e12, r.width_s * 1e12, r.transients,
              r.ref_delay_s * 1e12, res[0].cpu_seconds);
}

// Review finding K1 at its point: typ, SET_B removal_rising, CLK ramp 18.6 ps, SET_B ramp 1263 ps,
// D = 0, SCD = 1, SCE = 0, RESET_B = 1. From the operating point with SET_B low, Q is disturbed
// with SET_B released 124.9 ps before CLK's 50 %; after the write pulse (the clock pair with SET_B
// low) it is not. One trial at that separation from each history: the search's first clean end,
// on a grid of 0.25 ps whose clean end is -124.9 ps.
TEST(FlipFlopSpice, SetBRemovalFromTheOperatingPointIsDisturbedWhereTheWritePulseKeepsQ) {
  const auto sk = sdfbbp();
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  const ConstraintPlan* plan = nullptr;
  const auto plans = plan_constraints(sk);
  for (const auto& p : plans)
    if (p.key.str() == "sg13g2_sdfbbp_1/SET_B/CLK/removal_rising") plan = &p;
  ASSERT_NE(plan, nullptr);
  const std::map<std::string, bool> side = {{"D", false}, {"SCD", true}, {"SCE", false}, {"RESET_B", true}};
  ASSERT_NE(std::find(plan->side_states.begin(), plan->side_states.end(), side), plan->side_states.end());
  const ConstraintSettings s;
  std::vector<spice::Job> jobs;
  std::map<std::string, SearchSpec> specs;
  for (const std::string history : {"op", "write"}) {
    ConstraintBench b;
    b.title = "K1 point from history " + history;
    b.cell = kCell;
    b.ports = lib.at(kCell).ports;
    b.inputs = {"CLK", "D", "SCD", "SCE", "RESET_B", "SET_B"};
    b.outputs = {"Q", "Q_N"};
    b.devices = spice::flatten_cell(lib, kCell);
    b.plan = *plan;
    b.edge_rise = true;
    b.side = side;
    b.history = history;
    ConstraintPoint pt;
    pt.spec = plan_search(*plan, 1.263e-9, 18.6e-12, s);
    pt.spec.id = "0_0";
    pt.spec.s0 = -124.9e-12;
    pt.spec.k_min = pt.spec.k_lo = -1;
    pt.spec.k_max = pt.spec.k_hi = 0;
    pt.tt_c = 1.263e-9 / 0.6;
    pt.tt_r = 18.6e-12 / 0.6;
    pt.load_f = 1e-15;
    std::vector<ConstraintPoint> pts = {pt};
    jobs.push_back(make_constraint_job("k1-" + history, b, pts, s));
    specs[history] = pts[0].spec;
  }
  const auto res = spice::run_jobs(jobs, arcdelay::testing::test_run_options("flipflop", "k1"));
  double cpu = 0;
  for (const auto& jr : res) {
    cpu += jr.cpu_seconds;
    const std::string history = jr.id.substr(3);
    ASSERT_EQ(jr.points.size(), 1u);
    ASSERT_TRUE(jr.points[0].ok) << jr.points[0].error;
    SearchSpec spec = specs.at(history);
    std::vector<TrialRecord> trials;
    ASSERT_EQ(read_search(jr.points[0].values, &spec, &trials), "");
    ASSERT_GE(trials.size(), 1u);
    EXPECT_EQ(trials[0].k, 0);
    EXPECT_NEAR(spec.sep(trials[0].k), -124.9e-12, 1e-18);
    // The deck's verdict is the criterion's, or the search fails saying so.
    const auto r = decide_search(spec, trials, 1.2, s);
    EXPECT_EQ(r.error.find("the deck judged"), std::string::npos) << r.error;
    if (history == "op") {
      EXPECT_EQ(trials[0].pass, 0) << "Q's least level " << trials[0].m << " V";
      EXPECT_NE(r.error.find("its long end -124.900 ps is disturbed"), std::string::npos) << r.error;
    } else {
      EXPECT_EQ(trials[0].pass, 1) << "Q's least level " << trials[0].m << " V";
    }
    std::printf("SET_B removal at -124.9 ps from history %s: Q's least level %.4f V (%s)\n", history.c_str(),
                trials[0].m, trials[0].pass ? "clean" : "disturbed");
  }
  std::printf("ngspice CPU %.1f s\n", cpu);
}
