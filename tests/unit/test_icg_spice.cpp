// A clock gate's constraint bench against ngspice: one GATE setup point of
// sg13g2_lgcp_1 at typ, searched inside one session.
#include <gtest/gtest.h>

#include "test_support.h"

#include "char/constraint.h"
#include "liberty/skeleton.h"
#include "spice/kit.h"

using namespace arcdelay;
using namespace arcdelay::chr;

// sg13g2_lgcp_1's GATE setup_rising, rise_constraint (GATE rising: GCLK must pulse with CLK->GCLK
// at most 1.1 x its value at the clean end) at the grid's first slews, typ, zero offsets: the
// bracket is proved, the value lies in it, the search takes at most 12 steps.
TEST(IcgSpice, OneGateSetupPointOfLgcpLiesInItsProvedBracket) {
  const std::string cell = "sg13g2_lgcp_1";
  const auto sk = liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + cell + ".lib");
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  const auto plans = plan_constraints(sk);
  const ConstraintPlan* su = nullptr;
  for (const auto& p : plans)
    if (p.pin == "GATE" && p.key.timing_type == "setup_rising") su = &p;
  ASSERT_NE(su, nullptr);
  const ConstraintSettings s;
  ConstraintBench b;
  b.title = "test lgcp_1 setup point";
  b.cell = cell;
  b.ports = lib.at(cell).ports;
  b.inputs = {"CLK", "GATE"};
  b.outputs = {"GCLK"};
  b.devices = spice::flatten_cell(lib, cell);
  b.plan = *su;
  b.edge_rise = true;
  b.side = su->side_states.at(0);
  ASSERT_EQ(su->crit(true, b.side), Criterion::GclkPulse);
  const double slew = 0.0186e-9;
  ConstraintPoint pt;
  pt.spec = plan_search(b.plan, slew, slew, s);
  pt.spec.id = "0_0";
  pt.tt_c = pt.tt_r = slew / 0.6;
  pt.load_f = 1e-15;
  std::vector<ConstraintPoint> pts = {pt};
  const auto job = make_constraint_job("lgcp-setup-point", b, pts, s);
  const auto res = spice::run_jobs({job}, arcdelay::testing::test_run_options("icg", "setup"));
  ASSERT_EQ(res.at(0).points.size(), 1u);
  const auto& pr = res[0].points[0];
  ASSERT_TRUE(pr.ok) << pr.error;
  std::vector<TrialRecord> trials;
  SearchSpec spec = pts[0].spec;
  ASSERT_EQ(read_search(pr.values, &spec, &trials), "");
  const auto r = decide_search(spec, trials, 1.2, s);
  ASSERT_TRUE(r.ok) << r.error;
  // The bracket was proved: its long end clean, its short end disturbed.
  EXPECT_EQ(trials.at(0).pass, 1);
  EXPECT_EQ(trials.at(1).pass, 0);
  EXPECT_LE(r.steps, 12);
  EXPECT_LE(r.transients, 14);
  EXPECT_GT(r.value_s, spec.sep(spec.k_min));
  EXPECT_LE(r.value_s, spec.sep(spec.k_max));
  EXPECT_TRUE(r.resolved) << r.width_s;
  EXPECT_GT(r.ref_delay_s, 0);
  std::printf("lgcp_1 GATE setup_rising rise at (0.0186, 0.0186) ns: %.3f ps, bracket %.3f ... %.3f ps, "
              "final width %.3f ps, %d transients, CLK->GCLK reference %.3f ps, ngspice CPU %.1f s\n",
              r.value_s * 1e12, spec.sep(spec.k_min) * 1e12, spec.sep(spec.k_max) * 1e12, r.width_s * 1e12, r.transients,
              r.ref_delay_s * 1e12, res[0].cpu_seconds);
}
