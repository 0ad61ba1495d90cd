// The skeleton sensitisation test of architecture §6.3: the committed skeletons pass; a when
// inverted, a when garbled, a when missing from a pair, a when on a statetable that the pin does
// not pass through, a when that admits an asserted clear or preset, and a skeleton without a
// data function each fail, naming the cell, pin and timing group; a when on recovery or removal
// is judged on the asynchronous pin; a skeleton that cannot be read and an empty folder fail the
// command.
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "char/sensitisation.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"

using namespace arcdelay;
using namespace arcdelay::chr;
namespace fs = std::filesystem;

namespace {

const std::string kCells = std::string(ARCDELAY_SOURCE_DIR) + "/cells";

// sg13g2_sdfbbp_1's stored next value, as the messages give it.
const std::string kStored = "clear \"!RESET_B\" ? 0 : preset \"!SET_B\" ? 1 : next_state \"(D&!SCE)|(SCD&SCE)\"";

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

std::string replace_all(std::string s, const std::string& a, const std::string& b) {
  for (size_t at = s.find(a); at != std::string::npos; at = s.find(a, at + b.size())) s.replace(at, a.size(), b);
  return s;
}

int temp_count = 0;

struct TempDir {
  fs::path dir = fs::temp_directory_path() /
                 ("arcdelay-sens-" + std::to_string(::getpid()) + "-" + std::to_string(temp_count++));
  TempDir() {
    fs::remove_all(dir);
    fs::create_directories(dir);
  }
  ~TempDir() { fs::remove_all(dir); }
  void write(const std::string& cell, const std::string& text) const { std::ofstream(dir / (cell + ".lib")) << text; }
  SensitisationResult check(const std::string& cell) const {
    return check_sensitisation(liberty::read_skeleton((dir / (cell + ".lib")).string()));
  }
  int run(std::string* out) const {
    std::ostringstream os;
    const int rc = run_skeleton_check(dir.string(), {}, false, os);
    *out = os.str();
    return rc;
  }
};

std::string all(const std::vector<std::string>& v) {
  std::string s;
  for (const auto& l : v) s += l + "\n";
  return s;
}

// Inserts `when` into the first timing group of `tt` on `pin`.
std::string add_when(std::string text, const std::string& pin, const std::string& tt, const std::string& when) {
  const size_t at = text.find("timing_type : " + tt + ";\n", text.find("pin (" + pin + ")"));
  EXPECT_NE(at, std::string::npos) << pin << " " << tt;
  return text.insert(text.find('\n', at) + 1, "      when : \"" + when + "\";\n");
}

}  // namespace

TEST(Sensitisation, EveryCommittedSkeletonPasses) {
  std::ostringstream os;
  EXPECT_EQ(run_skeleton_check(kCells, {}, true, os), 0) << os.str();
  EXPECT_NE(os.str().find("0 failure(s): pass"), std::string::npos) << os.str();
  const auto r = check_sensitisation(liberty::read_skeleton(kCells + "/sg13g2_sdfbbp_1.lib"));
  EXPECT_TRUE(r.failures.empty()) << all(r.failures);
  EXPECT_EQ(r.passed.size(), 8u);  // D, SCD: setup and hold; SCE: two whens each
}

TEST(Sensitisation, InvertedScanSelectFailsNamingTheGroup) {
  const std::string good = read(kCells + "/sg13g2_sdfbbp_1.lib");
  std::string bad = replace_all(good, "when : \"!SCE&", "when : \"@");
  bad = replace_all(bad, "when : \"SCE&", "when : \"!SCE&");
  bad = replace_all(bad, "when : \"@", "when : \"SCE&");
  ASSERT_NE(bad, good);
  TempDir t;
  t.write("sg13g2_sdfbbp_1", bad);
  std::string out;
  EXPECT_EQ(t.run(&out), 1);
  EXPECT_NE(out.find("FAIL sg13g2_sdfbbp_1 pin D, timing group (related_pin CLK, timing_type setup_rising, "
                     "when \"SCE&RESET_B&SET_B\"): the Boolean difference of " + kStored + " with respect to D is "
                     "false at RESET_B=1,SCD=0,SCE=1,SET_B=1, a state the when holds"),
            std::string::npos)
      << out;
  EXPECT_NE(out.find("FAIL sg13g2_sdfbbp_1 pin SCD, timing group (related_pin CLK, timing_type hold_rising, "
                     "when \"!SCE&RESET_B&SET_B\")"),
            std::string::npos)
      << out;
  // The scan select's own groups are untouched and pass.
  const auto r = t.check("sg13g2_sdfbbp_1");
  EXPECT_EQ(r.passed.size(), 4u);
  EXPECT_EQ(r.failures.size(), 8u);
}

