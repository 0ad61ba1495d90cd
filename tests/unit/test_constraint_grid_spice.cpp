// Constraint tables at 1.8 ns, between the grid's rows 1.263 and 2.5074 ns, on direct benches.
#include <gtest/gtest.h>

#include <cstdio>

#include "direct_support.h"

using namespace arcdelay;
using namespace arcdelay::testing;

namespace {

constexpr double kSlew = 1.8e-9;

// Step bound 0.9 ps, so that neither ramp (3 ns, 50 ps) is a whole number of steps.
constexpr double kStep = 0.9e-12;

// The reference of "The characteriser as built", (C20), for a capture timed from the clock: the
// constrained ramp ends 300 ps before the clock's ramp starts. The bracket rule's clean end (662 ps
// here) lies well inside it.
double reference_separation() { return ramp_time(kSlew) + 300e-12; }

const char* const kLibrary = "liberty/typ/arcdelay_typ.lib";

struct SideState {
  bool d, scd, sce;
};

// sg13g2_sdfbbp_1 with SET_B low from t = 0 (Q = 1) and RESET_B = 1. SET_B is released at
// tc - sep and the clock edge at tc must store 0. From the operating point the clock stays low
// until tc; after the write pulse it first pulses with SET_B still low.
Transient set_recovery(const std::string& id, double sep, const SideState& s, bool write) {
  const double tt = ramp_time(kSlew), t_w = write ? 1.1e-9 : 0.2e-9;
  const Window w = setup_window(t_w, sep, tt, tt);
  Transient t;
  t.id = id;
  Drive clock = starts(false);
  if (write) clock.edge(0.225e-9, kWriteEdgeS).edge(0.675e-9, kWriteEdgeS);
  t.drives["CLK"] = clock.edge(w.tc, tt);
  t.drives["SET_B"] = starts(false).edge(w.tc - sep, tt);
  t.drives["RESET_B"] = held(true);
  t.drives["D"] = held(s.d);
  t.drives["SCD"] = held(s.scd);
  t.drives["SCE"] = held(s.sce);
  t.out = "Q";
  t.out_rises = false;
  t.from = "CLK";
  t.t_obs = t_w;
  t.t_stop = w.t_stop;
  t.step = kStep;
  return t;
}

// sg13g2_slgcp_1 from its operating point with CLK low and the enable latch open. `pin` rises at
// tc - sep with `other` low, and CLK rises at tc and stays high, so GCLK must follow it.
Transient gate_setup(const std::string& id, const std::string& pin, const std::string& other, double sep) {
  const double tt = ramp_time(kSlew), t_w = 0.2e-9;
  const Window w = setup_window(t_w, sep, tt, tt);
  Transient t;
  t.id = id;
  t.drives["CLK"] = starts(false).edge(w.tc, tt);
  t.drives[pin] = starts(false).edge(w.tc - sep, tt);
  t.drives[other] = held(false);
  t.out = "GCLK";
  t.out_rises = true;
  t.from = "CLK";
  t.t_obs = t_w;
  t.t_stop = w.t_stop;
  t.step = kStep;
  return t;
}

void check_gate(const std::string& pin, const std::string& other, const std::string& when) {
  const liberty::ArcKey key{"sg13g2_slgcp_1", pin, "CLK", "setup_rising", when};
  const double table = table_value(kLibrary, key, "rise_constraint", kSlew, kSlew);
  const auto run = run_direct(kit_cell("sg13g2_slgcp_1"),
                              {gate_setup("ref", pin, other, reference_separation()),
                               gate_setup("plus", pin, other, table + kBoundS), gate_setup("minus", pin, other, table - kBoundS)},
                              "slgcp_setup_" + pin);
  const Figures &ref = run.at("ref"), &plus = run.at("plus"), &minus = run.at("minus");
  std::printf("slgcp_1 %s setup_rising rise \"%s\" at (1.8, 1.8) ns, typ: table %.2f ps\n  reference at %.2f ps: %s\n"
              "  at %.2f ps: %s\n  at %.2f ps: %s\n  %d transients, ngspice CPU %.1f s\n",
              pin.c_str(), when.c_str(), table * 1e12, reference_separation() * 1e12,
              describe(ref, "GCLK", "CLK", ref.delay).c_str(), (table + kBoundS) * 1e12,
              describe(plus, "GCLK", "CLK", ref.delay).c_str(), (table - kBoundS) * 1e12,
              describe(minus, "GCLK", "CLK", ref.delay).c_str(), run.transients, run.cpu_s);
  ASSERT_TRUE(ref.reached()) << "the reference did not pass the clock";
  EXPECT_TRUE(plus.captured(ref.delay)) << pin << " setup is disturbed at the table's value plus 5 ps";
  EXPECT_FALSE(minus.captured(ref.delay)) << pin << " setup is clean at the table's value less 5 ps";
}

}  // namespace

