// The calculator's graph, delays, arrivals and checks (architecture §7.2, §7.4, §8.3, §8.4):
// the hand calculation, OpenSTA's slew rule and clock-edge relations, the `when` groups of
// sg13g2_sdfbbp_1, and worst-slack selection on unequal values in both orders.
#include <gtest/gtest.h>

#include <cmath>

#include "common/error.h"
#include "sta/timer.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::sta;
using arcdelay::testing::error_of;
using arcdelay::testing::project_file;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

constexpr double kTenthPs = 1e-4;  // ns

std::unique_ptr<Timing> time_case(const std::string& folder, const std::string& design, const std::string& library) {
  const std::string base = project_file("tests/cases/sta/" + folder + design);
  return time_design(project_file(library), base + ".v", design, base + ".sdc");
}

const std::string kHandLib = "tests/cases/sta/hand/hand.lib";

// The data arrival at a pin under the tag of clk's rising edge, late analysis.
double arrival(const Timing& t, const std::string& pin, int edge) {
  const int node = t.graph.node(pin);
  for (const TagArrivals& ta : t.arrivals.nodes.at(node)) {
    const Tag& tag = t.arrivals.tags[ta.tag];
    if (!tag.clock_path && tag.clock == 0 && tag.edge == kRise) return ta.at[edge][kLate].time;
  }
  ADD_FAILURE() << "no data arrival at " << pin;
  return NAN;
}

double slew(const Timing& t, const std::string& pin, int edge, int mode = kLate) {
  return t.delays.slew.at(t.graph.node(pin))[edge][mode];
}

const EndpointResult& endpoint(const Timing& t, const std::string& name) {
  for (const EndpointResult& e : t.result.endpoints)
    if (e.name == name) return e;
  throw Error("no endpoint " + name);
}

CheckResult result(const std::string& endpoint, double slack, int edge) {
  CheckResult r;
  r.endpoint = endpoint;
  r.slack = slack;
  r.data_edge = edge;
  return r;
}

Clock clock(const std::string& name, double period, double rise, double fall) {
  Clock c;
  c.name = name;
  c.period = period;
  c.rise = rise;
  c.fall = fall;
  return c;
}

}  // namespace

