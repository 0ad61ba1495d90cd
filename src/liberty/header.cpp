#include "liberty/header.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>

#include "common/error.h"
#include "liberty/parser.h"

namespace arcdelay::liberty {

namespace {

std::string fmt_num(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%g", v);
  return b;
}

class HeaderReader {
 public:
  HeaderReader(const std::string& path, const Group& lib) : path_(path), lib_(lib) {}

  // The one attribute of that name in `g`, or nullptr; a second one fails at its line rather
  // than the first being taken.
  const Attr* once(const Group& g, const std::string& name) const {
    const Attr* first = nullptr;
    for (const Attr& a : g.attrs) {
      if (a.name != name) continue;
      if (first)
        fail_at(path_, a.line, name + " is given twice (first at line " + std::to_string(first->line) + ")");
      first = &a;
    }
    return first;
  }

  const Attr& simple(const std::string& name) const {
    const Attr* a = once(lib_, name);
    if (!a) fail_at(path_, lib_.line, "library " + lib_.args.at(0) + " has no " + name);
    if (a->complex || a->values.size() != 1)
      fail_at(path_, a->line, name + " must be a simple attribute (" + name + " : value ;)");
    return *a;
  }

  std::string text(const std::string& name) const { return simple(name).values[0]; }

  double number(const std::string& name) const {
    const Attr& a = simple(name);
    return parse_number(a.values[0], path_, a.line, name);
  }

  // The architecture fixes these values; a mismatch names the attribute, found and expected.
  void expect_text(const std::string& name, const std::string& found,
                   const std::string& expected) const {
    if (found != expected)
      fail_at(path_, simple(name).line,
              name + " is \"" + found + "\", expected \"" + expected + "\"");
  }
  void expect_number(const std::string& name, double found, double expected) const {
    if (found != expected)
      fail_at(path_, simple(name).line,
              name + " is " + fmt_num(found) + ", expected " + fmt_num(expected));
  }

  Template read_template(const Group& g) const {
    if (g.args.size() != 1)
      fail_at(path_, g.line, "lu_table_template needs one name");
    Template t;
    t.name = g.args[0];
    auto var = [&](const std::string& name, bool required) -> std::string {
      const Attr* a = once(g, name);
      if (!a) {
        if (required) fail_at(path_, g.line, "lu_table_template " + t.name + " has no " + name);
        return "";
      }
      if (a->complex || a->values.size() != 1)
        fail_at(path_, a->line, name + " must be a simple attribute");
      return a->values[0];
    };
    auto index = [&](const std::string& name, bool required) -> std::vector<double> {
      const Attr* a = once(g, name);
      if (!a) {
        if (required) fail_at(path_, g.line, "lu_table_template " + t.name + " has no " + name);
        return {};
      }
      if (!a->complex || a->values.size() != 1)
        fail_at(path_, a->line, name + " must be one quoted list: " + name + " (\"...\");");
      std::vector<double> v = parse_number_list(a->values[0], path_, a->line, t.name + " " + name);
      for (size_t i = 1; i < v.size(); ++i)
        if (!(v[i] > v[i - 1]))
          fail_at(path_, a->line, t.name + " " + name + " is not increasing");
      return v;
    };
    t.variable_1 = var("variable_1", true);
    t.index_1 = index("index_1", true);
    t.variable_2 = var("variable_2", false);
    t.index_2 = index("index_2", false);
    if (t.variable_2.empty() != t.index_2.empty())
      fail_at(path_, g.line, "lu_table_template " + t.name + " has only one of variable_2, index_2");
    return t;
  }

  // A template's variable_N must read exactly as `expected`; "" means the template has none.
  void expect_variable(const Group& g, const std::string& name, const std::string& expected) const {
    const Attr* a = once(g, name);
    const std::string found = a && a->values.size() == 1 ? a->values[0] : "";
    if (found == expected) return;
    const std::string what = "lu_table_template " + g.args.at(0) + " " + name;
    if (!a) fail_at(path_, g.line, what + " is missing, expected " + expected);
    if (expected.empty()) fail_at(path_, a->line, what + " is " + found + ", expected none");
    fail_at(path_, a->line, what + " is " + found + ", expected " + expected);
  }

 private:
  const std::string& path_;
  const Group& lib_;
};

}  // namespace

std::string kit_file(const std::string& relative) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set; it names the directory holding ihp-sg13g2");
  std::string p = std::string(root) + "/ihp-sg13g2/" + relative;
  if (!std::filesystem::exists(p)) fail_at(p, 0, "kit file not found (PDK_ROOT=" + std::string(root) + ")");
  return p;
}

