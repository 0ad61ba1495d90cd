// The calculator's latch hand cases (architecture §7.3, §8.3), held to 0.1 ps. `make sta-facts`
// runs these alone: the catching command of the planted fault borrow_closing_edge.
#include <gtest/gtest.h>

#include <cmath>

#include "common/error.h"
#include "sta/timer.h"
#include "sta_support.h"

using namespace arcdelay;
using namespace arcdelay::sta;
using arcdelay::testing::project_file;

namespace {

constexpr double kTenthPs = 1e-4;  // ns

std::unique_ptr<Timing> time_hand(const std::string& design) {
  const std::string base = project_file("tests/cases/sta/hand/" + design);
  return time_design(project_file("tests/cases/sta/hand/hand_latch.lib"), base + ".v", design, base + ".sdc");
}

const LatchRow& row(const Timing& t, const std::string& pin, int edge) {
  for (const LatchRow& r : t.result.latches)
    if (r.pin == pin && r.data_edge == edge) return r;
  throw Error("no latch row " + pin + " " + transition_name(edge));
}

const EndpointResult& endpoint(const Timing& t, const std::string& name) {
  for (const EndpointResult& e : t.result.endpoints)
    if (e.name == name) return e;
  throw Error("no endpoint " + name);
}

// The late arrival at a pin under the tag of clk's edge `clock_edge`.
double late_arrival(const Timing& t, const std::string& pin, int edge, int clock_edge) {
  for (const TagArrivals& ta : t.arrivals.nodes.at(t.graph.node(pin))) {
    const Tag& tag = t.arrivals.tags[ta.tag];
    if (!tag.clock_path && tag.edge == clock_edge && ta.at[edge][kLate].valid) return ta.at[edge][kLate].time;
  }
  ADD_FAILURE() << "no late arrival at " << pin << " under clk " << transition_name(clock_edge);
  return NAN;
}

void expect_row(const Timing& t, const std::string& pin, int edge, double arrival, double open, double close,
                double borrow, double largest, double slack) {
  const LatchRow& r = row(t, pin, edge);
  const std::string at = pin + " " + transition_name(edge);
  EXPECT_NEAR(r.arrival, arrival, kTenthPs) << at;
  EXPECT_NEAR(r.open, open, kTenthPs) << at;
  EXPECT_NEAR(r.close, close, kTenthPs) << at;
  EXPECT_NEAR(r.borrow, borrow, kTenthPs) << at << " borrow";
  EXPECT_NEAR(r.largest, largest, kTenthPs) << at << " largest borrow";
  EXPECT_NEAR(r.margin_left(), largest - borrow, kTenthPs) << at;
  EXPECT_NEAR(r.slack, slack, kTenthPs) << at << " slack";
}

}  // namespace

// tests/cases/sta/hand/two_latch on hand_latch.lib, whose tables are flat: hand_buf 100 ps
// rising and 120 ps falling; both latches EN->Q 150 ps and D->Q 100 ps, setup 50 ps (D rising)
// and 70 ps (D falling), hold 20 and 25 ps. clk: period 2 ns, rise 0, fall 1, ideal.
//
//  din at 0.2 (input delay) -> b1 -> l1/D: rise 0.300, fall 0.320.
//  l1 (hand_latch, open while clk is high), data launched by clk's rise at 0: the first closing
//    edge after it is the fall at 1.0 and the opening edge before that the rise at 0, the
//    launch itself. t_o = 0, t_c = 1.0.
//    rise: borrow 0.300 - 0 = 0.300, largest 1.0 - 0.050 - 0 = 0.950, left 0.650, slack 0.
//    fall: borrow 0.320, largest 0.930, left 0.610, slack 0.
//    l1/Q under clk's rise: max(t_o + 0.150, a_D + 0.100): rise 0.400, fall 0.420.
//  b2, b3 -> l2/D: rise 0.400 + 0.200 = 0.600, fall 0.420 + 0.240 = 0.660.
//  l2 (hand_latch_n, open while clk is low), data launched by clk's rise: the first closing
//    edge (rise) after 0 is 2.0 and the opening edge (fall) before it 1.0. Data comes before
//    it opens: borrow 0, slack t_o - a_D = 0.400 (rise), 0.340 (fall); largest 0.950, 0.930.
//    l2/Q from the enable alone, under clk's fall: 1.0 + 0.150 = 1.150.
//  dout, output delay 0.3, captured by clk's rise at 2.0: slack 1.700 - 1.150 = 0.550.
//  Holds at the closing edge one period before the setup's: l1/D against clk's fall at -1.0,
//    slack 0.300 - (-1.0 + 0.020) = 1.280 (rise; fall 1.295). l2/D against clk's rise at 0
//    with early data through l1's enable: rise 0.150 + 0.200 = 0.350, slack 0.330; fall
//    0.150 + 0.240 - 0.025 = 0.365.
//  The largest borrow of the design is l1/D fall, 0.320.
TEST(StaFacts, TwoLatchFirstBorrowsSecondDoesNot) {
  const auto t = time_hand("two_latch");
  expect_row(*t, "l1/D", kRise, 0.300, 0.0, 1.0, 0.300, 0.950, 0.0);
  expect_row(*t, "l1/D", kFall, 0.320, 0.0, 1.0, 0.320, 0.930, 0.0);
  expect_row(*t, "l2/D", kRise, 0.600, 1.0, 2.0, 0.0, 0.950, 0.400);
  expect_row(*t, "l2/D", kFall, 0.660, 1.0, 2.0, 0.0, 0.930, 0.340);

  EXPECT_NEAR(late_arrival(*t, "l1/Q", kRise, kRise), 0.400, kTenthPs);
  EXPECT_NEAR(late_arrival(*t, "l1/Q", kFall, kRise), 0.420, kTenthPs);
  EXPECT_NEAR(late_arrival(*t, "dout", kRise, kFall), 1.150, kTenthPs);
  EXPECT_NEAR(endpoint(*t, "dout").setup->slack, 0.550, kTenthPs);
  EXPECT_NEAR(endpoint(*t, "l1/D").hold->slack, 1.280, kTenthPs);
  EXPECT_NEAR(endpoint(*t, "l2/D").hold->slack, 0.330, kTenthPs);

  ASSERT_TRUE(t->result.largest_borrow);
  EXPECT_EQ(t->result.largest_borrow->pin, "l1/D");
  EXPECT_EQ(t->result.largest_borrow->data_edge, kFall);
  EXPECT_NEAR(t->result.largest_borrow->borrow, 0.320, kTenthPs);

  // The path out of l1 starts at its D, at the opening edge plus the time borrowed.
  const auto& path = endpoint(*t, "l2/D").setup->path;
  ASSERT_GE(path.size(), 2u);
  EXPECT_EQ(path[0].pin, "l1/D");
  EXPECT_NEAR(path[0].delay, 0.320, kTenthPs);
  EXPECT_EQ(path[1].pin, "l1/Q");
  EXPECT_NEAR(path[1].delay, 0.100, kTenthPs);
}

