// Hold against push-out of the clock's delay, on direct benches of the kit's cells.
#include <gtest/gtest.h>

#include <cstdio>

#include "char/unseen.h"
#include "direct_support.h"

using namespace arcdelay;
using namespace arcdelay::testing;

namespace {

constexpr double kSlew = 0.035e-9;

// Step bound 0.45 ps, so that neither ramp (58.3 ps, 50 ps) is a whole number of steps.
constexpr double kStep = 0.45e-12;

// sg13g2_sdfbbp_1 with SCE = SCD = 0 and RESET_B = SET_B = 1. A clock pulse first stores Q = 1
// with D high, then D falls, so the edge under test at tc must take Q to 0. D rises again at
// tc + sep. D's fall lies more than 1.1 ns before tc at every separation, to keep its own setup
// out of the delay.
Transient flipflop_hold(const std::string& id, double sep) {
  const double tt = ramp_time(kSlew), t_w = 2.0e-9;
  const Window w = hold_window(t_w, sep, tt, tt);
  Transient t;
  t.id = id;
  t.drives["CLK"] = starts(false).edge(0.225e-9, kWriteEdgeS).edge(0.675e-9, kWriteEdgeS).edge(w.tc, tt);
  t.drives["D"] = starts(true).edge(0.875e-9, kWriteEdgeS).edge(w.tc + sep, tt);
  t.drives["SCD"] = held(false);
  t.drives["SCE"] = held(false);
  t.drives["RESET_B"] = held(true);
  t.drives["SET_B"] = held(true);
  t.out = "Q";
  t.out_rises = false;
  t.from = "CLK";
  t.t_obs = t_w;
  t.t_stop = w.t_stop;
  t.step = kStep;
  return t;
}

// sg13g2_slgcp_1 from its operating point with CLK low, so the enable latch is open and takes
// `pin` high. CLK rises at tc and stays high, and `pin` falls at tc + sep with `other` held low.
Transient gate_hold(const std::string& id, const std::string& pin, const std::string& other, double sep) {
  const double tt = ramp_time(kSlew), t_w = 0.2e-9;
  const Window w = hold_window(t_w, sep, tt, tt);
  Transient t;
  t.id = id;
  t.drives["CLK"] = starts(false).edge(w.tc, tt);
  t.drives[pin] = starts(true).edge(w.tc + sep, tt);
  t.drives[other] = held(false);
  t.out = "GCLK";
  t.out_rises = true;
  t.from = "CLK";
  t.t_obs = t_w;
  t.t_stop = w.t_stop;
  t.step = kStep;
  t.whole_pulse = true;
  return t;
}

// The constrained edge's ramp starts 1 ns after the clock's ramp ends.
double far_separation() { return ramp_time(kSlew) + 1e-9; }

// Q must end at 0 V with CLK->Q within 10 % of the far run's: clean at the table's value plus the
// bound and disturbed at the value less it.
void check_flipflop(const DirectCell& cell, double table, const std::string& tag, const std::string& what) {
  const auto run = run_direct(cell,
                              {flipflop_hold("far", far_separation()), flipflop_hold("plus", table + kBoundS),
                               flipflop_hold("minus", table - kBoundS)},
                              tag);
  const Figures &far = run.at("far"), &plus = run.at("plus"), &minus = run.at("minus");
  std::printf("%s: table %.2f ps\n  far at %.2f ps: %s\n  at %.2f ps: %s\n  at %.2f ps: %s\n"
              "  %d transients, ngspice CPU %.1f s\n",
              what.c_str(), table * 1e12, far_separation() * 1e12, describe(far, "Q", "CLK", far.delay).c_str(),
              (table + kBoundS) * 1e12, describe(plus, "Q", "CLK", far.delay).c_str(), (table - kBoundS) * 1e12,
              describe(minus, "Q", "CLK", far.delay).c_str(), run.transients, run.cpu_s);
  ASSERT_TRUE(far.reached()) << "the far run did not store 0";
  EXPECT_TRUE(plus.captured(far.delay)) << what << " is disturbed at the table's value plus 5 ps";
  EXPECT_FALSE(minus.captured(far.delay)) << what << " is clean at the table's value less 5 ps";
}

// GCLK's pulse must be whole and CLK->GCLK within 10 % of the far run's.
void check_gate(const std::string& pin, const std::string& other, const std::string& when) {
  const liberty::ArcKey key{"sg13g2_slgcp_1", pin, "CLK", "hold_rising", when};
  const double table = table_value("liberty/typ/arcdelay_typ.lib", key, "fall_constraint", kSlew, kSlew);
  const auto run = run_direct(kit_cell("sg13g2_slgcp_1"),
                              {gate_hold("far", pin, other, far_separation()), gate_hold("plus", pin, other, table + kBoundS),
                               gate_hold("minus", pin, other, table - kBoundS)},
                              "slgcp_" + pin);
  const Figures &far = run.at("far"), &plus = run.at("plus"), &minus = run.at("minus");
  auto clean = [&](const Figures& f) { return f.whole() && f.captured(far.delay); };
  std::printf("slgcp_1 %s hold_rising fall \"%s\" at (0.035, 0.035) ns, typ: table %.2f ps\n  far at %.2f ps: %s\n"
              "  at %.2f ps: %s\n  at %.2f ps: %s\n  %d transients, ngspice CPU %.1f s\n",
              pin.c_str(), when.c_str(), table * 1e12, far_separation() * 1e12,
              describe(far, "GCLK", "CLK", far.delay).c_str(), (table + kBoundS) * 1e12,
              describe(plus, "GCLK", "CLK", far.delay).c_str(), (table - kBoundS) * 1e12,
              describe(minus, "GCLK", "CLK", far.delay).c_str(), run.transients, run.cpu_s);
  ASSERT_TRUE(far.reached() && far.whole()) << "the far run did not pass a whole clock pulse";
  EXPECT_TRUE(clean(plus)) << pin << " hold is disturbed at the table's value plus 5 ps";
  EXPECT_FALSE(clean(minus)) << pin << " hold is clean at the table's value less 5 ps";
}

const liberty::ArcKey kFlipFlopHold{"sg13g2_sdfbbp_1", "D", "CLK", "hold_rising", "!SCE&RESET_B&SET_B"};

}  // namespace

