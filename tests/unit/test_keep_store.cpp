// keep_store_parts (characterise --keep): a re-run of some arcs keeps the rest of the store it
// replaces; stores of another cell, corner, supply, template, axes or offsets are refused.
#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include "char/characterise.h"
#include "common/error.h"
#include "test_support.h"

using namespace arcdelay;
using arcdelay::testing::error_of;
using nlohmann::json;

namespace {

json store(double cpu, const json& arcs, const json& cons, const json& caps) {
  return {{"cell", "nokitff"},
          {"corner", "die"},
          {"vdd", 1.2},
          {"template", "TIMING_DELAY_7x7ds1"},
          {"index_1_ns", {0.0186, 0.174}},
          {"index_2_pf", {0.001, 0.039}},
          {"shift_v", {{"dvth_p", 0.007355}, {"dvth_n", -0.012198}}},
          {"arcs", arcs},
          {"constraints", cons},
          {"caps", caps},
          {"cost", {{"delay", {{"cpu_s", cpu}}}}},
          {"cpu_seconds", cpu},
          {"jobs", 7}};
}

// A measured entry: a value and one point.
json e(int v) { return {{"v", v}, {"points", {1}}}; }

}  // namespace

TEST(KeepStore, ReRunArcsReplaceTheirOwnAndTheRestIsKept) {
  const json old = store(100.0, {{"A", e(1)}, {"B", e(2)}}, {{"S", e(3)}}, {{"D", 2.1e-15}, {"CLK", 3.7e-15}});
  // B re-run; C planned but not simulated (no points), as a store of an --arc run holds it.
  const json old_c = {{"v", 4}, {"points", {1, 2}}};
  json old2 = old;
  old2["arcs"]["C"] = old_c;
  const json fresh = store(10.0, {{"B", e(20)}, {"C", {{"v", 40}, {"points", json::array()}}}},
                           json::object(), {{"CLK", 3.8e-15}});
  EXPECT_EQ(chr::keep_store_parts(fresh, old2).at("arcs").at("C").at("v"), 4);
  const json out = chr::keep_store_parts(fresh, old);
  EXPECT_EQ(out.at("arcs").at("A").at("v"), 1);   // kept
  EXPECT_EQ(out.at("arcs").at("B").at("v"), 20);  // re-run: the fresh one
  EXPECT_EQ(out.at("arcs").at("C").at("v"), 40);  // not in old: the fresh entry stands
  EXPECT_EQ(out.at("constraints").at("S").at("v"), 3);
  EXPECT_DOUBLE_EQ(out.at("caps").at("CLK").get<double>(), 3.8e-15);
  EXPECT_DOUBLE_EQ(out.at("caps").at("D").get<double>(), 2.1e-15);
  EXPECT_DOUBLE_EQ(out.at("cpu_seconds").get<double>(), 10.0);  // the cost stays the re-run's
  EXPECT_EQ(out.at("kept").at("arcs"), json::array({"A"}));
  EXPECT_EQ(chr::keep_store_parts(fresh, old2).at("kept").at("arcs"), json::array({"A", "C"}));
  EXPECT_EQ(out.at("kept").at("constraints"), json::array({"S"}));
  EXPECT_EQ(out.at("kept").at("caps"), json::array({"D"}));
  EXPECT_DOUBLE_EQ(out.at("kept").at("from_cpu_seconds").get<double>(), 100.0);
  // The other way round: the old store's B is the one re-run.
  const json back = chr::keep_store_parts(old, fresh);
  EXPECT_EQ(back.at("arcs").at("B").at("v"), 2);
  EXPECT_EQ(back.at("kept").at("arcs"), json::array());
}

TEST(KeepStore, StoresOfAnotherPointOrGridAreRefused) {
  const json old = store(1.0, json::object(), json::object(), json::object());
  for (const char* k : {"cell", "corner", "vdd", "template", "index_1_ns", "index_2_pf", "shift_v"}) {
    json other = old;
    if (std::string(k) == "vdd") other[k] = 1.08;
    else if (std::string(k) == "shift_v") other[k]["dvth_p"] = 0.0;
    else if (std::string(k) == "index_1_ns" || std::string(k) == "index_2_pf") other[k][1] = 0.2;
    else other[k] = "nokit";
    EXPECT_NE(error_of([&] { chr::keep_store_parts(other, old); }).find(std::string("differ in '") + k + "'"),
              std::string::npos)
        << k;
    json missing = old;
    missing.erase(k);
    EXPECT_NE(error_of([&] { chr::keep_store_parts(old, missing); }).find("has no"), std::string::npos) << k;
  }
}
