// Characterisation logic without ngspice: arc plans from the skeletons, the store's table
// building (slowest side state, failed points), expressions.
#include <gtest/gtest.h>

#include <cmath>

#include "char/characterise.h"
#include "char/logic.h"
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

// A store of one arc on a 2x3 grid with two side states; `d` gives the delay "da" in
// seconds at (i, j, side). The other results differ at every point, by 3i + j ps, so that a
// transposed table cannot pass.
json two_state_store(double (*d)(int, int, int), bool fail_one = false) {
  json pts = json::array();
  for (int s = 0; s < 2; ++s)
    for (int i = 0; i < 2; ++i)
      for (int j = 0; j < 3; ++j) {
        json e = {{"job", "j"}, {"point", "p"}, {"i", i}, {"j", j}, {"side", s ? "B=1" : "B=0"}};
        if (fail_one && s == 1 && i == 1 && j == 0) {
          e["ok"] = false;
          e["error"] = "run: point 1_0_s1: ngspice error at line 9";
        } else {
          const double step = (3 * i + j) * 1e-12;
          e["ok"] = true;
          e["values"] = {{"da", d(i, j, s)}, {"sa", 20e-12 + step + s * 1e-12}, {"db", 30e-12 + step}, {"sb", 40e-12 + step}};
        }
        pts.push_back(e);
      }
  json arc = {{"key", {{"cell", "c"}, {"pin", "Y"}, {"related_pin", "A"}, {"timing_type", "combinational"}, {"when", ""}}},
              {"kind", "combinational"}, {"inverting", false}, {"points", pts}};
  return {{"cell", "c"}, {"vdd", 1.2}, {"index_1_ns", {0.01, 0.1}}, {"index_2_pf", {0.001, 0.01, 0.1}},
          {"template", "T2x3"}, {"arcs", {{"c/Y/A/combinational", arc}}}, {"caps", json::object()}};
}

// Both off-diagonal entries of a 2x3 table, in ns.
void expect_off_diagonal(const liberty::Table& t, double at_01, double at_10) {
  ASSERT_EQ(t.values.size(), 2u);
  ASSERT_EQ(t.values[0].size(), 3u);
  EXPECT_NEAR(t.values[0][1], at_01, 1e-12);
  EXPECT_NEAR(t.values[1][0], at_10, 1e-12);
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
  // Side 1 slower at (0,0), side 0 slower at (1,1); elsewhere 10 (1 + 3i + j) ps in both.
  auto d = [](int i, int j, int s) {
    const double base = 10e-12 * (1 + 3 * i + j);
    if (i == 0 && j == 0) return s == 1 ? base + 5e-12 : base;
    if (i == 1 && j == 1) return s == 0 ? base + 5e-12 : base;
    return base;
  };
  std::vector<std::string> missing;
  const auto cd = chr::cell_data_from_store(two_state_store(d), ns_pf_header(), &missing);
  EXPECT_TRUE(missing.empty());
  const auto& tables = cd.arcs.begin()->second.tables;
  const auto& t = tables.at("cell_rise");
  EXPECT_NEAR(t.values[0][0], 0.015, 1e-12);
  EXPECT_NEAR(t.values[1][1], 0.055, 1e-12);
  EXPECT_NEAR(t.values[1][2], 0.060, 1e-12);
  expect_off_diagonal(t, 0.020, 0.040);
  expect_off_diagonal(tables.at("rise_transition"), 0.022, 0.024);
  // Non-inverting: input edge a (rise) gives cell_rise, edge b gives cell_fall.
  expect_off_diagonal(tables.at("cell_fall"), 0.031, 0.033);
  expect_off_diagonal(tables.at("fall_transition"), 0.041, 0.043);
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