// The second review's case 1 on tests/cases/sta/hand/open_edge: four latches open while clk is
// low, t_o = 1.0 (clk's fall), t_c = 2.0, for data launched by clk's rise. Q takes the later of
// the enable path t_o + d(EN->Q) and the data path a_D + d(D->Q), whichever order the two
// delays come in.
//  la (EN->Q 150 ps, D->Q 100 ps), data 10 ps after opening at 1.010: borrow 0.010,
//    Q = max(1.150, 1.110) = 1.150, not 1.110.
//  lb (the same cell), data 10 ps before opening at 0.990: borrow 0, slack 0.010, Q = 1.150.
//  lc (EN->Q 100 ps, D->Q 150 ps), data at 1.010: Q = max(1.100, 1.160) = 1.160.
//  ld (the same cell), data at 0.990: borrow 0, Q = 1.100 from the enable alone.
//  Each Q is an output with output delay 0.3 against clk's rise at 2.0: slacks 0.550, 0.550,
//  0.540, 0.600.
TEST(StaFacts, QTakesTheLaterOfTheEnableAndDataPaths) {
  const auto t = time_hand("open_edge");
  const struct {
    const char* latch;
    double data, borrow, slack, q, output_slack;
  } expected[] = {
      {"la", 1.010, 0.010, 0.0, 1.150, 0.550},
      {"lb", 0.990, 0.0, 0.010, 1.150, 0.550},
      {"lc", 1.010, 0.010, 0.0, 1.160, 0.540},
      {"ld", 0.990, 0.0, 0.010, 1.100, 0.600},
  };
  for (const auto& e : expected) {
    const std::string latch = e.latch;
    for (int edge : {kRise, kFall}) {
      expect_row(*t, latch + "/D", edge, e.data, 1.0, 2.0, e.borrow, edge == kRise ? 0.950 : 0.930, e.slack);
      EXPECT_NEAR(late_arrival(*t, latch + "/Q", edge, kFall), e.q, kTenthPs) << latch;
    }
    const std::string output = "q" + latch.substr(1);
    EXPECT_NEAR(endpoint(*t, output).setup->slack, e.output_slack, kTenthPs) << output;
  }
  EXPECT_EQ(endpoint(*t, "qa").setup->path.front().pin, "la/GATE_N");
  EXPECT_EQ(endpoint(*t, "qc").setup->path.front().pin, "lc/D");
}

// tests/cases/sta/hand/late_data: hand_latch open from clk's rise at 0 to its fall at 1.0, data
// launched by that rise. The last time it can take data is t_c - t_su: 0.950 for a rising D,
// 0.930 for a falling one.
//  lj, data at 0.949: rise borrows 0.949 of 0.950, slack 0, Q = 0.949 + 0.100 = 1.049;
//    fall is past its limit: slack 0.930 - 0.949 = -0.019, borrow held to 0.930,
//    Q = 0.930 + 0.100 = 1.030.
//  lk, data at 0.951: rise slack -0.001, borrow 0.950, Q 1.050; fall slack -0.021, Q 1.030.
TEST(StaFacts, DataPastClosingLessSetupIsAViolation) {
  const auto t = time_hand("late_data");
  expect_row(*t, "lj/D", kRise, 0.949, 0.0, 1.0, 0.949, 0.950, 0.0);
  expect_row(*t, "lj/D", kFall, 0.949, 0.0, 1.0, 0.930, 0.930, -0.019);
  expect_row(*t, "lk/D", kRise, 0.951, 0.0, 1.0, 0.950, 0.950, -0.001);
  expect_row(*t, "lk/D", kFall, 0.951, 0.0, 1.0, 0.930, 0.930, -0.021);
  EXPECT_NEAR(late_arrival(*t, "lj/Q", kRise, kRise), 1.049, kTenthPs);
  EXPECT_NEAR(late_arrival(*t, "lj/Q", kFall, kRise), 1.030, kTenthPs);
  EXPECT_NEAR(late_arrival(*t, "lk/Q", kRise, kRise), 1.050, kTenthPs);
  EXPECT_NEAR(late_arrival(*t, "lk/Q", kFall, kRise), 1.030, kTenthPs);
  EXPECT_EQ(t->result.worst_setup->endpoint, "lk/D");
  EXPECT_NEAR(t->result.worst_setup->slack, -0.021, kTenthPs);
}
