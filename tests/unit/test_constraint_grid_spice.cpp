// Constraint tables between index points, on direct benches: the typ library at 1.8 ns, between
// the rows 1.263 and 2.5074 ns, and the die libraries at 0.88968 ns, between 0.51636 and 1.263 ns
// of their earlier grid, on the series-gate twins at each die's true offsets.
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
// at 1.8 ns) lies well inside it.
double reference_separation(double slew_x, double slew_r) {
  return (ramp_time(slew_x) + ramp_time(slew_r)) / 2 + 300e-12;
}

const char* const kLibrary = "liberty/typ/arcdelay_typ.lib";
const char* const kDieA = "liberty/die/arcdelay_die.lib";
const char* const kDieB = "liberty/die_b/arcdelay_die_b.lib";

// A library, its label and the slews of the point (s).
struct Point {
  std::string library, label;
  double slew_x = kSlew, slew_r = kSlew;
};

Point typ_point() { return {kLibrary, "typ", kSlew, kSlew}; }

DirectCell cell_at(const std::string& cell, const std::string& die) {
  return die.empty() ? kit_cell(cell) : twin_cell(cell, die_truth(die));
}

std::string point_label(const Point& pt, const std::string& die) {
  std::string s = fmt::format("at ({:.5g}, {:.5g}) ns, {}", pt.slew_x * 1e9, pt.slew_r * 1e9, pt.label);
  if (!die.empty()) {
    const auto sh = die_truth(die);
    s += fmt::format(" twin at ({:+.1f}, {:+.1f}) mV", sh.dvth_p * 1e3, sh.dvth_n * 1e3);
  }
  return s;
}

struct SideState {
  bool d, scd, sce;
};

