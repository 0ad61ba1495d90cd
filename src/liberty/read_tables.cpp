#include "liberty/read_tables.h"

#include <algorithm>
#include <fstream>
#include <sstream>

#include "common/error.h"
#include "liberty/parser.h"
#include "liberty/skeleton.h"

namespace arcdelay::liberty {

namespace {

const std::string* simple(const Group& g, const std::string& name, const std::string& file) {
  const Attr* a = g.attr(name);
  if (!a) return nullptr;
  if (a->complex || a->values.size() != 1)
    fail_at(file, a->line, name + " must be a simple attribute (" + name + " : value ;)");
  return &a->values[0];
}

std::vector<double> index_attr(const Group& g, const std::string& name, const std::string& file) {
  const Attr* a = g.attr(name);
  if (!a) return {};
  if (!a->complex || a->values.size() != 1)
    fail_at(file, a->line, name + " must be one quoted list: " + name + " (\"...\");");
  return parse_number_list(a->values[0], file, a->line, name);
}

}  // namespace

std::map<std::string, Template> read_templates(const Group& lib, const std::string& file) {
  std::map<std::string, Template> templates;
  for (const Group& g : lib.groups) {
    if (g.type != "lu_table_template" || g.args.size() != 1) continue;
    Template t;
    t.name = g.args[0];
    if (const std::string* v = simple(g, "variable_1", file)) t.variable_1 = *v;
    if (const std::string* v = simple(g, "variable_2", file)) t.variable_2 = *v;
    t.index_1 = index_attr(g, "index_1", file);
    t.index_2 = index_attr(g, "index_2", file);
    templates[t.name] = t;
  }
  return templates;
}

Table read_table(const Group& g, const std::map<std::string, Template>& templates,
                 const std::string& file) {
  if (g.args.size() != 1) fail_at(file, g.line, g.type + " needs one template name");
  Table t;
  t.template_name = g.args[0];
  auto it = templates.find(t.template_name);
  t.index_1 = index_attr(g, "index_1", file);
  t.index_2 = index_attr(g, "index_2", file);
  if (it != templates.end()) {
    if (t.index_1.empty()) t.index_1 = it->second.index_1;
    if (t.index_2.empty()) t.index_2 = it->second.index_2;
  }
  if (t.index_1.empty())
    fail_at(file, g.line, g.type + " has no index_1 and no lu_table_template " + t.template_name);
  const Attr* v = g.attr("values");
  if (!v || !v->complex) fail_at(file, g.line, g.type + " has no values (...)");
  for (const std::string& row : v->values) t.values.push_back(parse_number_list(row, file, v->line, "values"));
  size_t rows = t.index_2.empty() ? 1 : t.index_1.size();
  size_t cols = t.index_2.empty() ? t.index_1.size() : t.index_2.size();
  if (t.values.size() != rows)
    fail_at(file, v->line, g.type + " has " + std::to_string(t.values.size()) + " rows of values, index_1 has " +
                               std::to_string(rows));
  for (const auto& r : t.values)
    if (r.size() != cols)
      fail_at(file, v->line, g.type + " has a row of " + std::to_string(r.size()) + " values, index has " +
                                 std::to_string(cols));
  return t;
}

std::map<std::string, CellData> read_library_tables(const std::string& path) {
  Group lib = parse_file(path);
  if (lib.type != "library") fail_at(path, lib.line, "expected library (NAME) { ... }, found " + lib.type);
  const std::map<std::string, Template> templates = read_templates(lib, path);

  std::map<std::string, CellData> out;
  for (const Group& c : lib.groups) {
    if (c.type != "cell") continue;
    if (c.args.size() != 1) fail_at(path, c.line, "cell group needs one name");
    CellData cd;
    cd.cell = c.args[0];
    if (out.count(cd.cell)) fail_at(path, c.line, "cell " + cd.cell + " appears twice");
    if (const std::string* a = simple(c, "area", path))
      cd.area_um2 = parse_number(*a, path, c.attr("area")->line, "area");
    std::map<ArcKey, int> lines;
    for (const Group& p : c.groups) {
      if (p.type != "pin") continue;
      if (p.args.size() != 1) fail_at(path, p.line, "pin group needs one name");
      const std::string& pin = p.args[0];
      const std::string* dir = simple(p, "direction", path);
      const std::string* cap = simple(p, "capacitance", path);
      if (cap && dir && (*dir == "input" || *dir == "inout"))
        cd.pin_cap_pf[pin] = parse_number(*cap, path, p.attr("capacitance")->line, "capacitance");
      for (const Group& t : p.groups) {
        if (t.type != "timing") continue;
        ArcTables arc;
        arc.key.cell = cd.cell;
        arc.key.pin = pin;
        const std::string* rp = simple(t, "related_pin", path);
        if (!rp) fail_at(path, t.line, "timing group has no related_pin");
        arc.key.related_pin = *rp;
        const std::string* tt = simple(t, "timing_type", path);
        arc.key.timing_type = tt ? *tt : "combinational";
        if (const std::string* w = simple(t, "when", path)) arc.key.when = *w;
        for (const Group& tab : t.groups) {
          if (!is_table_group(tab.type)) continue;
          if (arc.tables.count(tab.type)) fail_at(path, tab.line, tab.type + " appears twice in one timing group");
          arc.tables[tab.type] = read_table(tab, templates, path);
        }
        auto [it, fresh] = lines.emplace(arc.key, t.line);
        if (!fresh)
          fail_at(path, t.line, "timing group " + arc.key.str() + " appears twice (first at line " +
                                    std::to_string(it->second) + ")");
        cd.arcs[arc.key] = std::move(arc);
      }
    }
    out[cd.cell] = std::move(cd);
  }
  return out;
}

CellData fit_to_skeleton(const CellData& lib, const Skeleton& sk, std::vector<std::string>* dropped,
                         const WhenMatch& same_when) {
  CellData out;
  out.cell = lib.cell;
  out.area_um2 = lib.area_um2;
  out.pin_cap_pf = lib.pin_cap_pf;
  auto loose = [](const ArcKey& k) { return k.cell + "/" + k.pin + "/" + k.related_pin + "/" + k.timing_type; };
  std::map<std::string, int> in_lib, in_sk;
  for (const auto& [k, a] : lib.arcs) ++in_lib[loose(k)];
  std::map<ArcKey, bool> exact;
  for (const auto& p : sk.pins)
    for (const auto& t : p.timings) {
      ++in_sk[loose(t.key)];
      if (lib.arcs.count(t.key)) exact[t.key] = true;
    }
  std::map<ArcKey, bool> taken;
  for (const auto& p : sk.pins)
    for (const auto& t : p.timings) {
      auto it = lib.arcs.find(t.key);
      if (it == lib.arcs.end() && in_lib[loose(t.key)] == 1 && in_sk[loose(t.key)] == 1)
        for (auto j = lib.arcs.begin(); j != lib.arcs.end(); ++j)
          if (loose(j->first) == loose(t.key)) it = j;
      if (it == lib.arcs.end() && same_when) {
        int found = 0;
        for (auto j = lib.arcs.begin(); j != lib.arcs.end(); ++j)
          if (loose(j->first) == loose(t.key) && !exact.count(j->first) && same_when(t.key, j->first.when)) {
            it = j;
            ++found;
          }
        if (found != 1 || taken.count(it->first)) it = lib.arcs.end();
      }
      if (it == lib.arcs.end()) continue;
      ArcTables a = it->second;
      a.key = t.key;
      out.arcs[t.key] = a;
      taken[it->first] = true;
    }
  if (dropped)
    for (const auto& [k, a] : lib.arcs)
      if (!taken.count(k)) dropped->push_back(k.str() + ": in the library, not in the skeleton");
  return out;
}

std::vector<std::string> library_comment(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) fail_at(path, 0, "cannot open Liberty file");
  std::ostringstream ss;
  ss << in.rdbuf();
  const std::string text = ss.str();
  std::vector<std::string> lines;
  if (text.rfind("/*\n", 0) != 0) return lines;
  const size_t end = text.find("*/");
  if (end == std::string::npos) fail_at(path, 1, "the leading comment does not end");
  std::istringstream body(text.substr(3, end - 3));
  std::string l;
  while (std::getline(body, l)) lines.push_back(l.empty() || l[0] != ' ' ? l : l.substr(1));
  return lines;
}