TEST(HoldPushOut, FlipFlopDAtTyp) {
  const double table = table_value("liberty/typ/arcdelay_typ.lib", kFlipFlopHold, "rise_constraint", kSlew, kSlew);
  check_flipflop(kit_cell("sg13g2_sdfbbp_1"), table, "sdfbbp_typ",
                 "sdfbbp_1 D hold_rising rise \"!SCE&RESET_B&SET_B\" SCD = 0 at (0.035, 0.035) ns, typ");
}

// The die library against die_a's true offsets, built into the series-gate twin. While
// signoff/pending lists the group as left out of that library (its model misses between index
// points), the row holds that the library lacks it and runs no bench.
TEST(HoldPushOut, FlipFlopDAtDieA) {
  const std::string lib = "liberty/die/arcdelay_die.lib";
  const auto left_out = chr::left_out_groups(std::string(ARCDELAY_SOURCE_DIR) + "/signoff/pending", "die");
  if (left_out.count(kFlipFlopHold.str())) {
    std::printf("%s: left out of %s (signoff/pending, project:leftout:die/...)\n", kFlipFlopHold.str().c_str(),
                lib.c_str());
    const auto cells = liberty::read_library_tables(std::string(ARCDELAY_SOURCE_DIR) + "/" + lib);
    const auto c = cells.find(kFlipFlopHold.cell);
    ASSERT_NE(c, cells.end()) << lib << " has no " << kFlipFlopHold.cell;
    EXPECT_EQ(c->second.arcs.count(kFlipFlopHold), 0u) << lib << " holds a group signoff/pending lists as left out";
    return;
  }
  const auto shift = die_truth("die_a");
  const double table = table_value(lib, kFlipFlopHold, "rise_constraint", kSlew, kSlew);
  check_flipflop(twin_cell("sg13g2_sdfbbp_1", shift), table, "sdfbbp_die",
                 fmt::format("sdfbbp_1 D hold_rising rise \"!SCE&RESET_B&SET_B\" SCD = 0 at (0.035, 0.035) ns, "
                             "die_a twin at ({:+.1f}, {:+.1f}) mV",
                             shift.dvth_p * 1e3, shift.dvth_n * 1e3));
}

TEST(HoldPushOut, ClockGateSce) { check_gate("SCE", "GATE", "!GATE"); }

TEST(HoldPushOut, ClockGateGate) { check_gate("GATE", "SCE", "!SCE"); }
