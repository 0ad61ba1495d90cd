// Latches and clock gates in the calculator (architecture §7.2 to §7.4, §8.4): OpenSTA's latch
// relations, each held against `sta` run on the same files and by the facts that do not depend on
// the library's numbers; clock-gating checks and gated clocks; largest-borrow and worst-slack
// selection in both orders; latch loops.
#include <gtest/gtest.h>

#include "common/error.h"
#include "sta/latch.h"
#include "sta/opensta.h"
#include "sta/timer.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::sta;
using arcdelay::testing::clock_gate_pins;
using arcdelay::testing::error_of;
using arcdelay::testing::project_file;
using arcdelay::testing::run_opensta;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

constexpr double kTolerance = 0.0005;  // ns, OpenSTA against the calculator
const std::string kTypLib = "liberty/typ/arcdelay_typ.lib";

std::unique_ptr<Timing> time_case(const std::string& design) {
  const std::string base = project_file("tests/cases/sta/" + design);
  return time_design(project_file(kTypLib), base + ".v", design, base + ".sdc");
}

// OpenSTA's latch checks of a design, through sta/latch_checks.tcl.
OpenStaLatchChecks opensta_latches(const Timing& t, const std::string& design) {
  const auto [status, report] = run_opensta("latch_checks.tcl", project_file(kTypLib), design, clock_gate_pins(t.graph));
  if (status != 0) throw Error(design + ": sta failed:\n" + report);
  return read_opensta_latch_checks(report, design + " (OpenSTA)");
}

const LatchRow& row(const Timing& t, const std::string& pin, int edge) {
  for (const LatchRow& r : t.result.latches)
    if (r.pin == pin && r.data_edge == edge) return r;
  throw Error("no latch row " + pin + " " + transition_name(edge));
}

void expect_as_opensta(const LatchRow& ours, const OpenStaLatchChecks& theirs) {
  const std::string at = ours.pin + " " + transition_name(ours.data_edge);
  auto it = theirs.latches.find({ours.pin, ours.data_edge});
  ASSERT_NE(it, theirs.latches.end()) << at << ": OpenSTA reports no check";
  EXPECT_NEAR(ours.arrival, it->second.arrival, kTolerance) << at;
  EXPECT_NEAR(ours.borrow, it->second.borrow, kTolerance) << at;
  EXPECT_NEAR(ours.largest, it->second.largest, kTolerance) << at;
  EXPECT_NEAR(ours.slack, it->second.slack, kTolerance) << at;
}

// The clock's arrival at a pin on one edge, under the clock edge of that name at the source.
double clock_arrival(const Timing& t, const std::string& pin, int pin_edge, int source_edge) {
  for (const TagArrivals& ta : t.arrivals.nodes.at(t.graph.node(pin))) {
    const Tag& tag = t.arrivals.tags[ta.tag];
    if (tag.clock_path && tag.edge == source_edge && ta.at[pin_edge][kLate].valid) return ta.at[pin_edge][kLate].time;
  }
  throw Error("no clock arrival at " + pin);
}

Clock clock(const std::string& name, double period, double rise, double fall) {
  Clock c;
  c.name = name;
  c.period = period;
  c.rise = rise;
  c.fall = fall;
  return c;
}

LatchRow latch_row(const std::string& pin, double borrow) {
  LatchRow r;
  r.pin = pin;
  r.borrow = borrow;
  return r;
}

CheckResult latch_check(const std::string& endpoint, double slack, double borrow) {
  CheckResult r;
  r.endpoint = endpoint;
  r.slack = slack;
  r.latch = true;
  r.borrow = borrow;
  return r;
}

}  // namespace