// tests/cases/sta/hand: f1 (hand_dff) -> i1, i2, i3 (hand_inv) -> f2 (hand_dff), clk period
// 0.5 ns, propagated from the port with a 30 ps slew and no cells, so both clock pins see clk's
// edges at 0 with slew 0.030. Loads: f1/Q, i1/Y and i2/Y drive one hand_inv A (0.002 pF), i3/Y
// drives f2/D (0.0015 pF), f2/Q drives dout (set_load 0.006).
//
// Every lookup is eq. (L1) of src/liberty/lookup.h on the 3 x 3 tables of hand.lib, slew axis
// {0.01, 0.05, 0.2} ns, load axis {0.001, 0.004, 0.012} pF, constraint axes {0.01, 0.05, 0.2}
// ns; t on the slew (or data slew) axis, u on the load (or clock slew) axis, corners v00 v01 v10
// v11, all in ps.
//
//  f1 CLK->Q at (30 ps, 0.002 pF): t = 0.5, u = 1/3 in the first intervals
//    cell_rise       120 132 128 141  ->  128.1667     rise_transition 14 30 15 31  ->  19.8333
//    cell_fall       105 115 112 123  ->  112.0000     fall_transition 11 24 12 25  ->  15.8333
//  The late path ending in D fall: Q rise -> i1/Y fall -> i2/Y rise -> i3/Y fall
//    i1 at (19.8333, 0.002): t = 0.245833, u = 1/3; cell_fall 8 16 13 22 -> 11.9778, fall_transition
//       9 21 16 26 -> 14.5569; i1/Y fall at 128.1667 + 11.9778 = 140.1444
//    i2 at (14.5569, 0.002): t = 0.113924; cell_rise 10 20 16 27 -> 14.0548, rise_transition
//       12 28 20 34 -> 18.1688; i2/Y rise at 154.1993
//    i3 at (18.1688, 0.0015): t = 0.204219, u = 1/6; cell_fall -> 10.3885, fall_transition ->
//       12.3615; i3/Y and f2/D fall at 164.5878
//  The path ending in D rise: Q fall -> i1/Y rise -> i2/Y fall -> i3/Y rise
//    i1 at (15.8333, 0.002): t = 0.145833; cell_rise -> 14.2569, rise_transition -> 18.4028;
//       i1/Y rise at 126.2569
//    i2 at (18.4028, 0.002): t = 0.210069; cell_fall -> 11.7870, fall_transition -> 14.3304;
//       i2/Y fall at 138.0439
//    i3 at (14.3304, 0.0015): t = 0.108261, u = 1/6; cell_rise -> 12.3343, rise_transition ->
//       15.4967; i3/Y and f2/D rise at 150.3783
//  f2/D setup_rising, capture at 500, clock slew 30 (u = 0.5 on the clock axis):
//    fall at D slew 12.3615: t = 0.059037; fall_constraint 80 70 92 83 -> 75.7380;
//      slack 500 - 75.7380 - 164.5878 = 259.6743
//    rise at D slew 15.4967: t = 0.137417; rise_constraint 60 52 71 63 -> 57.5116;
//      slack 500 - 57.5116 - 150.3783 = 292.1102; worst: fall, 259.6743
//  f2/D hold_rising, capture at 0:
//    fall: fall_constraint -15 -6 -24 -14 -> -11.0018; slack 164.5878 + 11.0018 = 175.5896
//    rise: rise_constraint -20 -12 -28 -19 -> -17.0306; slack 150.3783 + 17.0306 = 167.4089;
//      worst: rise, 167.4089
//  f1/D from din, input delay 200, slew 40 (t = 0.75): setup rise 64.25, fall 84.375, slacks
//    235.75 and 215.625 (worst fall); hold rise -21.625, fall -16.875, slacks 221.625 and
//    216.875 (worst fall)
//  f2 CLK->Q into dout at (30, 0.006): u = 0.25 in the second load interval;
//    cell_rise 132 160 141 170 -> 143.625, rise_transition 30 72 31 73 -> 41.0;
//    cell_fall 115 138 123 147 -> 124.875, fall_transition 24 58 25 59 -> 33.0
//  dout, output delay 250: setup slack 500 - 250 - 143.625 = 106.375 (rise; fall 125.125);
//    hold slack 124.875 + 250 = 374.875 (fall; rise 393.625)
TEST(StaHand, FlipFlopThreeInvertersFlipFlop) {
  const auto t = time_case("hand/", "hand_path", kHandLib);
  const Timing& h = *t;
  const struct {
    const char* pin;
    int edge;
    double arrival_ps, slew_ps;
  } expected[] = {
      {"f1/Q", kRise, 128.1667, 19.8333}, {"f1/Q", kFall, 112.0000, 15.8333},
      {"i1/Y", kFall, 140.1444, 14.5569}, {"i1/Y", kRise, 126.2569, 18.4028},
      {"i2/Y", kRise, 154.1993, 18.1688}, {"i2/Y", kFall, 138.0439, 14.3304},
      {"i3/Y", kFall, 164.5878, 12.3615}, {"i3/Y", kRise, 150.3783, 15.4967},
      {"f2/D", kFall, 164.5878, 12.3615}, {"f2/D", kRise, 150.3783, 15.4967},
      {"f2/Q", kRise, 143.6250, 41.0000}, {"f2/Q", kFall, 124.8750, 33.0000},
      {"dout", kRise, 143.6250, 41.0000}, {"dout", kFall, 124.8750, 33.0000},
  };
  for (const auto& e : expected) {
    EXPECT_NEAR(arrival(h, e.pin, e.edge), e.arrival_ps / 1000, kTenthPs) << e.pin << " " << transition_name(e.edge);
    EXPECT_NEAR(slew(h, e.pin, e.edge), e.slew_ps / 1000, kTenthPs) << e.pin << " " << transition_name(e.edge);
  }
  EXPECT_NEAR(slew(h, "f1/CLK", kRise), 0.030, kTenthPs);

  const EndpointResult& f2 = endpoint(h, "f2/D");
  EXPECT_NEAR(f2.setup->slack, 0.2596743, kTenthPs);
  EXPECT_EQ(f2.setup->data_edge, kFall);
  EXPECT_NEAR(f2.setup->margin, 0.0757380, kTenthPs);
  EXPECT_NEAR(f2.hold->slack, 0.1674089, kTenthPs);
  EXPECT_EQ(f2.hold->data_edge, kRise);
  EXPECT_NEAR(f2.hold->margin, -0.0170306, kTenthPs);

  const EndpointResult& f1 = endpoint(h, "f1/D");
  EXPECT_NEAR(f1.setup->slack, 0.215625, kTenthPs);
  EXPECT_NEAR(f1.hold->slack, 0.216875, kTenthPs);
  const EndpointResult& dout = endpoint(h, "dout");
  EXPECT_NEAR(dout.setup->slack, 0.106375, kTenthPs);
  EXPECT_EQ(dout.setup->data_edge, kRise);
  EXPECT_NEAR(dout.hold->slack, 0.374875, kTenthPs);
  EXPECT_EQ(dout.hold->data_edge, kFall);

  // The path of f2/D's setup, pin by pin, ends at its arrival.
  const auto& path = f2.setup->path;
  ASSERT_EQ(path.size(), 9u);
  EXPECT_EQ(path.front().pin, "f1/CLK");
  EXPECT_EQ(path[1].pin, "f1/Q");
  EXPECT_NEAR(*path[1].load, 0.002, 1e-12);
  EXPECT_NEAR(path[3].delay, 0.0119778, kTenthPs);
  EXPECT_EQ(path.back().pin, "f2/D");
  EXPECT_NEAR(path.back().arrival, 0.1645878, kTenthPs);

  EXPECT_EQ(h.result.worst_setup->endpoint, "dout");
  EXPECT_EQ(h.result.worst_hold->endpoint, "f2/D");
  EXPECT_EQ(h.result.endpoints.front().name, "dout");
}

