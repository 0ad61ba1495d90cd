// The flip-flop against ngspice: what the kit's sg13g2_sdfbbp_1 does with RESET_B
// and SET_B both low, against the skeleton's clear_preset_var1 / var2, and one D setup point
// searched inside one session in its proved bracket.
#include <gtest/gtest.h>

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
// it, the bisection takes at most 12 steps to 0.25 ps.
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
  ASSERT_FALSE(b.side.at("SCD"));
  const double slew = 0.0186e-9;
  const Bracket br = ff_constraint_bracket("setup", slew, slew, s);
  ConstraintPoint pt;
  pt.spec.id = "0_0";
  pt.spec.lo_s = br.lo_s;
  pt.spec.hi_s = br.hi_s;
  pt.spec.steps = br.steps;
  pt.tt_c = pt.tt_r = slew / 0.6;
  pt.load_f = 1e-15;
  std::vector<ConstraintPoint> pts = {pt};
  const auto job = make_constraint_job("setup-point", b, pts, s);
  const auto res = spice::run_jobs({job}, arcdelay::testing::test_run_options("flipflop", "setup"));
  ASSERT_EQ(res.at(0).points.size(), 1u);
  const auto& pr = res[0].points[0];
  ASSERT_TRUE(pr.ok) << pr.error;
  std::vector<TrialRecord> trials;
  ASSERT_EQ(read_trials(pr.values, pts[0].spec, 2 + s.max_steps, &trials), "");
  const auto r = decide_search(pts[0].spec, trials, 1.2, s);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_LE(r.steps, 12);
  EXPECT_LE(r.transients, 14);
  EXPECT_GT(r.value_s, br.lo_s);
  EXPECT_LE(r.value_s, br.hi_s);
  EXPECT_TRUE(r.resolved) << r.width_s;
  EXPECT_GT(r.ref_delay_s, 0);
  std::printf("sdfbbp_1 D setup_rising !SCE&RESET_B&SET_B rise at (0.0186, 0.0186) ns: %.3f ps, bracket %.3f ... %.3f ps, "
              "final width %.3f ps, %d transients, CLK->Q reference %.3f ps, ngspice CPU %.1f s\n",
              r.value_s * 1e12, br.lo_s * 1e12, br.hi_s * 1e12, r.width_s * 1e12, r.transients,
              r.ref_delay_s * 1e12, res[0].cpu_seconds);
}
