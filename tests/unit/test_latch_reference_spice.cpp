// Latch setup at the slowest ramps against a D->Q reference that is not pushed out, on direct benches.
#include <gtest/gtest.h>

#include <cstdio>

#include "direct_support.h"

using namespace arcdelay;
using namespace arcdelay::testing;

namespace {

constexpr double kSlew = 2.5074e-9;

// Step bound 0.9 ps, so that the 4.179 ns ramps are not a whole number of steps.
constexpr double kStep = 0.9e-12;

struct LatchSetup {
  std::string cell, enable;
  bool open_high;   // the enable's level while the latch is transparent
  bool data_rises;
  std::map<std::string, bool> side;
  std::string table, what;
};

// The latch is open from the operating point and closes at tc, and D moves at tc - sep.
Transient latch_setup(const LatchSetup& c, const std::string& id, double sep) {
  const double tt = ramp_time(kSlew), t_w = 0.2e-9;
  const Window w = setup_window(t_w, sep, tt, tt);
  Transient t;
  t.id = id;
  t.drives[c.enable] = starts(c.open_high).edge(w.tc, tt);
  t.drives["D"] = starts(!c.data_rises).edge(w.tc - sep, tt);
  for (const auto& [pin, high] : c.side) t.drives[pin] = held(high);
  t.out = "Q";
  t.out_rises = c.data_rises;
  t.from = "D";
  t.from_rises = c.data_rises;
  t.t_obs = t_w;
  t.t_stop = w.t_stop;
  t.step = kStep;
  return t;
}

// Q must end at D's new level with D->Q within 10 % of the reference's, where D's ramp ends
// 300 ps before the enable's ramp starts.
void check_latch(const LatchSetup& c, const liberty::ArcKey& key) {
  const double table = table_value("liberty/typ/arcdelay_typ.lib", key, c.table, kSlew, kSlew);
  const double tt = ramp_time(kSlew), reference = tt / 2 + tt / 2 + 300e-12;
  const auto run = run_direct(kit_cell(c.cell),
                              {latch_setup(c, "ref", reference), latch_setup(c, "plus", table + kBoundS),
                               latch_setup(c, "minus", table - kBoundS)},
                              c.cell);
  const Figures &ref = run.at("ref"), &plus = run.at("plus"), &minus = run.at("minus");
  std::printf("%s: table %.2f ps\n  reference at %.2f ps: %s\n  at %.2f ps: %s\n  at %.2f ps: %s\n"
              "  %d transients, ngspice CPU %.1f s\n",
              c.what.c_str(), table * 1e12, reference * 1e12, describe(ref, "Q", "D", ref.delay).c_str(),
              (table + kBoundS) * 1e12, describe(plus, "Q", "D", ref.delay).c_str(), (table - kBoundS) * 1e12,
              describe(minus, "Q", "D", ref.delay).c_str(), run.transients, run.cpu_s);
  ASSERT_TRUE(ref.reached()) << "the reference did not capture";
  EXPECT_TRUE(plus.captured(ref.delay)) << c.what << " is disturbed at the table's value plus 5 ps";
  EXPECT_FALSE(minus.captured(ref.delay)) << c.what << " is clean at the table's value less 5 ps";
}

}  // namespace

TEST(LatchReference, DlhqDSetupAtTheSlowestRamps) {
  const LatchSetup c{"sg13g2_dlhq_1", "GATE", true, true, {}, "rise_constraint",
                     "dlhq_1 D setup_falling rise at (2.5074, 2.5074) ns, typ"};
  check_latch(c, {"sg13g2_dlhq_1", "D", "GATE", "setup_falling", ""});
}

TEST(LatchReference, DllrqDSetupAtTheSlowestRamps) {
  const LatchSetup c{"sg13g2_dllrq_1", "GATE_N", false, false, {{"RESET_B", true}}, "fall_constraint",
                     "dllrq_1 D setup_rising fall \"RESET_B\" at (2.5074, 2.5074) ns, typ"};
  check_latch(c, {"sg13g2_dllrq_1", "D", "GATE_N", "setup_rising", "RESET_B"});
}