// hand_nand2 Y from a and b: OpenSTA keeps one slew a pin and edge, the largest of the arcs'
// for late analysis and the least for early, whichever arc carries the latest arrival. The two
// orders swap which input is late and which is slow.
TEST(StaSlew, OneSlewAPinTheLargestLateTheLeastEarlyInBothOrders) {
  const auto dir = scratch_folder("slew_rule");
  const std::string verilog = write_file(dir, "nand.v", R"(module nand_slew (a, b, y);
  input a, b;
  output y;
  hand_nand2 u1 (.A(a), .B(b), .Y(y));
endmodule
)");
  const char* orders[] = {
      "set_input_delay 0.3 -clock c a\nset_input_delay 0.1 -clock c b\n"
      "set_input_transition 0.02 a\nset_input_transition 0.15 b\n",
      "set_input_delay 0.1 -clock c a\nset_input_delay 0.3 -clock c b\n"
      "set_input_transition 0.15 a\nset_input_transition 0.02 b\n"};
  for (int order = 0; order < 2; ++order) {
    const std::string sdc = write_file(dir, "nand" + std::to_string(order) + ".sdc",
                                       std::string("create_clock -name c -period 2\n") + orders[order] +
                                           "set_output_delay 0 -clock c y\nset_load 0.003 y\n");
    const auto t = time_design(project_file(kHandLib), verilog, "nand_slew", sdc);
    const Graph& g = t->graph;
    const auto& cell = *g.instances.at(0).cell;
    const auto& a_fall = cell.timings.at(0).tables.at("fall_transition");
    const auto& b_fall = cell.timings.at(1).tables.at("fall_transition");
    const double via_a = arc_table(g, a_fall, order == 0 ? 0.02 : 0.15, 0.003);
    const double via_b = arc_table(g, b_fall, order == 0 ? 0.15 : 0.02, 0.003);
    ASSERT_NE(via_a, via_b);
    // The late arrival comes through a in the first order and through b in the second, while
    // the larger slew comes through the other pin.
    const double slow_pin = order == 0 ? via_b : via_a;
    EXPECT_GT(slow_pin, std::min(via_a, via_b));
    EXPECT_NEAR(slew(*t, "u1/Y", kFall, kLate), std::max(via_a, via_b), 1e-12) << order;
    EXPECT_NEAR(slew(*t, "u1/Y", kFall, kEarly), std::min(via_a, via_b), 1e-12) << order;

    const auto& path = endpoint(*t, "y").setup->path;
    EXPECT_EQ(path.front().pin, order == 0 ? "a" : "b") << order;
    const auto& early_path = endpoint(*t, "y").hold->path;
    EXPECT_EQ(early_path.front().pin, order == 0 ? "b" : "a") << order;
  }
}

