#include "fit/die.h"
#include "sense/retention.h"

#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "common/error.h"

namespace arcdelay::fit {

namespace {

// The sensors of architecture §4: the ring's cell and length, the latches' names as the
// retention sensor spells them (src/sense/retention.h).
const std::set<std::string> kRingCells = {"sg13g2_inv_1"};
constexpr int kStages = 19;

int line_of(const toml::node& n) { return static_cast<int>(n.source().begin.line); }

// Reads one table of the file: each key must be known and present.
struct Reader {
  const std::string& path;
  const toml::table& t;
  std::string where;  // "" at top level, "[ring]" in a table
  int line;           // the table's header line (0 at top level)

  std::string key_name(const std::string& k) const {
    return where.empty() ? k : where + " " + k;
  }

  const toml::node& node(const std::string& k) const {
    const toml::node* n = t.get(k);
    if (!n) fail_at(path, line, fmt::format("missing key {}", key_name(k)));
    return *n;
  }

  double positive(const std::string& k) const {
    const toml::node& n = node(k);
    double v;
    if (n.is_floating_point())
      v = n.as_floating_point()->get();
    else if (n.is_integer())
      v = static_cast<double>(n.as_integer()->get());
    else
      fail_at(path, line_of(n),
              fmt::format("{} must be a number, not a {}", key_name(k), type_name(n)));
    if (!(v > 0) || !std::isfinite(v))
      fail_at(path, line_of(n), fmt::format("{} = {} must be positive and finite", key_name(k), v));
    return v;
  }

  long long integer(const std::string& k) const {
    const toml::node& n = node(k);
    if (!n.is_integer())
      fail_at(path, line_of(n),
              fmt::format("{} must be an integer, not a {}", key_name(k), type_name(n)));
    return n.as_integer()->get();
  }

  std::string string(const std::string& k) const {
    const toml::node& n = node(k);
    if (!n.is_string())
      fail_at(path, line_of(n),
              fmt::format("{} must be a string, not a {}", key_name(k), type_name(n)));
    return n.as_string()->get();
  }

  void only(const std::set<std::string>& keys) const {
    for (const auto& [k, v] : t)
      if (!keys.count(std::string(k.str())))
        fail_at(path, line_of(v), fmt::format("unknown key {}", key_name(std::string(k.str()))));
  }

  static std::string type_name(const toml::node& n) {
    std::ostringstream s;
    s << n.type();
    return s.str();
  }
};

const toml::table& sub_table(const std::string& path, const toml::table& top,
                             const std::string& name) {
  const toml::node* n = top.get(name);
  if (!n) fail_at(path, 0, fmt::format("missing table [{}]", name));
  if (!n->is_table())
    fail_at(path, line_of(*n), fmt::format("{} must be a table [{}]", name, name));
  return *n->as_table();
}

}  // namespace

Die read_die(const std::string& path) {
  std::error_code ec;
  if (!std::filesystem::is_regular_file(path, ec)) fail_at(path, 0, "no such die file");
  toml::table top;
  try {
    top = toml::parse_file(path);
  } catch (const toml::parse_error& e) {
    fail_at(path, static_cast<int>(e.source().begin.line),
            fmt::format("TOML syntax: {}", e.description()));
  }

  Die d;
  d.path = path;
  const Reader r0{path, top, "", 0};
  r0.only({"v_ro", "ring", "retention"});
  d.v_ro = r0.positive("v_ro");

  const toml::table& ring = sub_table(path, top, "ring");
  const Reader rr{path, ring, "[ring]", line_of(ring)};
  rr.only({"cell", "stages", "f_mhz"});
  d.ring_cell = rr.string("cell");
  if (!kRingCells.count(d.ring_cell))
    fail_at(path, line_of(rr.node("cell")),
            fmt::format("[ring] cell \"{}\" is not the ring's cell (sg13g2_inv_1)", d.ring_cell));
  const long long stages = rr.integer("stages");
  if (stages != kStages)
    fail_at(path, line_of(rr.node("stages")),
            fmt::format("[ring] stages = {}: the ring has {} stages", stages, kStages));
  d.stages = kStages;
  d.f_mhz = rr.positive("f_mhz");

  const toml::table& ret = sub_table(path, top, "retention");
  const Reader rt{path, ret, "[retention]", line_of(ret)};
  rt.only({"latch", "vdr_mv", "governing"});
  d.latch = rt.string("latch");
  try {
    sense::latch_by_name(d.latch);  // the sensors' own list of latches
  } catch (const Error& e) {
    fail_at(path, line_of(rt.node("latch")), fmt::format("[retention] latch \"{}\": {}", d.latch, e.what()));
  }
  d.vdr_mv = rt.positive("vdr_mv");
  const long long g = rt.integer("governing");
  if (g != 0 && g != 1)
    fail_at(path, line_of(rt.node("governing")),
            fmt::format("[retention] governing = {} must be 0 or 1", g));
  d.governing = static_cast<int>(g);
  return d;
}

void check_in_range(const Die& d, double f_min, double f_max, double v_min, double v_max) {
  if (!(d.f_mhz >= f_min && d.f_mhz <= f_max))
    fail_at(d.path, 0,
            fmt::format("F = {:g} MHz lies outside the grid's range [{:g}, {:g}] MHz", d.f_mhz,
                        f_min, f_max));
  if (!(d.vdr_mv >= v_min && d.vdr_mv <= v_max))
    fail_at(d.path, 0,
            fmt::format("V_DR = {:g} mV ({}) lies outside the grid's range [{:g}, {:g}] mV",
                        d.vdr_mv, d.latch, v_min, v_max));
}

}  // namespace arcdelay::fit