// The table is the largest value over the side states that store 0 and both histories, so the
// cell must be clean in all of them at the table's value plus 5 ps and disturbed in one of them at
// the value less 5 ps.
TEST(ConstraintGrid, FlipFlopSetBRecovery) {
  const liberty::ArcKey key{"sg13g2_sdfbbp_1", "SET_B", "CLK", "recovery_rising", ""};
  const double table = table_value(kLibrary, key, "rise_constraint", kSlew, kSlew);
  const std::vector<SideState> sides = {{false, false, false}, {false, true, false}, {false, false, true}, {true, false, true}};
  auto name = [&](size_t i, bool write) { return fmt::format("s{}.{}", i, write ? "write" : "op"); };
  std::vector<Transient> runs;
  for (size_t i = 0; i < sides.size(); ++i)
    for (const bool write : {false, true}) {
      runs.push_back(set_recovery("ref." + name(i, write), reference_separation(), sides[i], write));
      runs.push_back(set_recovery("plus." + name(i, write), table + kBoundS, sides[i], write));
      runs.push_back(set_recovery("minus." + name(i, write), table - kBoundS, sides[i], write));
    }
  const auto run = run_direct(kit_cell("sg13g2_sdfbbp_1"), runs, "sdfbbp_set_b");

  std::printf("sdfbbp_1 SET_B recovery_rising rise at (1.8, 1.8) ns, typ: table %.2f ps, reference at %.2f ps\n",
              table * 1e12, reference_separation() * 1e12);
  bool plus_clean = true, minus_disturbed = false;
  for (size_t i = 0; i < sides.size(); ++i)
    for (const bool write : {false, true}) {
      const std::string n = name(i, write);
      const Figures &ref = run.at("ref." + n), &plus = run.at("plus." + n), &minus = run.at("minus." + n);
      std::printf("  D = %d, SCD = %d, SCE = %d, %s\n    reference: %s\n    at %.2f ps: %s\n    at %.2f ps: %s\n",
                  sides[i].d, sides[i].scd, sides[i].sce, write ? "after the write pulse" : "from the operating point",
                  describe(ref, "Q", "CLK", ref.delay).c_str(), (table + kBoundS) * 1e12,
                  describe(plus, "Q", "CLK", ref.delay).c_str(), (table - kBoundS) * 1e12,
                  describe(minus, "Q", "CLK", ref.delay).c_str());
      ASSERT_TRUE(ref.reached()) << n << ": the reference did not store 0";
      plus_clean = plus_clean && plus.captured(ref.delay);
      minus_disturbed = minus_disturbed || !minus.captured(ref.delay);
    }
  std::printf("  %d transients, ngspice CPU %.1f s\n", run.transients, run.cpu_s);
  EXPECT_TRUE(plus_clean) << "a side state or history is disturbed at the table's value plus 5 ps";
  EXPECT_TRUE(minus_disturbed) << "every side state and history is clean at the table's value less 5 ps";
}

TEST(ConstraintGrid, ClockGateGateSetup) { check_gate("GATE", "SCE", "!SCE"); }

TEST(ConstraintGrid, ClockGateSceSetup) { check_gate("SCE", "GATE", "!GATE"); }
