#include "liberty/writer.h"

#include <cmath>
#include <cstdio>
#include <optional>
#include <sstream>

#include "common/error.h"
#include "liberty/skeleton.h"

namespace arcdelay::liberty {

namespace {

// Table values and indices: 6 significant digits (0.01 ps at 1 ns).
std::string g6(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6g", v);
  return b;
}

// Header numbers as read (1.2, 25, 50).
std::string g10(double v) {
  char b[32];
  std::snprintf(b, sizeof b, "%.10g", v);
  return b;
}

std::string list(const std::vector<double>& v) {
  std::string s;
  for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + g6(v[i]);
  return s;
}

std::string q(const std::string& s) { return "\"" + s + "\""; }

// Indents every line of a block by n spaces.
std::string indent(const std::string& block, int n) {
  std::string pad(n, ' '), out;
  std::istringstream in(block);
  std::string line;
  while (std::getline(in, line)) out += (line.empty() ? "" : pad) + line + "\n";
  return out;
}

const char* const kTableOrder[] = {"cell_rise",       "rise_transition", "cell_fall",
                                   "fall_transition", "rise_constraint", "fall_constraint"};

// Why a table cannot be written, or nullopt.
std::optional<std::string> table_problem(const Header& h, const std::string& name, const Table& t) {
  auto it = h.templates.find(t.template_name);
  if (it == h.templates.end()) return name + " names lu_table_template " + t.template_name + ", not in the header";
  bool two_d = !it->second.index_2.empty();
  if (t.index_1.empty() || two_d != !t.index_2.empty())
    return name + " index does not fit " + t.template_name;
  size_t rows = two_d ? t.index_1.size() : 1;
  size_t cols = two_d ? t.index_2.size() : t.index_1.size();
  if (t.values.size() != rows) return name + " has " + std::to_string(t.values.size()) + " rows, index has " + std::to_string(rows);
  for (const auto& r : t.values) {
    if (r.size() != cols) return name + " has a row of " + std::to_string(r.size()) + " values, index has " + std::to_string(cols);
    for (double v : r)
      if (!std::isfinite(v)) return name + " has a non-finite value";
  }
  for (const auto* idx : {&t.index_1, &t.index_2})
    for (double v : *idx)
      if (!std::isfinite(v)) return name + " has a non-finite index";
  return std::nullopt;
}

// Why an arc cannot be written, or nullopt. Delay arcs need cell_rise, rise_transition,
// cell_fall and fall_transition; clear and preset need one complete direction (a clear moves
// its output one way only); setup and hold need rise_constraint and fall_constraint; recovery,
// removal and min_pulse_width need one of them (a release edge, a pulse of one level).
std::optional<std::string> arc_problem(const Header& h, const std::string& timing_type,
                                       const ArcTables* arc) {
  if (!arc || arc->tables.empty()) return std::string("no tables");
  auto has = [&](const char* n) { return arc->tables.count(n) > 0; };
  for (const auto& [name, t] : arc->tables) {
    if (is_constraint_type(timing_type) != (name == "rise_constraint" || name == "fall_constraint") ||
        !is_table_group(name))
      return name + " table does not belong to timing_type " + timing_type;
    if (auto p = table_problem(h, name, t)) return p;
  }
  std::vector<const char*> need;
  if (timing_type.rfind("setup_", 0) == 0 || timing_type.rfind("hold_", 0) == 0) {
    need = {"rise_constraint", "fall_constraint"};
  } else if (is_constraint_type(timing_type)) {
    if (!has("rise_constraint") && !has("fall_constraint")) return std::string("no constraint table");
  } else if (timing_type == "clear" || timing_type == "preset") {
    bool rise = has("cell_rise") || has("rise_transition");
    bool fall = has("cell_fall") || has("fall_transition");
    if (rise) need.insert(need.end(), {"cell_rise", "rise_transition"});
    if (fall) need.insert(need.end(), {"cell_fall", "fall_transition"});
  } else {
    need = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
  }
  for (const char* n : need)
    if (!has(n)) return std::string("no ") + n + " table";
  return std::nullopt;
}

void write_table(std::string& o, const std::string& name, const Table& t) {
  o += "        " + name + " (" + t.template_name + ") {\n";
  o += "          index_1 (" + q(list(t.index_1)) + ");\n";
  if (!t.index_2.empty()) o += "          index_2 (" + q(list(t.index_2)) + ");\n";
  o += "          values ( \\\n";
  for (size_t i = 0; i < t.values.size(); ++i)
    o += "            " + q(list(t.values[i])) + (i + 1 < t.values.size() ? ", \\\n" : " \\\n");
  o += "          );\n";
  o += "        }\n";
}

void write_header(std::string& o, const Header& h, const std::string& name) {
  o += "library (" + name + ") {\n";
  o += "  delay_model : " + h.delay_model + ";\n";
  o += "  time_unit : " + q(h.time_unit) + ";\n";
  o += "  voltage_unit : " + q(h.voltage_unit) + ";\n";
  o += "  current_unit : " + q(h.current_unit) + ";\n";
  o += "  leakage_power_unit : " + q(h.leakage_power_unit) + ";\n";
  o += "  pulling_resistance_unit : " + q(h.pulling_resistance_unit) + ";\n";
  o += "  capacitive_load_unit (" + g10(h.capacitive_load_unit_value) + "," +
       h.capacitive_load_unit_name + ");\n";
  const std::pair<const char*, double> nums[] = {
      {"input_threshold_pct_rise", h.input_threshold_pct_rise},
      {"input_threshold_pct_fall", h.input_threshold_pct_fall},
      {"output_threshold_pct_rise", h.output_threshold_pct_rise},
      {"output_threshold_pct_fall", h.output_threshold_pct_fall},
      {"slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise},
      {"slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise},
      {"slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall},
      {"slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall},
      {"slew_derate_from_library", h.slew_derate_from_library},
      {"nom_process", h.nom_process},
      {"nom_temperature", h.nom_temperature},
      {"nom_voltage", h.nom_voltage},
  };
  for (const auto& [n, v] : nums) o += std::string("  ") + n + " : " + g10(v) + ";\n";
  o += "  operating_conditions (" + name + ") {\n";
  o += "    process : " + g10(h.nom_process) + ";\n";
  o += "    temperature : " + g10(h.nom_temperature) + ";\n";
  o += "    voltage : " + g10(h.nom_voltage) + ";\n";
  o += "  }\n";
  o += "  default_operating_conditions : " + name + ";\n";
  o += "  voltage_map (VDD, " + g10(h.nom_voltage) + ");\n";
  o += "  voltage_map (VSS, 0);\n";
  for (const auto& [tn, t] : h.templates) {
    o += "  lu_table_template (" + tn + ") {\n";
    o += "    variable_1 : " + t.variable_1 + ";\n";
    if (!t.variable_2.empty()) o += "    variable_2 : " + t.variable_2 + ";\n";
    o += "    index_1 (" + q(list(t.index_1)) + ");\n";
    if (!t.index_2.empty()) o += "    index_2 (" + q(list(t.index_2)) + ");\n";
    o += "  }\n";
  }
}

}  // namespace

std::string write_library(const Header& header, const std::string& library_name,
                          const std::vector<std::string>& comment_lines,
                          const std::vector<Skeleton>& skeletons,
                          const std::map<std::string, CellData>& data,
                          std::vector<std::string>* left_out) {
  auto leave = [&](const std::string& what) {
    if (left_out) left_out->push_back(what);
  };
  std::string o = "/*\n";
  for (const std::string& l : comment_lines) {
    if (l.find("*/") != std::string::npos) throw Error("comment line holds */: " + l);
    o += (l.empty() ? "" : " ") + l + "\n";
  }
  o += "*/\n";
  write_header(o, header, library_name);

  for (const Skeleton& sk : skeletons) {
    auto dit = data.find(sk.cell);
    if (dit == data.end()) {
      leave(sk.cell + ": no data");
      continue;
    }
    const CellData& cd = dit->second;
    if (!(cd.area_um2 > 0)) {
      leave(sk.cell + ": no area");
      continue;
    }
    bool caps = true;
    for (const SkeletonPin& p : sk.pins) {
      if ((p.direction == "input" || p.direction == "inout") && !cd.pin_cap_pf.count(p.name)) {
        leave(sk.cell + ": input pin " + p.name + " has no measured capacitance");
        caps = false;
      }
    }
    if (!caps) continue;
    for (const auto& [key, arc] : cd.arcs) {
      const SkeletonPin* p = sk.pin(key.pin);
      bool found = false;
      if (p)
        for (const SkeletonTiming& t : p->timings) found = found || t.key == key;
      if (!found) leave(key.str() + ": in the data, not in the skeleton");
    }

    o += "  cell (" + sk.cell + ") {\n";
    o += "    area : " + g6(cd.area_um2) + ";\n";
    o += "    pg_pin (VDD) {\n      voltage_name : VDD;\n      pg_type : primary_power;\n    }\n";
    o += "    pg_pin (VSS) {\n      voltage_name : VSS;\n      pg_type : primary_ground;\n    }\n";
    for (const auto& [n, v] : sk.cell_attributes) o += "    " + n + " : " + v + ";\n";
    for (const std::string& sg : sk.state_groups) o += indent(sg, 4);
    for (const SkeletonPin& p : sk.pins) {
      o += "    pin (" + p.name + ") {\n";
      o += "      direction : " + p.direction + ";\n";
      if (p.direction != "internal")
        o += "      related_power_pin : VDD;\n      related_ground_pin : VSS;\n";
      if (!p.function.empty()) o += "      function : " + q(p.function) + ";\n";
      for (const auto& [n, v] : p.extra) o += "      " + n + " : " + v + ";\n";
      if (p.direction == "input" || p.direction == "inout")
        o += "      capacitance : " + g6(cd.pin_cap_pf.at(p.name)) + ";\n";
      for (const SkeletonTiming& t : p.timings) {
        auto ait = cd.arcs.find(t.key);
        const ArcTables* arc = ait == cd.arcs.end() ? nullptr : &ait->second;
        if (auto why = arc_problem(header, t.key.timing_type, arc)) {
          leave(t.key.str() + ": " + *why);
          continue;
        }
        o += "      timing () {\n";
        o += "        related_pin : " + q(t.key.related_pin) + ";\n";
        o += "        timing_type : " + t.key.timing_type + ";\n";
        if (!t.timing_sense.empty()) o += "        timing_sense : " + t.timing_sense + ";\n";
        if (!t.key.when.empty()) o += "        when : " + q(t.key.when) + ";\n";
        for (const char* n : kTableOrder) {
          auto tit = arc->tables.find(n);
          if (tit != arc->tables.end()) write_table(o, n, tit->second);
        }
        o += "      }\n";
      }
      o += "    }\n";
    }
    o += "  }\n";
  }
  o += "}\n";
  return o;
}

}  // namespace arcdelay::liberty
