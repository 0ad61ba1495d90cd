// The skeleton sensitisation test of architecture §6.3 (issue 12): the committed skeletons pass;
// a when inverted, a when garbled, a when missing from a pair, a when on a statetable that the
// pin does not pass through, and a skeleton without a data function each fail, naming the cell,
// pin and timing group; a skeleton that cannot be read and an empty folder fail the command.
#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <sstream>

#include "char/sensitisation.h"
#include "liberty/skeleton.h"

using namespace arcdelay;
using namespace arcdelay::chr;
namespace fs = std::filesystem;

namespace {

const std::string kCells = std::string(ARCDELAY_SOURCE_DIR) + "/cells";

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
  std::string bad = replace_all(good, "when : \"!SCE\"", "when : \"@\"");
  bad = replace_all(bad, "when : \"SCE\"", "when : \"!SCE\"");
  bad = replace_all(bad, "when : \"@\"", "when : \"SCE\"");
  ASSERT_NE(bad, good);
  TempDir t;
  t.write("sg13g2_sdfbbp_1", bad);
  std::string out;
  EXPECT_EQ(t.run(&out), 1);
  EXPECT_NE(out.find("FAIL sg13g2_sdfbbp_1 pin D, timing group (related_pin CLK, timing_type setup_rising, "
                     "when \"SCE\"): the Boolean difference of next_state \"(D&!SCE)|(SCD&SCE)\" with respect to D is "
                     "false at SCD=0,SCE=1, a state the when holds"),
            std::string::npos)
      << out;
  EXPECT_NE(out.find("FAIL sg13g2_sdfbbp_1 pin SCD, timing group (related_pin CLK, timing_type hold_rising, when \"!SCE\")"),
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
  t.write("sg13g2_sdfbbp_1", replace_all(good, "when : \"D&!SCD\"", "when : \"D&&!SCD\""));
  auto r = t.check("sg13g2_sdfbbp_1");
  ASSERT_FALSE(r.failures.empty());
  EXPECT_NE(all(r.failures).find("FAIL sg13g2_sdfbbp_1 pin SCE, timing group (related_pin CLK, timing_type setup_rising, "
                                 "when \"D&&!SCD\"): the when does not parse"),
            std::string::npos)
      << all(r.failures);
  // A when naming a pin the cell does not have, the constrained pin, or the clock.
  for (const char* w : {"D&!NOPIN", "SCE&D&!SCD", "CLK&D&!SCD"}) {
    t.write("sg13g2_sdfbbp_1", replace_all(good, "when : \"D&!SCD\"", std::string("when : \"") + w + "\""));
    r = t.check("sg13g2_sdfbbp_1");
    EXPECT_NE(all(r.failures).find("which is not a side input of the constraint"), std::string::npos) << w;
  }
  // A when that holds nowhere.
  t.write("sg13g2_sdfbbp_1", replace_all(good, "when : \"!D&SCD\"", "when : \"D&!D\""));
  r = t.check("sg13g2_sdfbbp_1");
  EXPECT_NE(all(r.failures).find("when \"D&!D\"): the when holds in no state"), std::string::npos) << all(r.failures);
}

TEST(Sensitisation, AStateNoWhenHoldsFails) {
  // SCE keeps only its "D&!SCD" groups: at D = 0, SCD = 1 it changes next_state, and no when
  // holds that state.
  std::string text = read(kCells + "/sg13g2_sdfbbp_1.lib");
  const std::string pair = "    timing () {\n      related_pin : \"CLK\";\n      timing_type : setup_rising;\n"
                           "      when : \"!D&SCD\";\n    }\n";
  ASSERT_NE(text.find(pair), std::string::npos);
  text.erase(text.find(pair), pair.size());
  TempDir t;
  t.write("sg13g2_sdfbbp_1", text);
  const auto r = t.check("sg13g2_sdfbbp_1");
  ASSERT_EQ(r.failures.size(), 1u) << all(r.failures);
  EXPECT_NE(r.failures[0].find("pin SCE, timing group (related_pin CLK, timing_type setup_rising, when \"D&!SCD\"): "
                               "the Boolean difference of next_state \"(D&!SCE)|(SCD&SCE)\" with respect to SCE is "
                               "true at D=0,SCD=1, a state that the when leaves out"),
            std::string::npos)
      << r.failures[0];
  // A setup without a when on a pin that matters only in some states.
  text = replace_all(read(kCells + "/sg13g2_sdfbbp_1.lib"), "      when : \"!SCE\";\n", "");
  t.write("sg13g2_sdfbbp_1", text);
  const auto r2 = t.check("sg13g2_sdfbbp_1");
  EXPECT_NE(all(r2.failures).find("pin D, timing group (related_pin CLK, timing_type setup_rising, when \"\"): the "
                                  "Boolean difference of next_state \"(D&!SCE)|(SCD&SCE)\" with respect to D is false at "
                                  "SCD=0,SCE=1, and the group has no when to leave it out"),
            std::string::npos)
      << all(r2.failures);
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