TEST(Sensitisation, GarbledOrForeignWhenFails) {
  const std::string good = read(kCells + "/sg13g2_sdfbbp_1.lib");
  TempDir t;
  const std::string pair_when = "when : \"D&!SCD&RESET_B&SET_B\"";
  t.write("sg13g2_sdfbbp_1", replace_all(good, pair_when, "when : \"D&&!SCD\""));
  auto r = t.check("sg13g2_sdfbbp_1");
  ASSERT_FALSE(r.failures.empty());
  EXPECT_NE(all(r.failures).find("FAIL sg13g2_sdfbbp_1 pin SCE, timing group (related_pin CLK, timing_type setup_rising, "
                                 "when \"D&&!SCD\"): the when does not parse"),
            std::string::npos)
      << all(r.failures);
  // A when naming a pin the cell does not have, the constrained pin, or the clock.
  for (const char* w : {"D&!NOPIN", "SCE&D&!SCD", "CLK&D&!SCD"}) {
    t.write("sg13g2_sdfbbp_1", replace_all(good, pair_when, std::string("when : \"") + w + "\""));
    r = t.check("sg13g2_sdfbbp_1");
    EXPECT_NE(all(r.failures).find("which is not a side input of the constraint"), std::string::npos) << w;
  }
  // A when that holds nowhere.
  t.write("sg13g2_sdfbbp_1", replace_all(good, "when : \"!D&SCD&RESET_B&SET_B\"", "when : \"D&!D\""));
  r = t.check("sg13g2_sdfbbp_1");
  EXPECT_NE(all(r.failures).find("when \"D&!D\"): the when holds in no state"), std::string::npos) << all(r.failures);
}

TEST(Sensitisation, AStateNoWhenHoldsFails) {
  // SCE keeps only its "D&!SCD&RESET_B&SET_B" groups: at D = 0, SCD = 1 it changes the stored
  // value, and no when holds that state.
  std::string text = read(kCells + "/sg13g2_sdfbbp_1.lib");
  const std::string pair = "    timing () {\n      related_pin : \"CLK\";\n      timing_type : setup_rising;\n"
                           "      when : \"!D&SCD&RESET_B&SET_B\";\n    }\n";
  ASSERT_NE(text.find(pair), std::string::npos);
  text.erase(text.find(pair), pair.size());
  TempDir t;
  t.write("sg13g2_sdfbbp_1", text);
  const auto r = t.check("sg13g2_sdfbbp_1");
  ASSERT_EQ(r.failures.size(), 1u) << all(r.failures);
  EXPECT_NE(r.failures[0].find("pin SCE, timing group (related_pin CLK, timing_type setup_rising, when "
                               "\"D&!SCD&RESET_B&SET_B\"): the Boolean difference of " + kStored + " with respect to "
                               "SCE is true at D=0,RESET_B=1,SCD=1,SET_B=1, a state that the when leaves out"),
            std::string::npos)
      << r.failures[0];
  // A setup without a when on a pin that matters only in some states.
  text = replace_all(read(kCells + "/sg13g2_sdfbbp_1.lib"), "      when : \"!SCE&RESET_B&SET_B\";\n", "");
  t.write("sg13g2_sdfbbp_1", text);
  const auto r2 = t.check("sg13g2_sdfbbp_1");
  EXPECT_NE(all(r2.failures).find("pin D, timing group (related_pin CLK, timing_type setup_rising, when \"\"): the "
                                  "Boolean difference of " + kStored + " with respect to D is false at "
                                  "RESET_B=0,SCD=0,SCE=0,SET_B=0, and the group has no when to leave it out"),
            std::string::npos)
      << all(r2.failures);
}