// sg13g2_sdfbbp_1 with SET_B low from t = 0 (Q = 1) and RESET_B = 1. SET_B is released at
// tc - sep and the clock edge at tc must store 0. From the operating point the clock stays low
// until tc; after the write pulse it first pulses with SET_B still low.
Transient set_recovery(const std::string& id, double sep, const SideState& s, bool write, double slew_x,
                       double slew_r) {
  const double tx = ramp_time(slew_x), tr = ramp_time(slew_r), t_w = write ? 1.1e-9 : 0.2e-9;
  const Window w = setup_window(t_w, sep, tx, tr);
  Transient t;
  t.id = id;
  Drive clock = starts(false);
  if (write) clock.edge(0.225e-9, kWriteEdgeS).edge(0.675e-9, kWriteEdgeS);
  t.drives["CLK"] = clock.edge(w.tc, tr);
  t.drives["SET_B"] = starts(false).edge(w.tc - sep, tx);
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
Transient gate_setup(const std::string& id, const std::string& pin, const std::string& other, double sep,
                     double slew_x, double slew_r) {
  const double tx = ramp_time(slew_x), tr = ramp_time(slew_r), t_w = 0.2e-9;
  const Window w = setup_window(t_w, sep, tx, tr);
  Transient t;
  t.id = id;
  t.drives["CLK"] = starts(false).edge(w.tc, tr);
  t.drives[pin] = starts(false).edge(w.tc - sep, tx);
  t.drives[other] = held(false);
  t.out = "GCLK";
  t.out_rises = true;
  t.from = "CLK";
  t.t_obs = t_w;
  t.t_stop = w.t_stop;
  t.step = kStep;
  return t;
}

void check_gate(const std::string& pin, const std::string& other, const std::string& when, const Point& pt,
                const std::string& die = "") {
  const liberty::ArcKey key{"sg13g2_slgcp_1", pin, "CLK", "setup_rising", when};
  const double table = table_value(pt.library, key, "rise_constraint", pt.slew_x, pt.slew_r);
  const double ref_sep = reference_separation(pt.slew_x, pt.slew_r);
  auto trial = [&](const char* id, double sep) { return gate_setup(id, pin, other, sep, pt.slew_x, pt.slew_r); };
  const auto run = run_direct(cell_at("sg13g2_slgcp_1", die),
                              {trial("ref", ref_sep), trial("plus", table + kBoundS), trial("minus", table - kBoundS)},
                              "slgcp_setup_" + pin + (die.empty() ? "" : "_" + die));
  const Figures &ref = run.at("ref"), &plus = run.at("plus"), &minus = run.at("minus");
  std::printf("slgcp_1 %s setup_rising rise \"%s\" %s: table %.2f ps\n  reference at %.2f ps: %s\n"
              "  at %.2f ps: %s\n  at %.2f ps: %s\n  %d transients, ngspice CPU %.1f s\n",
              pin.c_str(), when.c_str(), point_label(pt, die).c_str(), table * 1e12, ref_sep * 1e12,
              describe(ref, "GCLK", "CLK", ref.delay).c_str(), (table + kBoundS) * 1e12,
              describe(plus, "GCLK", "CLK", ref.delay).c_str(), (table - kBoundS) * 1e12,
              describe(minus, "GCLK", "CLK", ref.delay).c_str(), run.transients, run.cpu_s);
  ASSERT_TRUE(ref.reached()) << "the reference did not pass the clock";
  EXPECT_TRUE(plus.captured(ref.delay)) << pin << " setup is disturbed at the table's value plus 5 ps";
  EXPECT_FALSE(minus.captured(ref.delay)) << pin << " setup is clean at the table's value less 5 ps";
}

// The table is the largest value over the side states that store 0 and both histories, so the
// cell must be clean in all of them at the table's value plus 5 ps and disturbed in one of them at
// the value less 5 ps.
void check_set_recovery(const Point& pt, const std::string& die = "") {
  const liberty::ArcKey key{"sg13g2_sdfbbp_1", "SET_B", "CLK", "recovery_rising", ""};
  const double table = table_value(pt.library, key, "rise_constraint", pt.slew_x, pt.slew_r);
  const double ref_sep = reference_separation(pt.slew_x, pt.slew_r);
  const std::vector<SideState> sides = {{false, false, false}, {false, true, false}, {false, false, true}, {true, false, true}};
  auto name = [&](size_t i, bool write) { return fmt::format("s{}.{}", i, write ? "write" : "op"); };
  std::vector<Transient> runs;
  for (size_t i = 0; i < sides.size(); ++i)
    for (const bool write : {false, true}) {
      auto trial = [&](const std::string& id, double sep) {
        return set_recovery(id + "." + name(i, write), sep, sides[i], write, pt.slew_x, pt.slew_r);
      };
      runs.push_back(trial("ref", ref_sep));
      runs.push_back(trial("plus", table + kBoundS));
      runs.push_back(trial("minus", table - kBoundS));
    }
  const auto run = run_direct(cell_at("sg13g2_sdfbbp_1", die), runs, "sdfbbp_set_b" + (die.empty() ? "" : "_" + die));

  std::printf("sdfbbp_1 SET_B recovery_rising rise %s: table %.2f ps, reference at %.2f ps\n",
              point_label(pt, die).c_str(), table * 1e12, ref_sep * 1e12);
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

// Where the die libraries' 6 x 6 tables missed: the middle of the kit's second constrained-slew
// interval, at a related slew between its first rows.
Point die_point(const char* library, const char* label, double slew_r) { return {library, label, 0.88968e-9, slew_r}; }

}  // namespace

TEST(ConstraintGrid, FlipFlopSetBRecovery) { check_set_recovery(typ_point()); }

TEST(ConstraintGrid, ClockGateGateSetup) { check_gate("GATE", "SCE", "!SCE", typ_point()); }

TEST(ConstraintGrid, ClockGateSceSetup) { check_gate("SCE", "GATE", "!GATE", typ_point()); }

TEST(ConstraintGrid, DieAFlipFlopSetBRecovery) { check_set_recovery(die_point(kDieA, "die_a", 0.34318e-9), "die_a"); }

TEST(ConstraintGrid, DieAClockGateSceSetup) {
  check_gate("SCE", "GATE", "!GATE", die_point(kDieA, "die_a", 0.0373e-9), "die_a");
}

TEST(ConstraintGrid, DieBClockGateSceSetup) {
  check_gate("SCE", "GATE", "!GATE", die_point(kDieB, "die_b", 0.0373e-9), "die_b");
}
