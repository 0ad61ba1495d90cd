// Kit reading, flattening, DELVTO alter writer and series-gate twin writer (architecture
// §2.1, §3.1). No ngspice run here; the kit's SPICE file is read from $PDK_ROOT.
#include <gtest/gtest.h>

#include "common/text.h"

#include "test_support.h"

#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.h"
#include "spice/deck.h"
#include "spice/kit.h"

using namespace arcdelay::spice;

using arcdelay::testing::error_of;

namespace {

const std::string kCases = ARCDELAY_SOURCE_DIR "/tests/cases/spice";

// The line of `text` whose first token is `head`, split into tokens; empty when none.
std::vector<std::string> line_of(const std::string& text, const std::string& head) {
  std::istringstream in(text);
  std::string l;
  while (std::getline(in, l)) {
    auto t = arcdelay::split_ws(l);
    if (!t.empty() && t[0] == head) return t;
  }
  return {};
}

const std::map<std::string, Subckt>& kit_lib() {
  static const auto lib = read_subckts(kit_paths().stdcell_spice);
  return lib;
}

}  // namespace

TEST(Kit, UnknownKitFailsNamingIt) {
  const std::string e = error_of([] { kit_paths("nokit"); });
  EXPECT_NE(e.find("nokit"), std::string::npos) << e;
}

TEST(Kit, MissingSpiceFileFails) {
  const std::string f = kCases + "/missing.spice";
  const std::string e = error_of([&] { read_subckts(f); });
  EXPECT_NE(e.find(f), std::string::npos) << e;
}

TEST(Kit, SubcktWithoutEndsFailsWithFileAndLine) {
  const std::string e = error_of([] { read_subckts(kCases + "/no_ends.spice"); });
  EXPECT_NE(e.find("no_ends.spice:7:"), std::string::npos) << e;
  EXPECT_NE(e.find("open_inv"), std::string::npos) << e;
}

TEST(Kit, ElementThatIsNotAnInstanceFailsWithFileAndLine) {
  const std::string e = error_of([] { read_subckts(kCases + "/not_x.spice"); });
  EXPECT_NE(e.find("not_x.spice:5:"), std::string::npos) << e;
  EXPECT_NE(e.find("R1"), std::string::npos) << e;
}

TEST(Kit, CellNotInKitFails) {
  const std::string e = error_of([] { flatten_cell(kit_lib(), "nokit_inv_1"); });
  EXPECT_NE(e.find("nokit_inv_1"), std::string::npos) << e;
}

TEST(Kit, FlattensInverterAndLatch) {
  const auto inv = flatten_cell(kit_lib(), "sg13g2_inv_1");
  ASSERT_EQ(inv.size(), 2u);
  EXPECT_EQ(inv[0].path, "xn0");
  EXPECT_EQ(inv[0].type, 'n');
  EXPECT_EQ(inv[0].g, "A");
  EXPECT_EQ(inv[1].path, "xp0");
  EXPECT_EQ(inv[1].type, 'p');
  EXPECT_EQ(inv[1].s, "VDD");
  EXPECT_EQ(flatten_cell(kit_lib(), "sg13g2_dlhq_1").size(), 18u);
}

TEST(Kit, NestingTwentyDeepFlattensTwentyOneFails) {
  const auto lib = read_subckts(kCases + "/nest21.spice");
  const auto ok = flatten_cell(lib, "lvl1");
  ASSERT_EQ(ok.size(), 1u);
  std::string path;
  for (int k = 0; k < 20; ++k) path += "x1.";
  EXPECT_EQ(ok[0].path, path + "xm1");
  EXPECT_EQ(ok[0].g, "g");
  const std::string e = error_of([&] { flatten_cell(lib, "lvl0"); });
  EXPECT_NE(e.find("nest21.spice:"), std::string::npos) << e;
  EXPECT_NE(e.find("deeper than 20"), std::string::npos) << e;
}

// Unequal shifts in both orders: an alter writer that swaps p and n fails one of them.
TEST(Kit, DelvtoAltersTakeEachTypesShift) {
  const auto inv = flatten_cell(kit_lib(), "sg13g2_inv_1");
  for (const Shift s : {Shift{0.015, -0.02}, Shift{-0.02, 0.015}}) {
    const auto a = delvto_alters("xdut", inv, s);
    ASSERT_EQ(a.size(), 2u);
    EXPECT_EQ(a[0], "alter @n.xdut.xn0.nsg13_lv_nmos[delvto] = " + num(s.dvth_n));
    EXPECT_EQ(a[1], "alter @n.xdut.xp0.nsg13_lv_pmos[delvto] = " + num(s.dvth_p));
  }
}

// Eq. (1): V n+ n- DC v gives v(n+) - v(n-) = v, so the source reads "g_int g DC -dVth_n"
// (NMOS) and "g_int g DC +dVth_p" (PMOS), and each MOS takes g_int as its gate.
TEST(Kit, TwinSourcesFollowEquationOne) {
  const auto& lib = kit_lib();
  const auto inv = flatten_cell(lib, "sg13g2_inv_1");
  for (const Shift s : {Shift{0.015, -0.02}, Shift{-0.02, 0.015}}) {
    const std::string t = twin_subckt(lib.at("sg13g2_inv_1"), inv, s);
    EXPECT_EQ(line_of(t, ".subckt"), (std::vector<std::string>{".subckt", "sg13g2_inv_1", "Y", "A",
                                                               "VDD", "VSS"}));
    const auto vn = line_of(t, "Vtw_xn0"), vp = line_of(t, "Vtw_xp0");
    ASSERT_EQ(vn.size(), 5u) << t;
    ASSERT_EQ(vp.size(), 5u) << t;
    EXPECT_EQ(vn[2], "A");
    EXPECT_EQ(vn[3], "DC");
    EXPECT_DOUBLE_EQ(std::stod(vn[4]), -s.dvth_n);
    EXPECT_EQ(vp[2], "A");
    EXPECT_EQ(vp[3], "DC");
    EXPECT_DOUBLE_EQ(std::stod(vp[4]), s.dvth_p);
    const auto xn = line_of(t, "Xxn0"), xp = line_of(t, "Xxp0");
    ASSERT_GE(xn.size(), 6u) << t;
    ASSERT_GE(xp.size(), 6u) << t;
    EXPECT_EQ((std::vector<std::string>(xn.begin() + 1, xn.begin() + 6)),
              (std::vector<std::string>{"Y", vn[1], "VSS", "VSS", "sg13_lv_nmos"}));
    EXPECT_EQ((std::vector<std::string>(xp.begin() + 1, xp.begin() + 6)),
              (std::vector<std::string>{"Y", vp[1], "VDD", "VDD", "sg13_lv_pmos"}));
    EXPECT_NE(vn[1], vp[1]);
  }
}

TEST(Kit, SemicolonCommentLineIsSkipped) {
  const auto lib = read_subckts(std::string(ARCDELAY_SOURCE_DIR) + "/tests/cases/spice/semicolon.spice");
  EXPECT_EQ(flatten_cell(lib, "semi_inv").size(), 2u);
}
