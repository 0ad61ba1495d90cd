// Characterisation logic without ngspice: arc plans from the skeletons, the store's table
// building (slowest side state, failed points), the reproduction comparison, expressions.
#include <gtest/gtest.h>

#include <cmath>

#include "char/characterise.h"
#include "char/logic.h"
#include "char/reproduce.h"
#include "common/error.h"
#include "liberty/skeleton.h"

using namespace arcdelay;
using nlohmann::json;

namespace {

std::string cell_file(const std::string& c) { return std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + c + ".lib"; }

liberty::Header ns_pf_header() {
  liberty::Header h;
  h.time_unit = "1ns";
  h.capacitive_load_unit_value = 1;
  h.capacitive_load_unit_name = "pf";
  return h;
}

// A store of one arc on a 2x2 grid with two side states; `d` gives the delay "da" in
// seconds at (i, j, side); the other results are fixed.
json two_state_store(double (*d)(int, int, int), bool fail_one = false) {
  json pts = json::array();
  for (int s = 0; s < 2; ++s)
    for (int i = 0; i < 2; ++i)
      for (int j = 0; j < 2; ++j) {
        json e = {{"job", "j"}, {"point", "p"}, {"i", i}, {"j", j}, {"side", s ? "B=1" : "B=0"}};
        if (fail_one && s == 1 && i == 1 && j == 0) {
          e["ok"] = false;
          e["error"] = "run: point 1_0_s1: ngspice error at line 9";
        } else {
          e["ok"] = true;
          e["values"] = {{"da", d(i, j, s)}, {"sa", 20e-12 + s * 1e-12}, {"db", 30e-12}, {"sb", 40e-12}};
        }
        pts.push_back(e);
      }
  json arc = {{"key", {{"cell", "c"}, {"pin", "Y"}, {"related_pin", "A"}, {"timing_type", "combinational"}, {"when", ""}}},
              {"kind", "combinational"}, {"inverting", false}, {"points", pts}};
  return {{"cell", "c"}, {"vdd", 1.2}, {"index_1_ns", {0.01, 0.1}}, {"index_2_pf", {0.001, 0.01}},
          {"template", "T2x2"}, {"arcs", {{"c/Y/A/combinational", arc}}}, {"caps", json::object()}};
}

}  // namespace

TEST(CharPlan, InverterHasOneNegativeArc) {
  const auto p = chr::plan_arcs(liberty::read_skeleton(cell_file("sg13g2_inv_1")));
  ASSERT_EQ(p.size(), 1u);
  EXPECT_EQ(p[0].kind, "combinational");
  EXPECT_TRUE(p[0].inverting);
  ASSERT_EQ(p[0].side_states.size(), 1u);
  EXPECT_TRUE(p[0].side_states[0].empty());
}

TEST(CharPlan, LatchDataArcIsMeasuredTransparentAndGateArcOnItsOpeningEdge) {
  const auto p = chr::plan_arcs(liberty::read_skeleton(cell_file("sg13g2_dlhq_1")));
  ASSERT_EQ(p.size(), 2u);
  EXPECT_EQ(p[0].key.related_pin, "D");
  ASSERT_EQ(p[0].side_states.size(), 1u);
  EXPECT_TRUE(p[0].side_states[0].at("GATE"));  // only GATE = 1 passes D to Q
  EXPECT_FALSE(p[0].inverting);
  EXPECT_EQ(p[1].kind, "edge");
  EXPECT_EQ(p[1].data_pin, "D");
  EXPECT_TRUE(p[1].enable_active_high);
}

