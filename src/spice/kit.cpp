#include "spice/kit.h"

#include <algorithm>
#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "common/error.h"
#include "common/text.h"

namespace fs = std::filesystem;

namespace arcdelay::spice {

namespace {

bool is_mos_model(const std::string& m, char* type) {
  const std::string l = lower(m);
  if (l == "sg13_lv_nmos" || l == "sg13_hv_nmos") { *type = 'n'; return true; }
  if (l == "sg13_lv_pmos" || l == "sg13_hv_pmos") { *type = 'p'; return true; }
  return false;
}

}  // namespace

KitPaths kit_paths(const std::string& kit) {
  if (kit != "ihp-sg13g2")
    throw Error("kit '" + kit + "' is not on this machine; the only kit is ihp-sg13g2");
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set: the kit ihp-sg13g2 cannot be found");
  KitPaths p;
  p.root = std::string(root) + "/" + kit;
  p.spiceinit = p.root + "/libs.tech/ngspice/.spiceinit";
  p.models_dir = p.root + "/libs.tech/ngspice/models";
  p.stdcell_spice = p.root + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
  p.typ_liberty = p.root + "/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
  p.lef = p.root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
  for (const auto& f : {p.spiceinit, p.models_dir + "/cornerMOSlv.lib", p.stdcell_spice,
                        p.typ_liberty, p.lef})
    if (!fs::exists(f)) throw Error(f + ": missing from the kit");
  return p;
}

std::map<std::string, Subckt> read_subckts(const std::string& path) {
  std::ifstream in(path);
  if (!in) fail_at(path, 0, "cannot open");
  // Join continuation lines, keeping the line number of each logical line's start.
  std::vector<std::pair<int, std::string>> lines;
  std::string raw;
  int n = 0;
  while (std::getline(in, raw)) {
    ++n;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    std::string t = raw;
    const auto first = t.find_first_not_of(" \t");
    if (first == std::string::npos) continue;
    t = t.substr(first);
    if (t[0] == '*') continue;
    if (const auto sc = t.find(';'); sc != std::string::npos) t = t.substr(0, sc);
    if (t.find_first_not_of(" \t") == std::string::npos) continue;  // a ';' comment line
    if (t[0] == '+') {
      if (lines.empty()) fail_at(path, n, "continuation line with nothing to continue");
      lines.back().second += " " + t.substr(1);
      continue;
    }
    lines.emplace_back(n, t);
  }
  std::map<std::string, Subckt> out;
  Subckt* cur = nullptr;
  Subckt building;
  for (const auto& [ln, text] : lines) {
    auto tok = split_ws(text);
    const std::string head = lower(tok[0]);
    if (head == ".subckt") {
      if (cur) fail_at(path, ln, ".subckt inside .subckt " + cur->name);
      if (tok.size() < 2) fail_at(path, ln, ".subckt without a name");
      building = Subckt{};
      building.name = tok[1];
      building.file = path;
      building.line = ln;
      for (size_t i = 2; i < tok.size(); ++i) {
        if (tok[i].find('=') != std::string::npos) break;
        building.ports.push_back(tok[i]);
      }
      cur = &building;
    } else if (head == ".ends") {
      if (!cur) fail_at(path, ln, ".ends without .subckt");
      if (out.count(cur->name)) fail_at(path, ln, "subcircuit " + cur->name + " defined twice");
      out[cur->name] = std::move(building);
      cur = nullptr;
    } else if (cur && (head[0] == 'x')) {
      Instance inst;
      inst.name = tok[0];
      inst.line = ln;
      size_t i = 1;
      std::vector<std::string> rest;
      for (; i < tok.size() && tok[i].find('=') == std::string::npos; ++i) rest.push_back(tok[i]);
      if (rest.size() < 2) fail_at(path, ln, "instance " + inst.name + " has no nodes or model");
      inst.model = rest.back();
      rest.pop_back();
      inst.nodes = rest;
      for (; i < tok.size(); ++i) inst.params += (inst.params.empty() ? "" : " ") + tok[i];
      cur->instances.push_back(inst);
    } else if (cur && head[0] != '.') {
      fail_at(path, ln, "element '" + tok[0] + "' in " + cur->name +
                            " is not a subcircuit instance; the reader knows only X lines");
    }
  }
  if (cur) fail_at(path, cur->line, ".subckt " + cur->name + " has no .ends");
  return out;
}

namespace {

void flatten_into(const std::map<std::string, Subckt>& lib, const Subckt& sc,
                  const std::string& prefix, const std::map<std::string, std::string>& portmap,
                  std::vector<Mos>& out, int depth) {
  if (depth > 20) fail_at(sc.file, sc.line, "subcircuit nesting deeper than 20 in " + sc.name);
  auto net = [&](const std::string& n) {
    auto it = portmap.find(n);
    if (it != portmap.end()) return it->second;
    return prefix + n;
  };
  for (const auto& inst : sc.instances) {
    char type = 0;
    const std::string path = prefix + lower(inst.name);
    if (is_mos_model(inst.model, &type)) {
      if (inst.nodes.size() != 4)
        fail_at(sc.file, inst.line, "MOS " + inst.name + " needs 4 nodes d g s b");
      Mos m;
      m.path = path;
      m.type = type;
      m.model = lower(inst.model);
      m.d = net(inst.nodes[0]);
      m.g = net(inst.nodes[1]);
      m.s = net(inst.nodes[2]);
      m.b = net(inst.nodes[3]);
      m.params = inst.params;
      out.push_back(m);
      continue;
    }
    auto it = lib.find(inst.model);
    if (it == lib.end())
      fail_at(sc.file, inst.line, "instance " + inst.name + " of unknown model " + inst.model);
    const Subckt& child = it->second;
    if (child.ports.size() != inst.nodes.size())
      fail_at(sc.file, inst.line, "instance " + inst.name + " has " +
                                      std::to_string(inst.nodes.size()) + " nodes; " +
                                      child.name + " has " + std::to_string(child.ports.size()));
    std::map<std::string, std::string> pm;
    for (size_t i = 0; i < child.ports.size(); ++i) pm[child.ports[i]] = net(inst.nodes[i]);
    flatten_into(lib, child, path + ".", pm, out, depth + 1);
  }
}

}  // namespace

std::vector<Mos> flatten_cell(const std::map<std::string, Subckt>& lib, const std::string& cell) {
  auto it = lib.find(cell);
  if (it == lib.end()) throw Error("cell " + cell + " is not in the kit's SPICE library");
  std::map<std::string, std::string> pm;
  for (const auto& p : it->second.ports) pm[p] = p;
  std::vector<Mos> out;
  flatten_into(lib, it->second, "", pm, out, 0);
  if (out.empty()) fail_at(it->second.file, it->second.line, "cell " + cell + " has no MOS device");
  return out;
}

std::string psp_device_name(const std::string& model) { return "n" + lower(model); }

}  // namespace arcdelay::spice