// The first closing edge after the launch, and the opening edge just before it, on a 2 ns clock
// with its fall at 1 ns.
TEST(StaLatchRelations, OpeningAndClosingEdgesAfterTheLaunch) {
  const Clock clk = clock("clk", 2, 0, 1);
  // Open while high, data launched by the rise: opens at the launch itself.
  LatchRelation r = latch_relation(clk, kRise, clk, kRise);
  EXPECT_DOUBLE_EQ(r.open_time, 0);
  EXPECT_DOUBLE_EQ(r.close_time, 1);
  // Open while low, data launched by the fall: opens at that fall.
  r = latch_relation(clk, kFall, clk, kFall);
  EXPECT_DOUBLE_EQ(r.open_time, 1);
  EXPECT_DOUBLE_EQ(r.close_time, 2);
  // Open while low, data launched by the rise, which is also a closing edge: the next one.
  r = latch_relation(clk, kRise, clk, kFall);
  EXPECT_DOUBLE_EQ(r.open_time, 1);
  EXPECT_DOUBLE_EQ(r.close_time, 2);
  // Open while high, data launched by the fall: the next period.
  r = latch_relation(clk, kFall, clk, kRise);
  EXPECT_DOUBLE_EQ(r.open_time, 2);
  EXPECT_DOUBLE_EQ(r.close_time, 3);
  EXPECT_EQ(r.open_cycle, 1);
  // A waveform whose fall comes first in the period: open while low from 0.5 to 1.5.
  const Clock late_rise = clock("late", 2, 1.5, 0.5);
  r = latch_relation(late_rise, kFall, late_rise, kFall);
  EXPECT_DOUBLE_EQ(r.open_time, 0.5);
  EXPECT_DOUBLE_EQ(r.close_time, 1.5);
  r = latch_relation(late_rise, kRise, late_rise, kRise);
  EXPECT_DOUBLE_EQ(r.open_time, 1.5);
  EXPECT_DOUBLE_EQ(r.close_time, 2.5);
}

// Design review C1, first case (tests/cases/sta/latch_edges): a rise-launched sg13g2_sdfbbp_1
// through two sg13g2_inv_1 into sg13g2_dlhq_1 on the same 2 ns clock. The latch opens at the
// launch, t_o = 0, so D's arrival is all borrow; not t_o = 2 ns with no borrow.
TEST(StaLatchRelations, RiseLaunchedFlipFlopIntoDlhqOpensAtTheLaunch) {
  const auto t = time_case("latch_edges");
  const OpenStaLatchChecks theirs = opensta_latches(*t, "latch_edges");
  for (int edge : {kRise, kFall}) {
    const LatchRow& r = row(*t, "l1/D", edge);
    EXPECT_EQ(r.launch_edge, kRise);
    EXPECT_EQ(r.open, 0.0);
    EXPECT_EQ(r.close, 1.0);
    EXPECT_GT(r.borrow, 0.0);
    EXPECT_DOUBLE_EQ(r.borrow, r.arrival);
    EXPECT_EQ(r.slack, 0.0);
    expect_as_opensta(r, theirs);
  }
}

// C1, second case: an input launched with -clock_fall into sg13g2_dllrq_1, open while clk is
// low, opens at that same fall (t_o = 1 ns) and borrows.
TEST(StaLatchRelations, ClockFallInputIntoDllrqOpensAtTheSameFall) {
  const auto t = time_case("latch_edges");
  const OpenStaLatchChecks theirs = opensta_latches(*t, "latch_edges");
  for (int edge : {kRise, kFall}) {
    const LatchRow& r = row(*t, "l2/D", edge);
    EXPECT_EQ(r.launch_edge, kFall);
    EXPECT_EQ(r.open, 1.0);
    EXPECT_EQ(r.close, 2.0);
    EXPECT_GT(r.borrow, 0.0);
    EXPECT_NEAR(r.borrow, r.arrival - 1.0, 1e-12);
    expect_as_opensta(r, theirs);
  }
}

