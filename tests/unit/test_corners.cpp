// The typ and die libraries differ only in their tables and the header's names:
// the same cells, pins, groups and timing groups, with the same non-numeric attributes. A timing
// group left out of the die library (a failed point) stands in signoff/pending under
// project:leftout:die/ARC, and is taken out of the typ side of the comparison; the test also
// holds that each such row names a group that typ has and die lacks.
#include <gtest/gtest.h>

#include <fstream>
#include <set>
#include <sstream>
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

// "cell/pin/related_pin/timing_type[/when]" of a timing group (ArcKey::str()).
std::string arc_of(const std::string& cell, const std::string& pin, const Group& t) {
  auto get = [&](const char* n) {
    const Attr* a = t.attr(n);
    return a && !a->values.empty() ? a->values[0] : std::string();
  };
  const std::string when = get("when");
  return cell + "/" + pin + "/" + get("related_pin") + "/" + get("timing_type") + (when.empty() ? "" : "/" + when);
}

// The structure of a group: its type and arguments, its non-numeric attributes, its subgroups;
// the timing groups named in `skip` are left out.
std::string signature(const Group& g, int depth = 0, const std::set<std::string>& skip = {},
                      const std::string& cell = "", const std::string& pin = "") {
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
  for (const auto& c : g.groups) {
    const std::string cl = g.type == "cell" && !g.args.empty() ? g.args[0] : cell;
    const std::string pn = g.type == "pin" && !g.args.empty() ? g.args[0] : pin;
    if (c.type == "timing" && skip.count(arc_of(cl, pn, c))) continue;
    s += signature(c, depth + 1, skip, c.type == "cell" && !c.args.empty() ? c.args[0] : cl, pn);
  }
  return s;
}

// The timing groups signoff/pending lists as left out of the die library.
std::set<std::string> left_out_at_die(const std::string& pending) {
  std::ifstream in(pending);
  EXPECT_TRUE(in.good()) << pending;
  std::set<std::string> out;
  std::string line;
  const std::string key = "project:leftout:die/";
  while (std::getline(in, line))
    if (line.rfind(key, 0) == 0) {
      std::istringstream ls(line);
      std::string k;
      ls >> k;
      out.insert(k.substr(key.size()));
    }
  return out;
}

// Whether the library holds the timing group `arc`.
bool holds(const Group& lib, const std::string& arc) {
  for (const auto& c : lib.groups)
    if (c.type == "cell")
      for (const auto& p : c.groups)
        if (p.type == "pin")
          for (const auto& t : p.groups)
            if (t.type == "timing" && arc_of(c.args.at(0), p.args.at(0), t) == arc) return true;
  return false;
}

std::string src(const std::string& p) { return std::string(ARCDELAY_SOURCE_DIR) + "/" + p; }

}  // namespace

TEST(Corners, TypAndDieLibrariesHaveTheSameStructure) {
  const Group typ = parse_file(src("liberty/typ/arcdelay_typ.lib"));
  const Group die = parse_file(src("liberty/die/arcdelay_die.lib"));
  ASSERT_EQ(typ.args.size(), 1u);
  EXPECT_EQ(typ.args[0], "arcdelay_typ");
  EXPECT_EQ(die.args[0], "arcdelay_die");
  const auto skip = left_out_at_die(src("signoff/pending"));
  for (const auto& a : skip) {
    EXPECT_TRUE(holds(typ, a)) << a << " is listed as left out at die, but typ lacks it too";
    EXPECT_FALSE(holds(die, a)) << a << " is listed as left out at die, but die holds it";
  }
  EXPECT_EQ(signature(typ, 0, skip), signature(die));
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
  // A skipped timing group is left out of the signature.
  EXPECT_NE(signature(parse_string(lib, "t"), 0, {"c/Y/A/combinational/B"}), base);
  EXPECT_TRUE(holds(parse_string(lib, "t"), "c/Y/A/combinational/B"));
  EXPECT_FALSE(holds(parse_string(lib, "t"), "c/Y/A/combinational"));
  EXPECT_THROW(parse_file(src("liberty/nocorner/arcdelay_nocorner.lib")), arcdelay::Error);
}