// OpenSTA's relations, each with the times its report_checks prints (tests/cases/sta designs).
TEST(StaRelations, CaptureEdgesAsOpenStaPlacesThem) {
  const Clock clk2 = clock("clk", 2, 0, 1);
  Relations r = edge_relations(clk2, kRise, clk2, kRise);
  EXPECT_DOUBLE_EQ(r.setup.launch_time, 0);
  EXPECT_DOUBLE_EQ(r.setup.capture_time, 2);
  EXPECT_DOUBLE_EQ(r.hold.launch_time, 0);
  EXPECT_DOUBLE_EQ(r.hold.capture_time, 0);

  // ff_clocks: f1 launches on clk's rise and z is captured on its fall at 0.7: the hold check
  // launches one period later, at 1.6.
  const Clock clk = clock("clk", 1.6, 0, 0.7), vclk = clock("vclk", 2.4, 0, 1.2);
  r = edge_relations(clk, kRise, clk, kFall);
  EXPECT_DOUBLE_EQ(r.setup.capture_time, 0.7);
  EXPECT_DOUBLE_EQ(r.hold.launch_time, 1.6);
  EXPECT_EQ(r.hold.launch_cycle, 1);
  EXPECT_DOUBLE_EQ(r.hold.capture_time, 0.7);

  // Input a on vclk's fall into f1 on clk's rise: setup 1.2 -> 1.6, hold 3.6 -> 3.2.
  r = edge_relations(vclk, kFall, clk, kRise);
  EXPECT_NEAR(r.setup.launch_time, 1.2, 1e-12);
  EXPECT_NEAR(r.setup.capture_time, 1.6, 1e-12);
  EXPECT_NEAR(r.hold.launch_time, 3.6, 1e-12);
  EXPECT_NEAR(r.hold.capture_time, 3.2, 1e-12);

  // f2 launches on clk's fall into y on vclk's rise: the tightest setup is 2.3 -> 2.4.
  r = edge_relations(clk, kFall, vclk, kRise);
  EXPECT_NEAR(r.setup.launch_time, 2.3, 1e-12);
  EXPECT_NEAR(r.setup.capture_time, 2.4, 1e-12);
  EXPECT_NEAR(r.hold.launch_time, 0.7, 1e-12);
  EXPECT_NEAR(r.hold.capture_time, 0, 1e-12);
}

TEST(StaRelations, CommonPeriodWithinAThousandCyclesAndJustPast) {
  const Clock fast = clock("fast", 1, 0, 0.5);
  EXPECT_NO_THROW(edge_relations(clock("slow", 1000, 0, 500), kRise, fast, kRise));
  EXPECT_NE(error_of([&] { edge_relations(clock("slow", 1000.5, 0, 500), kRise, fast, kRise); })
                .find("clocks slow and fast: no common period"),
            std::string::npos);
}

TEST(StaOrdering, WorstSlackAcrossEndpointsInBothOrders) {
  const std::vector<CheckResult> ab = {result("a", 0.2, kRise), result("b", 0.1, kRise)};
  const std::vector<CheckResult> ba = {ab[1], ab[0]};
  EXPECT_EQ(worst_of(ab)->endpoint, "b");
  EXPECT_EQ(worst_of(ba)->endpoint, "b");
  EXPECT_EQ(worst_of({}), nullptr);

  EndpointResult a, b;
  a.name = "a";
  a.setup = result("a", 0.3, kRise);
  a.hold = result("a", 0.25, kRise);
  b.name = "b";
  b.setup = result("b", 0.4, kRise);
  b.hold = result("b", 0.05, kRise);
  for (auto endpoints : {std::vector<EndpointResult>{a, b}, std::vector<EndpointResult>{b, a}}) {
    order_endpoints(&endpoints);
    EXPECT_EQ(endpoints.front().name, "b");
    EXPECT_EQ(endpoints.back().name, "a");
  }
  EXPECT_DOUBLE_EQ(worst_slack(a), 0.25);
  EXPECT_DOUBLE_EQ(worst_slack(b), 0.05);
}

TEST(StaOrdering, WorstSlackAcrossRiseAndFallInBothOrders) {
  const std::vector<CheckResult> rise_first = {result("d", -0.02, kRise), result("d", -0.03, kFall)};
  const std::vector<CheckResult> fall_first = {rise_first[1], rise_first[0]};
  EXPECT_EQ(worst_of(rise_first)->data_edge, kFall);
  EXPECT_EQ(worst_of(fall_first)->data_edge, kFall);
  const std::vector<CheckResult> other = {result("d", 0.04, kFall), result("d", 0.01, kRise)};
  EXPECT_EQ(worst_of(other)->data_edge, kRise);
  EXPECT_EQ(worst_of({other[1], other[0]})->data_edge, kRise);
}

