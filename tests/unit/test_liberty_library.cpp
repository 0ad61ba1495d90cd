// What the calculator reads of a Liberty library (src/liberty/library.h), and the three-valued
// evaluation of `when` conditions that switches constraint groups off.
#include <gtest/gtest.h>

#include "common/error.h"
#include "liberty/expr.h"
#include "liberty/library.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::liberty;
using arcdelay::testing::error_of;
using arcdelay::testing::project_file;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

const std::string kHead = R"(library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (d2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
)";

std::string library_with(const std::string& cells) { return kHead + cells + "}\n"; }

const std::string kTwoInputCell = R"(  cell (and2) {
    pin (A) { direction : input; capacitance : 0.001; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
        cell_rise (d2) { values ("1, 2", "3, 4"); }
        rise_transition (d2) { values ("5, 6", "7, 8"); }
      }
    }
  }
)";

}  // namespace

TEST(LibraryReader, HandLibraryCellsPinsStateAndTables) {
  const Library lib = read_library(project_file("tests/cases/sta/hand/hand.lib"));
  EXPECT_EQ(lib.name, "hand");
  EXPECT_EQ(lib.time_unit, "1ns");
  EXPECT_EQ(lib.capacitance_unit_value, 1);
  EXPECT_EQ(lib.capacitance_unit_name, "pf");
  EXPECT_EQ(lib.templates.at("constraint_3x3").variable_1, "constrained_pin_transition");

  const LibraryCell& dff = lib.cells.at("hand_dff");
  ASSERT_EQ(dff.state_groups.size(), 1u);
  EXPECT_EQ(dff.state_groups[0].kind, "ff");
  EXPECT_EQ(dff.state_groups[0].clocked_on, "CLK");
  EXPECT_TRUE(dff.pin("CLK")->clock);
  EXPECT_DOUBLE_EQ(*dff.pin("D")->capacitance, 0.0015);
  EXPECT_EQ(dff.pin("Q")->function, "IQ");
  ASSERT_EQ(dff.timings.size(), 3u);
  EXPECT_EQ(dff.timings[0].timing_type, "setup_rising");
  EXPECT_EQ(dff.timings[2].timing_sense, "non_unate");
  // The table takes its template's index; its two off-diagonal corners differ.
  const Table& rise = dff.timings[2].tables.at("cell_rise");
  EXPECT_EQ(rise.index_2, (std::vector<double>{0.001, 0.004, 0.012}));
  EXPECT_DOUBLE_EQ(rise.values[0][1], 0.132);
  EXPECT_DOUBLE_EQ(rise.values[1][0], 0.128);
}

TEST(LibraryReader, TheTypLibraryKeepsTheWhenOfEachScanGroup) {
  const Library lib = read_library(project_file("liberty/typ/arcdelay_typ.lib"));
  const LibraryCell& ff = lib.cells.at("sg13g2_sdfbbp_1");
  std::vector<std::string> sce_setup;
  for (const LibraryTiming& t : ff.timings)
    if (t.pin == "SCE" && t.timing_type == "setup_rising") sce_setup.push_back(t.when);
  EXPECT_EQ(sce_setup, (std::vector<std::string>{"D&!SCD&RESET_B&SET_B", "!D&SCD&RESET_B&SET_B"}));
  EXPECT_TRUE(lib.cells.at("sg13g2_lgcp_1").clock_gate);
}

TEST(LibraryReader, ARelatedPinListGivesATimingGroupEach) {
  const auto dir = scratch_folder("lib_related");
  const Library lib = read_library(write_file(dir, "and2.lib", library_with(kTwoInputCell)));
  const LibraryCell& cell = lib.cells.at("and2");
  ASSERT_EQ(cell.timings.size(), 2u);
  EXPECT_EQ(cell.timings[0].related_pin, "A");
  EXPECT_EQ(cell.timings[1].related_pin, "B");
  EXPECT_EQ(cell.timings[1].timing_type, "combinational");
}

TEST(LibraryReader, MissingOrGarbledLibraryFailsNamingTheFile) {
  const auto dir = scratch_folder("lib_bad");
  const std::string missing = (dir / "none.lib").string();
  EXPECT_NE(error_of([&] { read_library(missing); }).find(missing), std::string::npos);

  const std::string garbled = write_file(dir, "garbled.lib", library_with("  cell (x) {\n    pin (A) { direction : input\n"));
  EXPECT_NE(error_of([&] { read_library(garbled); }).find(garbled + ":"), std::string::npos);

  std::string bad_related = kTwoInputCell;
  bad_related.replace(bad_related.find("\"A B\""), 5, "\"A C\"");
  const std::string related = write_file(dir, "related.lib", library_with(bad_related));
  EXPECT_NE(error_of([&] { read_library(related); }).find("related_pin C is not a pin of cell and2"), std::string::npos);

  std::string unfit = kTwoInputCell;
  unfit.replace(unfit.find("\"1, 2\", \"3, 4\""), 14, "\"1, 2\"");
  const std::string short_table = write_file(dir, "short.lib", library_with(unfit));
  EXPECT_NE(error_of([&] { read_library(short_table); }).find(short_table + ":"), std::string::npos);

  std::string twice = kTwoInputCell;
  twice.replace(twice.find("\"A B\""), 5, "\"A A\"");
  const std::string two = write_file(dir, "twice.lib", library_with(twice));
  EXPECT_NE(error_of([&] { read_library(two); }).find("has two timing groups A/combinational"), std::string::npos);
}

TEST(LibraryExpr, ThreeValuedEvaluation) {
  const auto x = Logic::unknown, zero = Logic::zero, one = Logic::one;
  const Expr a_and_b = Expr::parse("A&B", "t"), a_or_b = Expr::parse("A|B", "t"), not_a = Expr::parse("!A", "t");
  EXPECT_EQ(a_and_b.eval3({{"A", zero}}), zero);
  EXPECT_EQ(a_and_b.eval3({{"B", zero}}), zero);
  EXPECT_EQ(a_and_b.eval3({{"A", one}}), x);
  EXPECT_EQ(a_and_b.eval3({{"A", one}, {"B", one}}), one);
  EXPECT_EQ(a_or_b.eval3({{"B", one}}), one);
  EXPECT_EQ(a_or_b.eval3({{"A", zero}}), x);
  EXPECT_EQ(a_or_b.eval3({{"A", zero}, {"B", zero}}), zero);
  EXPECT_EQ(not_a.eval3({}), x);
  EXPECT_EQ(not_a.eval3({{"A", one}}), zero);
  EXPECT_EQ(Expr::parse("A^B", "t").eval3({{"A", one}}), x);
  EXPECT_EQ(Expr::parse("A^B", "t").eval3({{"A", one}, {"B", one}}), zero);

  // sg13g2_sdfbbp_1's SCE group "!D&SCD": off where SCD is tied low, open where D and SCD are
  // driven, whatever RESET_B and SET_B are tied to.
  const Expr when = Expr::parse("!D&SCD&RESET_B&SET_B", "t");
  EXPECT_EQ(when.eval3({{"SCD", zero}, {"RESET_B", one}, {"SET_B", one}}), zero);
  EXPECT_EQ(when.eval3({{"RESET_B", one}, {"SET_B", one}}), x);
  EXPECT_EQ(when.eval3({{"D", x}, {"SCD", x}, {"RESET_B", one}, {"SET_B", one}}), x);
}