// C1, third case (tests/cases/sta/latch_gated, l3): a latch on lgcp_1's GCLK, clock propagated,
// whose data comes after t_c - t_su. It opens at the gated rise of the same period, carrying the
// clock gate's delay, and the data is a violation with the borrow held to its largest; not a
// borrow from the opening edge a period later.
TEST(StaLatchRelations, LateDataOnAGatedClockIsAViolationNotABorrowAPeriodLater) {
  const auto t = time_case("latch_gated");
  const OpenStaLatchChecks theirs = opensta_latches(*t, "latch_gated");
  const double gated_rise = clock_arrival(*t, "l3/GATE", kRise, kRise);
  const double gated_fall = clock_arrival(*t, "l3/GATE", kFall, kFall);
  EXPECT_GT(gated_rise, 0.0);
  for (int edge : {kRise, kFall}) {
    const LatchRow& r = row(*t, "l3/D", edge);
    EXPECT_DOUBLE_EQ(r.open, gated_rise);
    EXPECT_DOUBLE_EQ(r.close, gated_fall);
    EXPECT_LT(r.open, 0.6);
    EXPECT_GT(r.arrival, r.close - r.setup);
    EXPECT_LT(r.slack, 0.0);
    EXPECT_NEAR(r.slack, r.close - r.setup - r.arrival, 1e-12);
    EXPECT_DOUBLE_EQ(r.borrow, r.largest);
    expect_as_opensta(r, theirs);
  }
}

// The clock gates of latch_gated: each enable and test pin is a clock-gating check against the
// CLK rise that closes the enable latch, and each latch on a GCLK opens at the gated edge.
TEST(StaClockGating, EnableChecksAgainstClkAndLatchesOpenAtTheGatedEdge) {
  const auto t = time_case("latch_gated");
  std::vector<std::string> gates;
  for (const EndpointResult& e : t->result.endpoints)
    if (e.clock_gating) {
      gates.push_back(e.name);
      ASSERT_TRUE(e.setup && e.hold) << e.name;
      EXPECT_EQ(e.setup->check, "setup_rising");
      EXPECT_EQ(e.setup->capture_edge, kRise);
      EXPECT_DOUBLE_EQ(e.setup->capture_time, 1.2);
      EXPECT_DOUBLE_EQ(e.hold->capture_time, 0.0);
      EXPECT_TRUE(e.setup->clock_gating && e.hold->clock_gating);
    }
  std::sort(gates.begin(), gates.end());
  EXPECT_EQ(gates, (std::vector<std::string>{"g1/GATE", "g2/GATE", "g2/SCE"}));

  // l1 on g1's GCLK, l4 on g2's; l5 on g2's GCLK through an inverter opens at its fall.
  const double g1 = clock_arrival(*t, "g1/GCLK", kRise, kRise), g2 = clock_arrival(*t, "g2/GCLK", kRise, kRise);
  EXPECT_GT(g1, 0.0);
  EXPECT_DOUBLE_EQ(row(*t, "l1/D", kRise).open, g1);
  EXPECT_DOUBLE_EQ(row(*t, "l4/D", kRise).open, g2);
  EXPECT_DOUBLE_EQ(row(*t, "l5/D", kRise).open, clock_arrival(*t, "l5/GATE", kRise, kFall));
  EXPECT_GT(row(*t, "l5/D", kRise).open, 0.6);
}

TEST(StaOrdering, LargestBorrowInBothOrders) {
  const std::vector<LatchRow> small_first = {latch_row("l1/D", 0.12), latch_row("l2/D", 0.31)};
  const std::vector<LatchRow> large_first = {small_first[1], small_first[0]};
  EXPECT_EQ(largest_borrow_of(small_first)->pin, "l2/D");
  EXPECT_EQ(largest_borrow_of(large_first)->pin, "l2/D");
  EXPECT_EQ(largest_borrow_of({}), nullptr);
  const std::vector<LatchRow> equal = {latch_row("l1/D", 0.2), latch_row("l2/D", 0.2)};
  EXPECT_EQ(largest_borrow_of(equal)->pin, "l1/D");
}