// sg13g2_sdfbbp_1's constraint groups carry `when` strings. OpenSTA switches a group off where
// the netlist's constants make its `when` false and checks every other group: with SCE tied low
// the SCD groups go (and SCE's own, SCE being constant); with SCE driven and SCD tied low only
// SCE's "!D&SCD" groups go.
TEST(StaWhen, ConstantsSwitchOffTheGroupsOpenStaSwitchesOff) {
  auto off = [](const Timing& t, const std::string& pin, const std::string& when) {
    for (const Check& c : t.graph.checks)
      if (t.graph.nodes[c.data].name == pin && c.timing->when == when && c.role == CheckRole::setup) return c.disabled;
    throw Error("no check " + pin + " when " + when);
  };
  const auto chain = time_case("", "ff_chain", "liberty/typ/arcdelay_typ.lib");
  EXPECT_FALSE(off(*chain, "f1/D", "!SCE&RESET_B&SET_B"));
  EXPECT_TRUE(off(*chain, "f1/SCD", "SCE&RESET_B&SET_B"));
  EXPECT_TRUE(off(*chain, "f1/SCE", "D&!SCD&RESET_B&SET_B"));

  const auto scan = time_case("", "ff_scan", "liberty/typ/arcdelay_typ.lib");
  EXPECT_FALSE(off(*scan, "f1/SCE", "D&!SCD&RESET_B&SET_B"));
  EXPECT_FALSE(off(*scan, "f1/SCE", "!D&SCD&RESET_B&SET_B"));
  EXPECT_FALSE(off(*scan, "f1/SCD", "SCE&RESET_B&SET_B"));
  EXPECT_FALSE(off(*scan, "f3/SCE", "D&!SCD&RESET_B&SET_B"));
  EXPECT_TRUE(off(*scan, "f3/SCE", "!D&SCD&RESET_B&SET_B"));
  const EndpointResult& f3 = endpoint(*scan, "f3/SCE");
  EXPECT_EQ(f3.hold->when, "D&!SCD&RESET_B&SET_B");
}

TEST(StaGraph, AnInstanceTheLibraryCannotTimeIsNamed) {
  const auto dir = scratch_folder("graph_cells");
  const std::string one_inverter = R"({"modules": {"top": {"ports": {"a": {"direction": "input", "bits": [2]}},
      "cells": {"u1": {"type": "CELL", "connections": {"A": [2], "Y": [3]}}}}}})";
  auto netlist = [&](const std::string& cell) {
    std::string json = one_inverter;
    json.replace(json.find("CELL"), 4, cell);
    return netlist_from_json(json, "top", "top.v");
  };
  const liberty::Library hand = liberty::read_library(project_file(kHandLib));
  EXPECT_NE(error_of([&] { build_graph(netlist("hand_buf"), hand); })
                .find("top.v: instance u1 (hand_buf): library " + hand.path + " has no cell hand_buf"),
            std::string::npos);

  const liberty::Library bare = liberty::read_library(write_file(dir, "no_timing.lib", R"(library (t) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (hand_inv) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
)"));
  EXPECT_NE(error_of([&] { build_graph(netlist("hand_inv"), bare); })
                .find("instance u1 (hand_inv): cell hand_inv has no timing groups"),
            std::string::npos);

  // Latches: an enable held constant, an enable of two pins, and a statetable that is not a
  // clock gate
  const liberty::Library typ = liberty::read_library(project_file("liberty/typ/arcdelay_typ.lib"));
  const std::string tied = R"({"modules": {"top": {"ports": {"d": {"direction": "input", "bits": [2]}},
      "cells": {"l1": {"type": "sg13g2_dlhq_1", "connections": {"GATE": ["1"], "D": [2], "Q": [3]}}}}}})";
  EXPECT_NE(error_of([&] { build_graph(netlist_from_json(tied, "top", "top.v"), typ); })
                .find("top.v: latch l1: enable l1/GATE is constant"),
            std::string::npos);
  const liberty::Library odd = liberty::read_library(write_file(dir, "odd.lib", R"(library (t) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (d) { variable_1 : input_net_transition; index_1 ("0.01, 0.2"); }
  cell (two_pin_latch) {
    latch (IQ, IQN) { enable : "GATE & EN"; data_in : "D"; }
    pin (GATE) { direction : input; capacitance : 0.002; }
    pin (EN) { direction : input; capacitance : 0.002; }
    pin (D) { direction : input; capacitance : 0.002; }
    pin (Q) { direction : output; function : "IQ";
      timing () { related_pin : "D"; timing_sense : positive_unate;
        cell_rise (d) { values ("0.1, 0.1"); } rise_transition (d) { values ("0.1, 0.1"); } } }
  }
  cell (table_cell) {
    statetable ("A", "S") { table : "L : - : L, H : - : H"; }
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "A";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (d) { values ("0.1, 0.1"); } rise_transition (d) { values ("0.1, 0.1"); } } }
  }
}
)"));
  const std::string two_pins = R"({"modules": {"top": {"ports": {"d": {"direction": "input", "bits": [2]}},
      "cells": {"l1": {"type": "two_pin_latch", "connections": {"GATE": [2], "EN": [2], "D": [2], "Q": [3]}}}}}})";
  EXPECT_NE(error_of([&] { build_graph(netlist_from_json(two_pins, "top", "top.v"), odd); })
                .find("instance l1 (two_pin_latch): latch enable \"GATE&EN\" is not one input pin or its inverse"),
            std::string::npos);
  EXPECT_NE(error_of([&] { build_graph(netlist("table_cell"), odd); })
                .find("instance u1 (table_cell): a statetable that is not a clock gate"),
            std::string::npos);
}

