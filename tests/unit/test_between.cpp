// The between-point sweep (src/char/between.h, eq. B1): the bound just past and just inside, the
// worst centre in both orders, the split choice and point, the added-points file and its garbled
// forms, a failed run, and two sweeps of sg13g2_inv_1 at typ against ngspice.
#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <filesystem>
#include <fstream>

#include <fmt/format.h>

#include "char/between.h"
#include "liberty/header.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"
#include "liberty/writer.h"
#include "spice/kit.h"

using namespace arcdelay;
using namespace arcdelay::chr;
using arcdelay::testing::error_of;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const liberty::Header& kit_header() {
  static const liberty::Header hdr = liberty::read_header(spice::kit_paths().typ_liberty);
  return hdr;
}

fs::path write_file(const std::string& name, const std::string& text) {
  const fs::path p = arcdelay::testing::test_run_root("between", name);
  fs::create_directories(p.parent_path());
  std::ofstream(p) << text;
  return p;
}

Centre centre(double use) {
  Centre c;
  c.use = use;
  return c;
}

}  // namespace

TEST(Between, BoundIsTwoAndAHalfPerCentOrOnePicosecond) {
  // 2.5 % of 200 ps is 5 ps: 4.99 ps inside, 5.01 ps past, either sign.
  EXPECT_LE(between_use(204.99e-12, 200e-12), 1.0);
  EXPECT_GT(between_use(205.01e-12, 200e-12), 1.0);
  EXPECT_GT(between_use(194.99e-12, 200e-12), 1.0);
  // 2.5 % of 20 ps is 0.5 ps, less than 1 ps: 0.99 ps inside, 1.01 ps past.
  EXPECT_LE(between_use(20.99e-12, 20e-12), 1.0);
  EXPECT_GT(between_use(21.01e-12, 20e-12), 1.0);
  // The bound is on the ngspice value, not on the table's.
  EXPECT_NEAR(between_allowed_s(100e-12), 2.5e-12, 1e-18);
  EXPECT_THROW(between_use(NAN, 20e-12), Error);
}

TEST(Between, WorstCentreInBothOrders) {
  const std::vector<Centre> a = {centre(0.4), centre(1.3), centre(0.9)};
  const std::vector<Centre> b = {centre(0.9), centre(1.3), centre(0.4)};
  const std::vector<Centre> c = {centre(1.3), centre(0.4)};
  const std::vector<Centre> d = {centre(0.4), centre(1.3)};
  for (const auto* v : {&a, &b, &c, &d}) EXPECT_DOUBLE_EQ(worst_centre(*v).use, 1.3);
  EXPECT_THROW(worst_centre({}), Error);
}

TEST(Between, CompareCentresJudgesEachEntryAtItsCentre) {
  // Library table on index_1 {0.1, 0.3, 0.7}, index_2 {0.01, 0.05}; values in ns, corners all
  // differ. Centres (0.2, 0.03) and (0.5, 0.03): the lookups are the four-corner means.
  const liberty::Table lib{"T", {0.1, 0.3, 0.7}, {0.01, 0.05}, {{0.10, 0.30}, {0.20, 0.50}, {0.40, 0.90}}};
  // Means: (0.1+0.3+0.2+0.5)/4 = 0.275, (0.2+0.5+0.4+0.9)/4 = 0.5.
  // Runs: 0.2812 ns (table 2.2 % low: inside), 0.4870 ns (table 2.67 % high: past).
  const liberty::Table run{"T", {0.2, 0.5}, {0.03}, {{0.2812}, {0.4870}}};
  const auto v = compare_centres("c", "c/Y/A/combinational", "cell_rise", lib, run);
  ASSERT_EQ(v.size(), 2u);
  EXPECT_NEAR(v[0].table_s, 0.275e-9, 1e-15);
  EXPECT_FALSE(v[0].miss);
  EXPECT_NEAR(v[1].table_s, 0.5e-9, 1e-15);
  EXPECT_TRUE(v[1].miss);
  EXPECT_EQ(v[1].i, 1u);
  EXPECT_EQ(v[1].j, 0u);
  // Runs on other points than the centres, and a run without a value, fail.
  const liberty::Table off{"T", {0.2, 0.45}, {0.03}, {{0.2812}, {0.4870}}};
  EXPECT_NE(error_of([&] { compare_centres("c", "a", "cell_rise", lib, off); }).find("not at the centres"), std::string::npos);
  const liberty::Table hole{"T", {0.2, 0.5}, {0.03}, {{0.2812}, {NAN}}};
  EXPECT_NE(error_of([&] { compare_centres("c", "a", "cell_rise", lib, hole); }).find("no run value"), std::string::npos);
}

