// Flip-flop setup from two histories of SCD, on direct benches.
#include <gtest/gtest.h>

#include <cstdio>

#include "direct_support.h"

using namespace arcdelay;
using namespace arcdelay::testing;

namespace {

constexpr double kSlew = 1.263e-9;

// Step bound 0.9 ps, so that neither ramp (2.105 ns, 50 ps) is a whole number of steps.
constexpr double kStep = 0.9e-12;

// sg13g2_sdfbbp_1 with D = 0 and RESET_B = SET_B = 1. A clock pulse with SCE = 0 stores Q = 0.
// SCD is high from the operating point, or rises after the write phase (50 % at 0.875 ns). SCE
// rises at tc - sep, so the edge at tc must take Q to SCD's 1.
Transient sce_setup(const std::string& id, double sep, bool scd_moved) {
  const double tt = ramp_time(kSlew), t_w = 1.1e-9;
  const Window w = setup_window(t_w, sep, tt, tt);
  Transient t;
  t.id = id;
  t.drives["CLK"] = starts(false).edge(0.225e-9, kWriteEdgeS).edge(0.675e-9, kWriteEdgeS).edge(w.tc, tt);
  t.drives["SCE"] = starts(false).edge(w.tc - sep, tt);
  t.drives["SCD"] = scd_moved ? starts(false).edge(0.875e-9, kWriteEdgeS) : held(true);
  t.drives["D"] = held(false);
  t.drives["RESET_B"] = held(true);
  t.drives["SET_B"] = held(true);
  t.out = "Q";
  t.out_rises = true;
  t.from = "CLK";
  t.t_obs = t_w;
  t.t_stop = w.t_stop;
  t.step = kStep;
  return t;
}

}  // namespace

// The reference ends SCE's ramp 300 ps before the clock's ramp starts, in each history.
TEST(SetupHistory, FlipFlopSceWithScdMovedAfterTheWrite) {
  const liberty::ArcKey key{"sg13g2_sdfbbp_1", "SCE", "CLK", "setup_rising", "!D&SCD&RESET_B&SET_B"};
  const double table = table_value("liberty/typ/arcdelay_typ.lib", key, "rise_constraint", kSlew, kSlew);
  const double tt = ramp_time(kSlew), reference = tt / 2 + tt / 2 + 300e-12;
  std::vector<Transient> runs;
  for (const bool moved : {false, true}) {
    const std::string h = moved ? "moved" : "op";
    runs.push_back(sce_setup("ref." + h, reference, moved));
    runs.push_back(sce_setup("plus." + h, table + kBoundS, moved));
    runs.push_back(sce_setup("minus." + h, table - kBoundS, moved));
  }
  const auto run = run_direct(kit_cell("sg13g2_sdfbbp_1"), runs, "sdfbbp_sce");

  std::printf("sdfbbp_1 SCE setup_rising rise \"!D&SCD&RESET_B&SET_B\" at (1.263, 1.263) ns, typ: table %.2f ps\n",
              table * 1e12);
  bool plus_clean = true, minus_disturbed = false;
  for (const bool moved : {false, true}) {
    const std::string h = moved ? "moved" : "op";
    const Figures &ref = run.at("ref." + h), &plus = run.at("plus." + h), &minus = run.at("minus." + h);
    std::printf("  SCD %s\n    reference at %.2f ps: %s\n    at %.2f ps: %s\n    at %.2f ps: %s\n",
                moved ? "moved after the write" : "from the operating point", reference * 1e12,
                describe(ref, "Q", "CLK", ref.delay).c_str(), (table + kBoundS) * 1e12,
                describe(plus, "Q", "CLK", ref.delay).c_str(), (table - kBoundS) * 1e12,
                describe(minus, "Q", "CLK", ref.delay).c_str());
    ASSERT_TRUE(ref.reached()) << h << ": the reference did not capture";
    plus_clean = plus_clean && plus.captured(ref.delay);
    minus_disturbed = minus_disturbed || !minus.captured(ref.delay);
  }
  std::printf("  %d transients, ngspice CPU %.1f s\n", run.transients, run.cpu_s);
  EXPECT_TRUE(plus_clean) << "a history is disturbed at the table's value plus 5 ps";
  EXPECT_TRUE(minus_disturbed) << "both histories are clean at the table's value less 5 ps";
}