TEST(StaGraph, LoopsTwoDriversAndUnitsFail) {
  const liberty::Library hand = liberty::read_library(project_file(kHandLib));
  const std::string ring = R"({"modules": {"top": {"ports": {}, "cells": {
      "u1": {"type": "hand_inv", "connections": {"A": [2], "Y": [3]}},
      "u2": {"type": "hand_inv", "connections": {"A": [3], "Y": [2]}}}}}})";
  EXPECT_NE(error_of([&] { build_graph(netlist_from_json(ring, "top", "ring.v"), hand); }).find("ring.v: a loop of arcs through u"),
            std::string::npos);
  const std::string two = R"({"modules": {"top": {"ports": {"a": {"direction": "input", "bits": [2]}}, "cells": {
      "u1": {"type": "hand_inv", "connections": {"A": [2], "Y": [3]}},
      "u2": {"type": "hand_inv", "connections": {"A": [2], "Y": [3]}}}}}})";
  EXPECT_NE(error_of([&] { build_graph(netlist_from_json(two, "top", "two.v"), hand); }).find("has two drivers"),
            std::string::npos);

  const auto dir = scratch_folder("graph_units");
  const std::string ps = write_file(dir, "ps.lib", "library (t) {\n  time_unit : \"1ps\";\n  capacitive_load_unit (1,pf);\n}\n");
  EXPECT_NE(error_of([&] { build_graph(Netlist{}, liberty::read_library(ps)); }).find(ps + ":2: time_unit is \"1ps\""),
            std::string::npos);
}

// A propagated clock into both inputs of a NAND, straight and through two inverters, arrives
// early and late at different times: OpenSTA would remove the reconvergence pessimism; the
// calculator refuses rather than differ.
TEST(StaClocks, ReconvergentPropagatedClockFails) {
  const auto dir = scratch_folder("reconvergent");
  const std::string verilog = write_file(dir, "r.v", R"(module reconvergent (clk, d, q);
  input clk, d;
  output q;
  wire ck, ck_b, ck_d;
  hand_inv i1 (.A(clk), .Y(ck_b));
  hand_inv i2 (.A(ck_b), .Y(ck_d));
  hand_nand2 u1 (.A(clk), .B(ck_d), .Y(ck));
  hand_dff f1 (.CLK(ck), .D(d), .Q(q));
endmodule
)");
  const std::string sdc = write_file(dir, "r.sdc",
                                     "create_clock -name clk -period 1 [get_ports clk]\nset_propagated_clock clk\n"
                                     "set_input_delay 0.1 -clock clk d\n");
  EXPECT_NE(error_of([&] { time_design(project_file(kHandLib), verilog, "reconvergent", sdc); })
                .find("does not remove clock reconvergence pessimism"),
            std::string::npos);
}
