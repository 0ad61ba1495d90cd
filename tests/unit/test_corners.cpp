// The typ and die libraries differ only in their tables and the header's names (issue 10 §1):
// the same cells, pins, groups and timing groups, with the same non-numeric attributes.
#include <gtest/gtest.h>

#include <string>

#include "common/error.h"
#include "liberty/parser.h"

using namespace arcdelay::liberty;

namespace {

// Numbers and names that may differ between the corners: table values and indices, pin
// capacitances (measured at each corner), and the library's own name.
bool numeric(const std::string& attr) {
  return attr == "values" || attr == "index_1" || attr == "index_2" || attr == "capacitance";
}

// The structure of a group: its type and arguments, its non-numeric attributes, its subgroups.
std::string signature(const Group& g, int depth = 0) {
  std::string s(depth * 2, ' ');
  s += g.type + "(";
  if (g.type != "library" && g.type != "operating_conditions")
    for (const auto& a : g.args) s += a + ",";
  s += ")\n";
  for (const auto& a : g.attrs) {
    if (numeric(a.name) || a.name == "default_operating_conditions") continue;
    s += std::string(depth * 2 + 2, ' ') + a.name + "=";
    for (const auto& v : a.values) s += v + ",";
    s += "\n";
  }
  for (const auto& c : g.groups) s += signature(c, depth + 1);
  return s;
}

std::string src(const std::string& p) { return std::string(ARCDELAY_SOURCE_DIR) + "/" + p; }

}  // namespace

TEST(Corners, TypAndDieLibrariesHaveTheSameStructure) {
  const Group typ = parse_file(src("liberty/typ/arcdelay_typ.lib"));
  const Group die = parse_file(src("liberty/die/arcdelay_die.lib"));
  ASSERT_EQ(typ.args.size(), 1u);
  EXPECT_EQ(typ.args[0], "arcdelay_typ");
  EXPECT_EQ(die.args[0], "arcdelay_die");
  EXPECT_EQ(signature(typ), signature(die));
}

// The signature sees a missing timing group, a changed timing_type and a changed when, and
// does not see a changed table value.
TEST(Corners, SignatureSeesStructureNotNumbers) {
  const std::string lib = R"(library (x) {
  cell (c) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "!A";
      timing () { related_pin : "A"; timing_type : combinational; when : "B";
        cell_rise (T) { index_1 ("0.1, 0.2"); values ("1, 2"); } } }
  }
})";
  const std::string base = signature(parse_string(lib, "t"));
  std::string v = lib;
  v.replace(v.find("\"1, 2\""), 6, "\"1, 3\"");
  EXPECT_EQ(signature(parse_string(v, "t")), base);
  v = lib;
  v.replace(v.find("capacitance : 0.002"), 19, "capacitance : 0.003");
  EXPECT_EQ(signature(parse_string(v, "t")), base);
  v = lib;
  v.replace(v.find("combinational"), 13, "rising_edge");
  EXPECT_NE(signature(parse_string(v, "t")), base);
  v = lib;
  v.replace(v.find("\"B\""), 3, "\"!B\"");
  EXPECT_NE(signature(parse_string(v, "t")), base);
  v = lib;
  const auto t0 = v.find("      timing ()"), t1 = v.find("} } }") + 4;  // the timing group and its tables
  v.erase(t0, t1 - t0);
  EXPECT_NE(signature(parse_string(v, "t")), base);
  EXPECT_THROW(parse_file(src("liberty/nocorner/arcdelay_nocorner.lib")), arcdelay::Error);
}