TEST(Between, SplitChoiceTakesTheAxisThatCarriesTheError) {
  auto s = choose_split(1.2, 0.1);
  EXPECT_TRUE(s.split_1);
  EXPECT_FALSE(s.split_2);
  s = choose_split(0.1, 1.2);
  EXPECT_FALSE(s.split_1);
  EXPECT_TRUE(s.split_2);
  s = choose_split(0.65, 5.0);  // the other axis under the bound stays
  EXPECT_FALSE(s.split_1);
  EXPECT_TRUE(s.split_2);
  s = choose_split(5.0, 0.65);
  EXPECT_TRUE(s.split_1);
  EXPECT_FALSE(s.split_2);
  s = choose_split(1.01, 5.0);  // both past the bound
  EXPECT_TRUE(s.split_1 && s.split_2);
  s = choose_split(5.0, 1.01);
  EXPECT_TRUE(s.split_1 && s.split_2);
  s = choose_split(0.99, 5.0);  // just inside
  EXPECT_FALSE(s.split_1);
  s = choose_split(0.3, 0.2);  // neither past: the larger
  EXPECT_TRUE(s.split_1);
  EXPECT_FALSE(s.split_2);
  s = choose_split(0.2, 0.3);
  EXPECT_FALSE(s.split_1);
  EXPECT_TRUE(s.split_2);
  EXPECT_THROW(choose_split(NAN, 0.2), Error);
}

TEST(Between, SplitPointsAreGeometricAndRounded) {
  // Use up to 3.2: two parts at the geometric mean of 1 and 23.4 fF, 4.837 fF: 4.8 fF.
  EXPECT_EQ(split_points(0.001, 0.0234, 1.3), std::vector<double>({0.0048}));
  EXPECT_EQ(split_points(0.001, 0.0234, 3.2), std::vector<double>({0.0048}));
  // Just past 3.2 (sqrt(3.21 / 0.8) > 2): three parts, 23.4^(1/3) = 2.86 and 8.18 fF.
  const auto three = split_points(0.001, 0.0234, 3.21);
  ASSERT_EQ(three.size(), 2u);
  EXPECT_NEAR(three[0], 0.0029, 1e-12);
  EXPECT_NEAR(three[1], 0.0082, 1e-12);
  // The slew axis's first interval: sqrt(0.0186 * 0.0966) = 0.0424 ns.
  EXPECT_EQ(split_points(0.0186, 0.0966, 0.5), std::vector<double>({0.042}));
  // A narrow interval keeps more digits to stay inside.
  const auto narrow = split_points(0.1, 0.1000001, 1.0);
  ASSERT_EQ(narrow.size(), 1u);
  EXPECT_GT(narrow[0], 0.1);
  EXPECT_LT(narrow[0], 0.1000001);
  EXPECT_THROW(split_points(0.2, 0.1, 1.0), Error);
  EXPECT_THROW(split_points(0.1, 0.2, NAN), Error);
}

TEST(Between, AddedPointsAreMergedWithTheKits) {
  const auto& hdr = kit_header();
  const auto& t = hdr.templates.at("TIMING_DELAY_7x7ds1");
  const auto& c = hdr.templates.at("CONSTRAINT_4x4");
  const auto f = write_file("grid_ok.toml",
                            "[TIMING_DELAY_7x7ds1]\nindex_1 = [0.0576]\nindex_2 = [0.0043, 0.0122]\n"
                            "[mpw_CONSTRAINT_4x4]\nindex_1 = [0.098]\n");
  const auto grids = read_index_points(f.string(), hdr);
  const auto& g = grids.at("TIMING_DELAY_7x7ds1");
  EXPECT_EQ(g.index_1.size(), t.index_1.size() + 1);
  EXPECT_EQ(g.index_2.size(), t.index_2.size() + 2);
  EXPECT_DOUBLE_EQ(g.index_1[1], 0.0576);
  EXPECT_DOUBLE_EQ(g.index_2[1], 0.0043);
  EXPECT_DOUBLE_EQ(g.index_2[2], 0.0122);
  EXPECT_DOUBLE_EQ(g.index_2[3], t.index_2[1]);
  // A template the file does not name keeps the kit's points; a one-axis template has no index_2.
  EXPECT_EQ(grids.at("CONSTRAINT_4x4").index_1, c.index_1);
  EXPECT_EQ(grids.at("CONSTRAINT_4x4").index_2, c.index_2);
  EXPECT_DOUBLE_EQ(grids.at("mpw_CONSTRAINT_4x4").index_1[1], 0.098);
  EXPECT_TRUE(grids.at("mpw_CONSTRAINT_4x4").index_2.empty());
  const auto none = write_file("grid_none.toml", "[TIMING_DELAY_7x7ds1]\nindex_1 = []\nindex_2 = []\n");
  EXPECT_EQ(read_index_points(none.string(), hdr).at("TIMING_DELAY_7x7ds1").index_2, t.index_2);
}

