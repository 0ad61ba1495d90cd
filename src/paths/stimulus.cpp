#include "paths/stimulus.h"

#include <filesystem>
#include <set>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "common/error.h"
#include "sta/types.h"

namespace arcdelay::paths {

namespace {

int line_of(const toml::node& node) { return static_cast<int>(node.source().begin.line); }

struct Table {
  const std::string& file;
  const toml::table& table;
  std::string where;
  int line = 0;

  void only(const std::set<std::string>& keys) const {
    for (const auto& [key, value] : table)
      if (!keys.count(std::string(key.str())))
        fail_at(file, line_of(value), fmt::format("unknown key {}{}", where, key.str()));
  }

  const toml::node& node(const std::string& key) const {
    const toml::node* n = table.get(key);
    if (!n) fail_at(file, line, fmt::format("missing key {}{}", where, key));
    return *n;
  }

  int integer(const std::string& key) const {
    const toml::node& n = node(key);
    if (!n.is_integer()) fail_at(file, line_of(n), fmt::format("{}{} must be an integer", where, key));
    return static_cast<int>(n.as_integer()->get());
  }

  std::string text(const std::string& key) const {
    const toml::node& n = node(key);
    if (!n.is_string()) fail_at(file, line_of(n), fmt::format("{}{} must be a string", where, key));
    return n.as_string()->get();
  }

  std::vector<int> integers(const std::string& key) const {
    const toml::node& n = node(key);
    const toml::array* list = n.as_array();
    if (!list) fail_at(file, line_of(n), fmt::format("{}{} must be a list of integers", where, key));
    std::vector<int> out;
    for (const toml::node& item : *list) {
      if (!item.is_integer()) fail_at(file, line_of(n), fmt::format("{}{} must be a list of integers", where, key));
      out.push_back(static_cast<int>(item.as_integer()->get()));
    }
    return out;
  }
};

const toml::array* array_of_tables(const std::string& file, const toml::table& top, const std::string& key) {
  const toml::node* n = top.get(key);
  if (!n) return nullptr;
  const toml::array* list = n->as_array();
  if (!list || !list->is_array_of_tables()) fail_at(file, line_of(*n), key + " must be written [[" + key + "]]");
  return list;
}

}  // namespace

const InputDrive* Stimulus::input(const std::string& port) const {
  for (const InputDrive& d : inputs)
    if (d.port == port) return &d;
  return nullptr;
}

const PathCycle* Stimulus::path(const std::string& to, int edge) const {
  for (const PathCycle& p : paths)
    if (p.to == to && p.edge == edge) return &p;
  return nullptr;
}

Stimulus read_stimulus(const std::string& file) {
  std::error_code ec;
  if (!std::filesystem::is_regular_file(file, ec)) fail_at(file, 0, "no such stimulus file");
  toml::table top;
  try {
    top = toml::parse_file(file);
  } catch (const toml::parse_error& e) {
    fail_at(file, static_cast<int>(e.source().begin.line), fmt::format("not TOML: {}", e.description()));
  }
  Stimulus s;
  s.file = file;
  const Table t{file, top, "", 0};
  t.only({"periods", "input", "path"});
  s.periods = t.integer("periods");
  if (s.periods < 1) fail_at(file, line_of(t.node("periods")), "periods must be at least 1");

  // Inputs
  if (const toml::array* inputs = array_of_tables(file, top, "input"))
    for (const toml::node& n : *inputs) {
      const Table in{file, *n.as_table(), "[[input]] ", line_of(n)};
      in.only({"port", "initial", "cycles"});
      InputDrive d;
      d.line = in.line;
      d.port = in.text("port");
      d.initial = in.integer("initial");
      if (d.initial != 0 && d.initial != 1) fail_at(file, line_of(in.node("initial")), "[[input]] initial must be 0 or 1");
      d.cycles = in.integers("cycles");
      for (size_t k = 0; k < d.cycles.size(); ++k) {
        if (d.cycles[k] < 0 || d.cycles[k] >= s.periods)
          fail_at(file, line_of(in.node("cycles")),
                  fmt::format("input {}: cycle {} lies outside the run's periods 0 to {}", d.port, d.cycles[k], s.periods - 1));
        if (k > 0 && d.cycles[k] <= d.cycles[k - 1])
          fail_at(file, line_of(in.node("cycles")), fmt::format("input {}: cycles must increase", d.port));
      }
      if (s.input(d.port)) fail_at(file, d.line, "input " + d.port + " is given twice");
      s.inputs.push_back(d);
    }

  // Paths
  if (const toml::array* paths = array_of_tables(file, top, "path"))
    for (const toml::node& n : *paths) {
      const Table p{file, *n.as_table(), "[[path]] ", line_of(n)};
      p.only({"to", "edge", "cycle"});
      PathCycle c;
      c.line = p.line;
      c.to = p.text("to");
      const std::string edge = p.text("edge");
      if (edge != "rise" && edge != "fall") fail_at(file, line_of(p.node("edge")), "[[path]] edge must be rise or fall");
      c.edge = edge == "rise" ? sta::kRise : sta::kFall;
      c.cycle = p.integer("cycle");
      if (c.cycle < 0 || c.cycle >= s.periods)
        fail_at(file, line_of(p.node("cycle")),
                fmt::format("path to {} {}: cycle {} lies outside the run's periods 0 to {}", c.to, edge, c.cycle, s.periods - 1));
      if (s.path(c.to, c.edge)) fail_at(file, c.line, "path to " + c.to + " " + edge + " is given twice");
      s.paths.push_back(c);
    }
  return s;
}

}  // namespace arcdelay::paths