TEST(Sensitisation, AWhenThatAdmitsAnAssertedClearOrPresetFails) {
  const std::string good = read(kCells + "/sg13g2_sdfbbp_1.lib");
  const std::string d_when = "when : \"!SCE&RESET_B&SET_B\"";
  TempDir t;
  // With RESET_B or SET_B low, D cannot change IQ.
  for (const auto& [when, at] : std::vector<std::pair<std::string, std::string>>{
           {"!SCE", "RESET_B=0,SCD=0,SCE=0,SET_B=0"},
           {"!SCE&SET_B", "RESET_B=0,SCD=0,SCE=0,SET_B=1"},
           {"!SCE&RESET_B", "RESET_B=1,SCD=0,SCE=0,SET_B=0"}}) {
    t.write("sg13g2_sdfbbp_1", replace_all(good, d_when, "when : \"" + when + "\""));
    const auto r = t.check("sg13g2_sdfbbp_1");
    EXPECT_NE(all(r.failures).find("pin D, timing group (related_pin CLK, timing_type setup_rising, when \"" + when +
                                   "\"): the Boolean difference of " + kStored + " with respect to D is false at " + at +
                                   ", a state the when holds"),
              std::string::npos)
        << all(r.failures);
  }
  // The kit's form passes.
  const auto r = check_sensitisation(liberty::read_skeleton(kCells + "/sg13g2_sdfbbp_1.lib"));
  EXPECT_NE(all(r.passed).find("pass sg13g2_sdfbbp_1 pin D, timing group (related_pin CLK, timing_type setup_rising, "
                               "when \"!SCE&RESET_B&SET_B\")"),
            std::string::npos)
      << all(r.passed);

  // A latch: D passes through data_in only while the enable is asserted and the clear is not.
  const std::string latch = read(kCells + "/sg13g2_dllrq_1.lib");
  t.write("sg13g2_dllrq_1", replace_all(latch, "      when : \"RESET_B\";\n", ""));
  auto l = t.check("sg13g2_dllrq_1");
  EXPECT_NE(all(l.failures).find("pin D, timing group (related_pin GATE_N, timing_type setup_rising, when \"\"): the "
                                 "Boolean difference of clear \"!RESET_B\" ? 0 : enable \"!GATE_N\" ? data_in \"D\" : IQ "
                                 "with respect to D is false at RESET_B=0, and the group has no when to leave it out"),
            std::string::npos)
      << all(l.failures);
  l = check_sensitisation(liberty::read_skeleton(kCells + "/sg13g2_dllrq_1.lib"));
  EXPECT_TRUE(l.failures.empty()) << all(l.failures);
  EXPECT_EQ(l.passed.size(), 2u);
}

TEST(Sensitisation, RecoveryAndRemovalWhensAreJudgedOnTheAsynchronousPin) {
  const std::string ff = read(kCells + "/sg13g2_sdfbbp_1.lib");
  TempDir t;
  // Releasing RESET_B changes IQ where SET_B is high and next_state is 1.
  const std::string stores_one = "SET_B&((D&!SCE)|(SCD&SCE))";
  t.write("sg13g2_sdfbbp_1", add_when(ff, "RESET_B", "recovery_rising", stores_one));
  auto r = t.check("sg13g2_sdfbbp_1");
  EXPECT_TRUE(r.failures.empty()) << all(r.failures);
  EXPECT_EQ(r.passed.size(), 9u);
  t.write("sg13g2_sdfbbp_1", add_when(ff, "RESET_B", "recovery_rising", "SET_B&!SCE"));
  r = t.check("sg13g2_sdfbbp_1");
  EXPECT_NE(all(r.failures).find("pin RESET_B, timing group (related_pin CLK, timing_type recovery_rising, when "
                                 "\"SET_B&!SCE\"): the Boolean difference of " + kStored + " with respect to RESET_B is "
                                 "false at D=0,SCD=0,SCE=0,SET_B=1, a state the when holds"),
            std::string::npos)
      << all(r.failures);
  // With both low the stored value is clear_preset_var1: H leaves RESET_B nothing to change
  // there, L makes its release store 1.
  const std::string var_l = replace_all(replace_all(ff, "clear_preset_var1 : H;", "clear_preset_var1 : L;"),
                                        "clear_preset_var2 : L;", "clear_preset_var2 : H;");
  t.write("sg13g2_sdfbbp_1", add_when(var_l, "RESET_B", "recovery_rising", stores_one));
  r = t.check("sg13g2_sdfbbp_1");
  EXPECT_NE(all(r.failures).find("with respect to RESET_B is true at D=0,SCD=0,SCE=0,SET_B=0, a state that the when "
                                 "leaves out"),
            std::string::npos)
      << all(r.failures);

  // The latch's clear: its release changes IQ only where the open latch takes D = 1.
  const std::string latch = read(kCells + "/sg13g2_dllrq_1.lib");
  t.write("sg13g2_dllrq_1", add_when(latch, "RESET_B", "removal_rising", "D"));
  r = t.check("sg13g2_dllrq_1");
  EXPECT_TRUE(r.failures.empty()) << all(r.failures);
  EXPECT_EQ(r.passed.size(), 3u);
  t.write("sg13g2_dllrq_1", add_when(latch, "RESET_B", "removal_rising", "!D"));
  r = t.check("sg13g2_dllrq_1");
  EXPECT_NE(all(r.failures).find("pin RESET_B, timing group (related_pin GATE_N, timing_type removal_rising, when \"!D\"): "
                                 "the Boolean difference of clear \"!RESET_B\" ? 0 : enable \"!GATE_N\" ? data_in \"D\" : "
                                 "IQ with respect to RESET_B is false at D=0, a state the when holds"),
            std::string::npos)
      << all(r.failures);
  // A recovery on a pin that no clear or preset names cannot be checked.
  const std::string on_d = "  pin (D) {\n    direction : input;\n";
  t.write("sg13g2_dllrq_1",
          replace_all(latch, on_d, on_d + "    timing () {\n      related_pin : \"GATE_N\";\n      timing_type : "
                                          "recovery_rising;\n      when : \"RESET_B\";\n    }\n"));
  r = t.check("sg13g2_dllrq_1");
  EXPECT_NE(all(r.failures).find("pin D, timing group (related_pin GATE_N, timing_type recovery_rising, when \"RESET_B\"): "
                                 "cannot be checked: D is named by no clear or preset"),
            std::string::npos)
      << all(r.failures);
}