// Latch checks that borrow all have slack 0; OpenSTA takes the one of the larger borrow. A
// violation still comes before any borrow.
TEST(StaOrdering, WorstSlackThenLargestBorrowInBothOrders) {
  const std::vector<CheckResult> borrowing = {latch_check("l1/D", 0, 0.18), latch_check("l1/D", 0, 0.27)};
  EXPECT_DOUBLE_EQ(worst_of(borrowing)->borrow, 0.27);
  EXPECT_DOUBLE_EQ(worst_of({borrowing[1], borrowing[0]})->borrow, 0.27);
  const std::vector<CheckResult> violating = {latch_check("l1/D", 0, 0.4), latch_check("l1/D", -0.002, 0.35)};
  EXPECT_DOUBLE_EQ(worst_of(violating)->slack, -0.002);
  EXPECT_DOUBLE_EQ(worst_of({violating[1], violating[0]})->slack, -0.002);
}

// hand_latch.lib: l1 (open while clk is high) -> ten buffers -> l2 (open while clk is low) ->
// one buffer -> l1. l2 borrows and l1 does not, so the loop settles:
//  l1/Q under clk's rise 0.150 (enable alone); l2/D rise 1.150, fall 0.150 + 1.200 = 1.350;
//  l2 opens at 1.0: borrow 0.150 and 0.350; l2/Q 1.250 and 1.450 under clk's fall;
//  l1/D rise 1.350, fall 1.570, launched by clk's fall: l1 opens at 2.0, slack 0.650 and 0.430.
TEST(StaLatchLoop, ALoopThatSettles) {
  const auto dir = scratch_folder("latch_loop");
  std::string buffers;
  for (int i = 0; i < 10; ++i)
    buffers += "  hand_buf b" + std::to_string(i) + " (.A(n" + std::to_string(i) + "), .Y(n" + std::to_string(i + 1) + "));\n";
  const std::string verilog = write_file(dir, "loop2.v", "module loop2 (clk, q);\n  input clk;\n  output q;\n"
                                                         "  wire n0, n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, back;\n"
                                                         "  hand_latch l1 (.GATE(clk), .D(back), .Q(n0));\n" +
                                                             buffers +
                                                             "  hand_latch_n l2 (.GATE_N(clk), .D(n10), .Q(q));\n"
                                                             "  hand_buf b10 (.A(q), .Y(back));\nendmodule\n");
  const std::string sdc = write_file(dir, "loop2.sdc", "create_clock -name clk -period 2 [get_ports clk]\n");
  const auto t = time_design(project_file("tests/cases/sta/hand/hand_latch.lib"), verilog, "loop2", sdc);
  EXPECT_TRUE(t->graph.latch_loops);
  EXPECT_NEAR(row(*t, "l2/D", kRise).borrow, 0.150, 1e-9);
  EXPECT_NEAR(row(*t, "l2/D", kFall).borrow, 0.350, 1e-9);
  EXPECT_NEAR(row(*t, "l1/D", kRise).borrow, 0.0, 1e-9);
  EXPECT_NEAR(row(*t, "l1/D", kRise).slack, 0.650, 1e-9);
  EXPECT_NEAR(row(*t, "l1/D", kFall).slack, 0.430, 1e-9);
  EXPECT_NEAR(row(*t, "l1/D", kRise).open, 2.0, 1e-12);
}

// One latch whose Q comes back to its D through a buffer on the clock edge that opened it: every
// pass moves Q by another 200 ps until the borrow reaches its largest, far past 1 + 1 passes.
TEST(StaLatchLoop, ALoopThatDoesNotSettleNamesItsLatch) {
  const auto dir = scratch_folder("latch_ring");
  const std::string verilog = write_file(dir, "ring.v", R"(module ring (clk, q);
  input clk;
  output q;
  wire back;
  hand_latch l7 (.GATE(clk), .D(back), .Q(q));
  hand_buf b1 (.A(q), .Y(back));
endmodule
)");
  const std::string sdc = write_file(dir, "ring.sdc", "create_clock -name clk -period 2 [get_ports clk]\n");
  EXPECT_EQ(error_of([&] { time_design(project_file("tests/cases/sta/hand/hand_latch.lib"), verilog, "ring", sdc); }),
            "a loop through latches l7 does not settle within 2 passes of the arrivals");
}