TEST(Between, GarbledAddedPointsFail) {
  const auto& hdr = kit_header();
  const std::vector<std::pair<std::string, std::string>> cases = {
      {"missing.toml", ""},
      {"garbled.toml", "[TIMING_DELAY_7x7ds1\nindex_1 = [0.05]\n"},
      {"outside.toml", "[TIMING_DELAY_7x7ds1]\nindex_1 = []\nindex_2 = [0.5]\n"},
      {"on_kit.toml", "[TIMING_DELAY_7x7ds1]\nindex_1 = [0.0966]\nindex_2 = []\n"},
      {"order.toml", "[TIMING_DELAY_7x7ds1]\nindex_1 = []\nindex_2 = [0.012, 0.004]\n"},
      {"word.toml", "[TIMING_DELAY_7x7ds1]\nindex_1 = [\"0.05\"]\nindex_2 = []\n"},
      {"key.toml", "[TIMING_DELAY_7x7ds1]\nindex_1 = []\nindex_2 = []\nindex_3 = []\n"},
      {"other.toml", "[nokit_TEMPLATE]\nindex_1 = []\nindex_2 = []\n"},
      {"no_axis.toml", "[TIMING_DELAY_7x7ds1]\nindex_1 = []\n"},
      {"mpw_two.toml", "[mpw_CONSTRAINT_4x4]\nindex_1 = []\nindex_2 = []\n"},
  };
  for (const auto& [name, text] : cases) {
    fs::path p = arcdelay::testing::test_run_root("between", name);
    if (name != "missing.toml") p = write_file(name, text);
    const std::string e = error_of([&] { read_index_points(p.string(), hdr); });
    EXPECT_NE(e.find(p.string()), std::string::npos) << name << ": " << e;
  }
}