// A committed library's tables under the whens before clear and preset were written out: each
// goes to the one skeleton group whose when selects the same states where neither is asserted.
TEST(Sensitisation, WhensThatAgreeWhereReleasedShareATable) {
  const auto sk = liberty::read_skeleton(kCells + "/sg13g2_sdfbbp_1.lib");
  const liberty::ArcKey d{sk.cell, "D", "CLK", "setup_rising", "!SCE&RESET_B&SET_B"};
  EXPECT_TRUE(same_when_released(sk, d, "!SCE"));
  EXPECT_FALSE(same_when_released(sk, d, "SCE"));
  EXPECT_FALSE(same_when_released(sk, d, "!SCE&SCD"));
  EXPECT_FALSE(same_when_released(sk, d, "!SCE&&"));
  EXPECT_FALSE(same_when_released(sk, {sk.cell, "Q", "CLK", "rising_edge", "SCE&RESET_B&SET_B"}, "SCE"));

  liberty::CellData lib;
  lib.cell = sk.cell;
  auto arc = [&](const std::string& when, double v) {
    liberty::ArcTables a;
    a.key = {sk.cell, "SCE", "CLK", "setup_rising", when};
    a.tables["rise_constraint"] = liberty::Table{"C", {1}, {1}, {{v}}};
    lib.arcs[a.key] = a;
  };
  arc("D&!SCD", 0.1);
  arc("!D&SCD", 0.2);
  const auto same = [&](const liberty::ArcKey& k, const std::string& w) { return same_when_released(sk, k, w); };
  auto value = [&](const liberty::CellData& cd, const std::string& when) {
    const auto it = cd.arcs.find({sk.cell, "SCE", "CLK", "setup_rising", when});
    return it == cd.arcs.end() ? -1.0 : it->second.tables.at("rise_constraint").values[0][0];
  };
  auto fit = liberty::fit_to_skeleton(lib, sk, nullptr, same);
  EXPECT_DOUBLE_EQ(value(fit, "D&!SCD&RESET_B&SET_B"), 0.1);
  EXPECT_DOUBLE_EQ(value(fit, "!D&SCD&RESET_B&SET_B"), 0.2);
  EXPECT_TRUE(liberty::fit_to_skeleton(lib, sk, nullptr).arcs.empty());  // two groups: no guess without it
  // Two library groups that both agree with one skeleton group: no guess.
  arc("D&!SCD&SET_B", 0.3);
  std::vector<std::string> dropped;
  fit = liberty::fit_to_skeleton(lib, sk, &dropped, same);
  EXPECT_DOUBLE_EQ(value(fit, "D&!SCD&RESET_B&SET_B"), -1.0);
  EXPECT_DOUBLE_EQ(value(fit, "!D&SCD&RESET_B&SET_B"), 0.2);
  EXPECT_EQ(dropped.size(), 2u);
}