TEST(CharStore, SlowestSideStateIsTakenInBothOrders) {
  // Side state 1 slower at (0,0), side state 0 slower at (1,1): the table takes each maximum.
  auto d = [](int i, int j, int s) {
    if (i == 0 && j == 0) return s == 1 ? 50e-12 : 40e-12;
    if (i == 1 && j == 1) return s == 0 ? 70e-12 : 60e-12;
    return 10e-12;
  };
  std::vector<std::string> missing;
  const auto cd = chr::cell_data_from_store(two_state_store(d), ns_pf_header(), &missing);
  EXPECT_TRUE(missing.empty());
  const auto& t = cd.arcs.begin()->second.tables.at("cell_rise");
  EXPECT_NEAR(t.values[0][0], 0.050, 1e-12);
  EXPECT_NEAR(t.values[1][1], 0.070, 1e-12);
  EXPECT_NEAR(cd.arcs.begin()->second.tables.at("rise_transition").values[0][1], 0.021, 1e-12);
  // Non-inverting: input edge a (rise) gives cell_rise, edge b gives cell_fall.
  EXPECT_NEAR(cd.arcs.begin()->second.tables.at("cell_fall").values[0][0], 0.030, 1e-12);
}

TEST(CharStore, InvertingArcSwapsTheEdges) {
  auto d = [](int, int, int) { return 10e-12; };
  json st = two_state_store(d);
  st["arcs"]["c/Y/A/combinational"]["inverting"] = true;
  const auto cd = chr::cell_data_from_store(st, ns_pf_header(), nullptr);
  const auto& a = cd.arcs.begin()->second;
  EXPECT_NEAR(a.tables.at("cell_rise").values[0][0], 0.030, 1e-12);  // from edge b
  EXPECT_NEAR(a.tables.at("cell_fall").values[0][0], 0.010, 1e-12);  // from edge a
}

TEST(CharStore, OneFailedPointLeavesTheArcOutAndListsIt) {
  auto d = [](int, int, int) { return 10e-12; };
  std::vector<std::string> missing;
  const auto cd = chr::cell_data_from_store(two_state_store(d, true), ns_pf_header(), &missing);
  EXPECT_TRUE(cd.arcs.empty());
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_NE(missing[0].find("point (1, 0) failed"), std::string::npos);
  EXPECT_NE(missing[0].find("line 9"), std::string::npos);
}

TEST(CharStore, MissingPointLeavesTheArcOut) {
  auto d = [](int, int, int) { return 10e-12; };
  json st = two_state_store(d);
  auto& pts = st["arcs"]["c/Y/A/combinational"]["points"];
  json kept = json::array();
  for (const auto& e : pts)
    if (!(e["i"] == 0 && e["j"] == 1)) kept.push_back(e);
  pts = kept;
  std::vector<std::string> missing;
  const auto cd = chr::cell_data_from_store(st, ns_pf_header(), &missing);
  EXPECT_TRUE(cd.arcs.empty());
  ASSERT_EQ(missing.size(), 1u);
  EXPECT_NE(missing[0].find("not simulated"), std::string::npos);
}

TEST(CharStore, CapacitanceIsChargeOverSwingAndTakesTheLargest) {
  json st = two_state_store([](int, int, int) { return 1e-12; });
  // 1.2 V swing: 3.6 fC drawn on the rise is 3 fF; the larger edge and state is written.
  st["caps"]["A"] = {{"points", {{{"ok", true}, {"values", {{"qr", -3.6e-15}, {"qf", 3.0e-15}}}},
                                 {{"ok", true}, {"values", {{"qr", -3.0e-15}, {"qf", 4.2e-15}}}}}}};
  const auto cd = chr::cell_data_from_store(st, ns_pf_header(), nullptr);
  EXPECT_NEAR(cd.pin_cap_pf.at("A"), 0.0035, 1e-12);
  // A charge of the wrong sign (a swapped edge) is not a capacitance.
  st["caps"]["A"]["points"][0]["values"]["qr"] = 3.6e-15;
  std::vector<std::string> missing;
  const auto bad = chr::cell_data_from_store(st, ns_pf_header(), &missing);
  EXPECT_FALSE(bad.pin_cap_pf.count("A"));
  ASSERT_EQ(missing.size(), 1u);
}