std::string kit_typical_library() {
  return kit_file("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
}

Header read_header(const std::string& path) {
  Group lib = parse_file(path);
  if (lib.type != "library" || lib.args.size() != 1)
    fail_at(path, lib.line, "expected library (NAME) { ... }, found " + lib.type);
  HeaderReader r(path, lib);
  Header h;
  h.source = path;
  h.library_name = lib.args[0];

  h.delay_model = r.text("delay_model");
  r.expect_text("delay_model", h.delay_model, "table_lookup");

  h.time_unit = r.text("time_unit");
  h.voltage_unit = r.text("voltage_unit");
  h.current_unit = r.text("current_unit");
  h.leakage_power_unit = r.text("leakage_power_unit");
  h.pulling_resistance_unit = r.text("pulling_resistance_unit");
  r.expect_text("time_unit", h.time_unit, "1ns");
  r.expect_text("voltage_unit", h.voltage_unit, "1V");
  r.expect_text("current_unit", h.current_unit, "1uA");
  r.expect_text("leakage_power_unit", h.leakage_power_unit, "1pW");
  r.expect_text("pulling_resistance_unit", h.pulling_resistance_unit, "1kohm");

  const Attr* cap = r.once(lib, "capacitive_load_unit");
  if (!cap) fail_at(path, lib.line, "library " + h.library_name + " has no capacitive_load_unit");
  if (!cap->complex || cap->values.size() != 2)
    fail_at(path, cap->line, "capacitive_load_unit must be capacitive_load_unit (N,unit);");
  h.capacitive_load_unit_value = parse_number(cap->values[0], path, cap->line, "capacitive_load_unit");
  h.capacitive_load_unit_name = cap->values[1];
  if (h.capacitive_load_unit_value != 1 || h.capacitive_load_unit_name != "pf")
    fail_at(path, cap->line,
            "capacitive_load_unit is (" + fmt_num(h.capacitive_load_unit_value) + "," +
                h.capacitive_load_unit_name + "), expected (1,pf)");

  struct Num {
    const char* name;
    double* field;
    double expected;  // NaN: not fixed by the architecture
  };
  const double any = std::nan("");
  const Num nums[] = {
      {"input_threshold_pct_rise", &h.input_threshold_pct_rise, 50},
      {"input_threshold_pct_fall", &h.input_threshold_pct_fall, 50},
      {"output_threshold_pct_rise", &h.output_threshold_pct_rise, 50},
      {"output_threshold_pct_fall", &h.output_threshold_pct_fall, 50},
      {"slew_lower_threshold_pct_rise", &h.slew_lower_threshold_pct_rise, 20},
      {"slew_upper_threshold_pct_rise", &h.slew_upper_threshold_pct_rise, 80},
      {"slew_lower_threshold_pct_fall", &h.slew_lower_threshold_pct_fall, 20},
      {"slew_upper_threshold_pct_fall", &h.slew_upper_threshold_pct_fall, 80},
      {"slew_derate_from_library", &h.slew_derate_from_library, 1},
      {"nom_process", &h.nom_process, any},
      {"nom_temperature", &h.nom_temperature, 25},  // every deck's .temp
      {"nom_voltage", &h.nom_voltage, any},
  };
  for (const Num& n : nums) {
    *n.field = r.number(n.name);
    if (!std::isnan(n.expected)) r.expect_number(n.name, *n.field, n.expected);
  }

  std::map<std::string, const Group*> template_group;
  for (const Group& g : lib.groups) {
    if (g.type != "lu_table_template") continue;
    Template t = r.read_template(g);
    if (h.templates.count(t.name))
      fail_at(path, g.line, "lu_table_template " + t.name + " appears twice");
    template_group[t.name] = &g;
    h.templates[t.name] = t;
  }
  // The three templates the project writes: their axes, as the characteriser reads index_1 and
  // index_2, and the point counts their names state.
  struct Shape {
    const char* name;
    size_t n1, n2;
    const char* variable_1;
    const char* variable_2;
  };
  for (const Shape& s :
       {Shape{"TIMING_DELAY_7x7ds1", 7, 7, "input_net_transition", "total_output_net_capacitance"},
        Shape{"CONSTRAINT_4x4", 4, 4, "constrained_pin_transition", "related_pin_transition"},
        Shape{"mpw_CONSTRAINT_4x4", 4, 0, "constrained_pin_transition", ""}}) {
    auto it = h.templates.find(s.name);
    if (it == h.templates.end())
      fail_at(path, lib.line, "library " + h.library_name + " has no lu_table_template " + s.name);
    const Group& g = *template_group.at(s.name);
    r.expect_variable(g, "variable_1", s.variable_1);
    r.expect_variable(g, "variable_2", s.variable_2);
    r.expect_variable(g, "variable_3", "");
    if (it->second.index_1.size() != s.n1 || it->second.index_2.size() != s.n2)
      fail_at(path, g.line,
              std::string("lu_table_template ") + s.name + " has " +
                  std::to_string(it->second.index_1.size()) + "x" +
                  std::to_string(it->second.index_2.size()) + " points, expected " +
                  std::to_string(s.n1) + "x" + std::to_string(s.n2));
  }
  return h;
}

}  // namespace arcdelay::liberty