TEST(Sensitisation, StatetableAndLatchDataFunctions) {
  TempDir t;
  // A precontrolled gate latch, transparent while CLK is low: int_GATE = GATE | SCE there.
  const std::string head =
      "cell (nokit_icg) {\n statetable (\"CLK GATE SCE\", \"int_GATE\") {\n"
      "  table : \"L L L : - : L ,\\\n L H - : - : H ,\\\n L - H : - : H ,\\\n H - - : - : N \";\n }\n"
      " pin (CLK) { direction : input; clock : true; }\n";
  auto cell = [&](const std::string& gate_when, const std::string& sce_when) {
    return head + " pin (GATE) { direction : input;\n  timing () { related_pin : \"CLK\"; timing_type : setup_rising; when : \"" +
           gate_when + "\"; }\n }\n pin (SCE) { direction : input;\n  timing () { related_pin : \"CLK\"; timing_type : "
           "setup_rising; when : \"" + sce_when + "\"; }\n }\n pin (GCLK) { direction : output; state_function : "
           "\"CLK * int_GATE\"; }\n}\n";
  };
  t.write("nokit_icg", cell("!SCE", "!GATE"));
  auto r = t.check("nokit_icg");
  EXPECT_TRUE(r.failures.empty()) << all(r.failures);
  EXPECT_EQ(r.passed.size(), 2u);
  t.write("nokit_icg", cell("SCE", "!GATE"));
  r = t.check("nokit_icg");
  ASSERT_FALSE(r.failures.empty());
  EXPECT_NE(all(r.failures).find("FAIL nokit_icg pin GATE, timing group (related_pin CLK, timing_type setup_rising, "
                                 "when \"SCE\"): the Boolean difference of statetable (\"CLK GATE SCE\", \"int_GATE\") "
                                 "with respect to GATE is false at SCE=1"),
            std::string::npos)
      << all(r.failures);
  // A statetable value the test cannot read: the check cannot run, and fails.
  t.write("nokit_icg", replace_all(cell("!SCE", "!GATE"), "L L L : - : L", "L L R : - : L"));
  r = t.check("nokit_icg");
  EXPECT_NE(all(r.failures).find("cannot be checked"), std::string::npos) << all(r.failures);
  // The committed latch test case with the scan pair passes through data_in.
  r = check_sensitisation(liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/tests/cases/liberty/cells/test_sdlat.lib"));
  EXPECT_TRUE(r.failures.empty()) << all(r.failures);
  EXPECT_EQ(r.passed.size(), 3u);
}

TEST(Sensitisation, NoDataFunctionUnreadableSkeletonOrEmptyFolderFails) {
  TempDir t;
  t.write("nokit_plain", "cell (nokit_plain) {\n pin (A) { direction : input;\n"
                         "  timing () { related_pin : \"B\"; timing_type : setup_rising; when : \"C\"; }\n }\n"
                         " pin (B) { direction : input; }\n pin (C) { direction : input; }\n}\n");
  const auto r = t.check("nokit_plain");
  ASSERT_EQ(r.failures.size(), 1u);
  EXPECT_NE(r.failures[0].find("FAIL nokit_plain pin A, timing group (related_pin B, timing_type setup_rising, when \"C\"): "
                               "cannot be checked: the skeleton has no ff, latch or statetable group"),
            std::string::npos)
      << r.failures[0];
  std::string out;
  EXPECT_EQ(t.run(&out), 1);
  t.write("nokit_broken", "cell (nokit_broken) {\n pin (A) { direction : input; \n");
  EXPECT_EQ(t.run(&out), 1);
  EXPECT_NE(out.find("FAIL nokit_broken: the skeleton cannot be read"), std::string::npos) << out;
  TempDir empty;
  fs::remove_all(empty.dir);
  fs::create_directories(empty.dir);
  EXPECT_EQ(empty.run(&out), 1);
  EXPECT_NE(out.find("no skeleton to check"), std::string::npos) << out;
}