TEST(Between, AFailedRunFailsTheSweepAndItsArcIsNotCompared) {
  const auto hdr = liberty::read_header(spice::kit_paths().typ_liberty);
  const std::string arc = "sg13g2_inv_1/Y/A/combinational";
  liberty::CellData lib;
  lib.cell = "sg13g2_inv_1";
  liberty::ArcTables at;
  at.key = {"sg13g2_inv_1", "Y", "A", "combinational", ""};
  for (const char* n : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
    at.tables[n] = {"TIMING_DELAY_7x7ds1", {0.1, 0.3}, {0.01, 0.05}, {{0.1, 0.3}, {0.2, 0.5}}};
  lib.arcs[at.key] = at;
  json store = {{"cell", "sg13g2_inv_1"}, {"vdd", 1.2}, {"index_1_ns", {0.2}}, {"index_2_pf", {0.03}},
                {"template", "TIMING_DELAY_7x7ds1"}, {"caps", json::object()}};
  json point = {{"job", "j"}, {"point", "0_0_s0"}, {"i", 0}, {"j", 0}, {"side", "-"}, {"ok", false},
                {"error", "build/run/j: point 0_0_s0: garbled value 'abc' for da"}};
  store["arcs"][arc] = {{"key", {{"cell", "sg13g2_inv_1"}, {"pin", "Y"}, {"related_pin", "A"},
                                 {"timing_type", "combinational"}, {"when", ""}}},
                        {"kind", "combinational"}, {"inverting", true}, {"points", {point}}};
  BetweenOptions opt;
  opt.corner = "typ";
  BetweenResult r;
  std::vector<TableSweep> tables;
  const auto failed = judge_cell(lib, store, hdr, {arc}, opt, &r, &tables);
  EXPECT_TRUE(failed.count(arc));
  EXPECT_TRUE(tables.empty());
  ASSERT_EQ(r.failures.size(), 1u);
  EXPECT_NE(r.failures[0].find("garbled value"), std::string::npos);

  // The same point run: four tables, one centre each.
  store["arcs"][arc]["points"][0] = {{"job", "j"}, {"point", "0_0_s0"}, {"i", 0}, {"j", 0}, {"side", "-"}, {"ok", true},
                                     {"values", {{"da", 0.29e-9}, {"sa", 0.30e-9}, {"db", 0.27e-9}, {"sb", 0.28e-9}}}};
  BetweenResult r2;
  tables.clear();
  EXPECT_TRUE(judge_cell(lib, store, hdr, {arc}, opt, &r2, &tables).empty());
  EXPECT_TRUE(r2.failures.empty());
  EXPECT_EQ(tables.size(), 4u);
}

// Two intervals of sg13g2_inv_1's committed typ tables, written as a 2 x 2 library and swept:
// index_1 (0.0966, 0.174) ns with index_2 (0.0234, 0.039) pF, and with the first load interval
// (0.001, 0.0234) pF, which misses by several per cent at its centre; the proposal there
// splits the load interval.
TEST(BetweenSpice, Inv1SweepOfTwoIntervals) {
  const auto kit = spice::kit_paths();
  const auto hdr = liberty::read_header(kit.typ_liberty);
  const std::string src = ARCDELAY_SOURCE_DIR;
  const auto sks = liberty::read_skeletons(src + "/cells", {"sg13g2_inv_1"});
  const auto typ = liberty::read_library_tables(src + "/liberty/typ/arcdelay_typ.lib").at("sg13g2_inv_1");
  // The library's entries at two slews and two loads of the kit's axes (points of every grid).
  auto at = [](const std::vector<double>& axis, double x) {
    for (size_t k = 0; k < axis.size(); ++k)
      if (std::fabs(axis[k] - x) < 1e-12) return k;
    ADD_FAILURE() << x << " is not a point of the library's axis";
    return size_t{0};
  };
  auto sub = [&](double x1a, double x1b, double x2a, double x2b) {
    liberty::CellData cd = typ;
    for (auto& [k, a] : cd.arcs)
      for (auto& [n, t] : a.tables) {
        const size_t i0 = at(t.index_1, x1a), i1 = at(t.index_1, x1b), j0 = at(t.index_2, x2a), j1 = at(t.index_2, x2b);
        liberty::Table s{t.template_name, {x1a, x1b}, {x2a, x2b},
                         {{t.values[i0][j0], t.values[i0][j1]}, {t.values[i1][j0], t.values[i1][j1]}}};
        t = s;
      }
    std::vector<std::string> left;
    const std::string text = liberty::write_library(hdr, "between_test", {}, sks, {{cd.cell, cd}}, &left);
    EXPECT_TRUE(left.empty());
    return write_file(fmt::format("inv1_{}_{}.lib", x1a, x2a), text);
  };
  BetweenOptions opt;
  opt.corner = "typ";
  opt.workers = std::min(4, spice::default_workers());
  opt.build_dir = arcdelay::testing::test_run_root("between", "sweep").string();
  opt.propose = true;

  const auto inner = sweep_library(sub(0.0966, 0.174, 0.0234, 0.039).string(), sks, hdr, kit, opt);
  EXPECT_TRUE(inner.failures.empty());
  ASSERT_EQ(inner.tables.size(), 4u);
  EXPECT_EQ(inner.centres, 4);
  for (const auto& t : inner.tables) {
    const auto& c = t.centres.at(0);
    EXPECT_NEAR(c.x1, (0.0966 + 0.174) / 2, 1e-12);
    EXPECT_NEAR(c.x2, (0.0234 + 0.039) / 2, 1e-12);
    // The run lies near the table: a swapped axis, edge or a factor of 2 would be far off.
    EXPECT_LT(std::fabs(c.table_s - c.spice_s) / c.spice_s, 0.05) << t.table;
  }

  const auto first = sweep_library(sub(0.0966, 0.174, 0.001, 0.0234).string(), sks, hdr, kit, opt);
  EXPECT_TRUE(first.failures.empty());
  EXPECT_GT(first.misses, 0);
  ASSERT_FALSE(first.propose_2_pf.empty());
  EXPECT_LT(first.propose_2_pf.front(), 0.0234);
  EXPECT_GT(first.propose_2_pf.front(), 0.001);
}