std::optional<std::set<std::string>> carried_groups(const std::string& path) {
  const auto lines = library_comment(path);
  const auto head = std::find_if(lines.begin(), lines.end(), [](const std::string& l) {
    return l == kCarriedHead || l == kCarriedSampleHead;
  });
  if (head == lines.end()) return std::nullopt;
  // Line k of the comment is line k + 2 of the file, after "/*".
  const auto file_line = [&](auto it) { return static_cast<int>(it - lines.begin()) + 2; };
  std::set<std::string> out;
  for (auto it = head + 1; it != lines.end(); ++it) {
    if (*it == kCarriedTail) {
      if (out.empty()) fail_at(path, file_line(it), "the list of timing groups in the leading comment is empty");
      return out;
    }
    if (it->rfind("  ", 0) != 0 || it->size() == 2)
      fail_at(path, file_line(it), "the list of timing groups in the leading comment holds '" + *it + "'");
    out.insert(it->substr(2));
  }
  fail_at(path, file_line(head), "the list of timing groups in the leading comment does not end");
}

std::string library_name(const std::string& path) {
  const Group lib = parse_file(path);
  if (lib.type != "library" || lib.args.size() != 1)
    fail_at(path, lib.line, "expected library (NAME) { ... }, found " + lib.type);
  return lib.args[0];
}

}  // namespace arcdelay::liberty