namespace {
liberty::ArcTables one_value(double v) {
  liberty::ArcTables a;
  a.key = {"c", "Y", "A", "combinational", ""};
  a.tables["cell_rise"] = {"T", {0.01}, {0.001}, {{v}}};
  return a;
}
}  // namespace

TEST(Reproduce, PassesWithinOnePercentOrHalfAPicosecond) {
  // 100 ps: 1 % is 1 ps, so 0.99 ps off passes (within 1 %), 1.01 ps off fails.
  EXPECT_TRUE(chr::compare_arc(one_value(0.10099), one_value(0.100), 1e-9, 1, 0.5).failures.empty());
  EXPECT_EQ(chr::compare_arc(one_value(0.10101), one_value(0.100), 1e-9, 1, 0.5).failures.size(), 1u);
  // 10 ps: 0.5 ps is 5 %, so 0.49 ps passes and 0.51 ps fails; both signs.
  EXPECT_TRUE(chr::compare_arc(one_value(0.01049), one_value(0.010), 1e-9, 1, 0.5).failures.empty());
  EXPECT_EQ(chr::compare_arc(one_value(0.01051), one_value(0.010), 1e-9, 1, 0.5).failures.size(), 1u);
  EXPECT_EQ(chr::compare_arc(one_value(0.00949), one_value(0.010), 1e-9, 1, 0.5).failures.size(), 1u);
}

TEST(Reproduce, MissingTableOrOtherIndexFails) {
  auto c = one_value(0.1), f = one_value(0.1);
  f.tables.clear();
  EXPECT_EQ(chr::compare_arc(c, f, 1e-9, 1, 0.5).failures.size(), 1u);
  f = one_value(0.1);
  f.tables["cell_rise"].index_1.assign(1, 0.02);  // (= {0.02} drew a false -Warray-bounds from gcc 12)
  EXPECT_EQ(chr::compare_arc(c, f, 1e-9, 1, 0.5).failures.size(), 1u);
  liberty::ArcTables empty;
  EXPECT_EQ(chr::compare_arc(empty, f, 1e-9, 1, 0.5).failures.size(), 1u);
}

TEST(CharLogic, ExpressionsAndBooleanDifference) {
  const auto f = chr::Expr::parse("(D&!SCE)|(SCD&SCE)", "t");
  EXPECT_TRUE(f.eval({{"D", true}, {"SCE", false}, {"SCD", false}}));
  EXPECT_FALSE(f.eval({{"D", true}, {"SCE", true}, {"SCD", false}}));
  // SCE changes the next state only where D != SCD.
  EXPECT_TRUE(chr::sensitive(f, "SCE", {{"D", true}, {"SCD", false}}));
  EXPECT_FALSE(chr::sensitive(f, "SCE", {{"D", true}, {"SCD", true}}));
  EXPECT_TRUE(chr::Expr::parse("A B'", "t").eval({{"A", true}, {"B", false}}));
  EXPECT_TRUE(chr::Expr::parse("A+B*C", "t").eval({{"A", false}, {"B", true}, {"C", true}}));
  EXPECT_TRUE(chr::Expr::parse("A^B", "t").eval({{"A", false}, {"B", true}}));
}

TEST(CharLogic, GarbledExpressionsFail) {
  for (const char* bad : {"(A&B", "A&", "A$B", "", "1A"})
    EXPECT_THROW(chr::Expr::parse(bad, "t"), Error) << bad;
  EXPECT_THROW(chr::Expr::parse("A&B", "t").eval({{"A", true}}), Error);
}

TEST(CharLogic, SideStatesStopJustPastSixteenInputs) {
  std::vector<std::string> names;
  for (int k = 0; k < 16; ++k) names.push_back("I" + std::to_string(k));
  EXPECT_EQ(chr::all_assignments(names).size(), 65536u);
  names.push_back("I16");
  EXPECT_THROW(chr::all_assignments(names), Error);
}
