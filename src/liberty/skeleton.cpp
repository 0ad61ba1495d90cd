#include "liberty/skeleton.h"

#include <filesystem>
#include <set>

#include "common/error.h"
#include "liberty/parser.h"

namespace arcdelay::liberty {

namespace {

// Attributes the writer writes itself; a skeleton does not carry them.
const std::set<std::string> kWrittenByWriter = {"area", "capacitance", "related_power_pin",
                                                "related_ground_pin"};
const std::set<std::string> kStateGroups = {"latch", "ff", "statetable", "latch_bank", "ff_bank"};

const std::string& simple_value(const Attr& a, const std::string& file) {
  if (a.complex || a.values.size() != 1)
    fail_at(file, a.line, a.name + " must be a simple attribute (" + a.name + " : value ;)");
  return a.values[0];
}

void refuse_group(const Group& g, const std::string& file) {
  if (is_table_group(g.type))
    fail_at(file, g.line, "table group " + g.type + " in a skeleton; skeletons carry no numbers");
  fail_at(file, g.line, "group " + g.type + " is not allowed here in a skeleton");
}

SkeletonTiming read_timing(const Group& g, const std::string& cell, const std::string& pin,
                           const std::string& file) {
  SkeletonTiming t;
  t.key.cell = cell;
  t.key.pin = pin;
  t.line = g.line;
  for (const Attr& a : g.attrs) {
    const std::string& v = simple_value(a, file);
    if (a.name == "related_pin") t.key.related_pin = v;
    else if (a.name == "timing_type") t.key.timing_type = v;
    else if (a.name == "timing_sense") t.timing_sense = v;
    else if (a.name == "when") t.key.when = v;
    else fail_at(file, a.line, "attribute " + a.name + " is not allowed in a skeleton timing group");
  }
  for (const Group& c : g.groups) refuse_group(c, file);
  if (t.key.related_pin.empty()) fail_at(file, g.line, "timing group has no related_pin");
  if (t.key.timing_type.empty()) fail_at(file, g.line, "timing group has no timing_type");
  const std::string& tt = t.key.timing_type;
  if (is_delay_type(tt)) {
    if (t.timing_sense.empty())
      fail_at(file, g.line, "timing group with timing_type " + tt + " has no timing_sense");
    if (t.timing_sense != "positive_unate" && t.timing_sense != "negative_unate" &&
        t.timing_sense != "non_unate")
      fail_at(file, g.line, "timing_sense " + t.timing_sense + " is not a timing_sense");
  } else if (is_constraint_type(tt)) {
    if (!t.timing_sense.empty())
      fail_at(file, g.line, "timing_sense on a constraint (timing_type " + tt + ")");
  } else {
    fail_at(file, g.line, "timing_type " + tt + " is not one the project writes");
  }
  return t;
}

SkeletonPin read_pin(const Group& g, const std::string& cell, const std::string& file) {
  if (g.args.size() != 1) fail_at(file, g.line, "pin group needs one name");
  SkeletonPin p;
  p.name = g.args[0];
  for (const Attr& a : g.attrs) {
    if (kWrittenByWriter.count(a.name))
      fail_at(file, a.line, a.name + " is written by the writer; a skeleton does not carry it");
    const std::string& v = simple_value(a, file);
    if (a.name == "direction") p.direction = v;
    else if (a.name == "function") p.function = v;
    else p.extra.emplace_back(a.name, value_as_written(a, 0));
  }
  if (p.direction != "input" && p.direction != "output" && p.direction != "inout" &&
      p.direction != "internal")
    fail_at(file, g.line,
            "pin " + p.name + (p.direction.empty() ? " has no direction" : " has direction " + p.direction));
  for (const Group& c : g.groups) {
    if (c.type == "timing") p.timings.push_back(read_timing(c, cell, p.name, file));
    else refuse_group(c, file);
  }
  return p;
}

}  // namespace

bool is_delay_type(const std::string& t) {
  return t == "combinational" || t == "rising_edge" || t == "falling_edge" || t == "clear" ||
         t == "preset";
}

bool is_constraint_type(const std::string& t) {
  static const std::set<std::string> s = {"setup_rising",    "setup_falling",   "hold_rising",
                                          "hold_falling",    "recovery_rising", "recovery_falling",
                                          "removal_rising",  "removal_falling", "min_pulse_width"};
  return s.count(t) > 0;
}

bool is_table_group(const std::string& type) {
  return type == "cell_rise" || type == "rise_transition" || type == "cell_fall" ||
         type == "fall_transition" || type == "rise_constraint" || type == "fall_constraint";
}

Skeleton read_skeleton(const std::string& path) {
  Group g = parse_file(path);
  if (g.type != "cell" || g.args.size() != 1)
    fail_at(path, g.line, "a skeleton holds one cell (NAME) { ... } group, found " + g.type);
  Skeleton s;
  s.source = path;
  s.cell = g.args[0];
  for (const Attr& a : g.attrs) {
    if (kWrittenByWriter.count(a.name))
      fail_at(path, a.line, a.name + " is written by the writer; a skeleton does not carry it");
    simple_value(a, path);
    s.cell_attributes.emplace_back(a.name, value_as_written(a, 0));
  }
  for (const Group& c : g.groups) {
    if (c.type == "pin") {
      SkeletonPin p = read_pin(c, s.cell, path);
      if (s.pin(p.name)) fail_at(path, c.line, "pin " + p.name + " appears twice");
      s.pins.push_back(std::move(p));
    } else if (kStateGroups.count(c.type)) {
      for (const Group& t : c.groups) refuse_group(t, path);
      s.state_groups.push_back(format_group(c, 0));
    } else {
      refuse_group(c, path);
    }
  }
  std::map<ArcKey, int> seen;
  for (const SkeletonPin& p : s.pins) {
    for (const SkeletonTiming& t : p.timings) {
      if (!s.pin(t.key.related_pin))
        fail_at(path, t.line, "related_pin " + t.key.related_pin + " is not a pin of " + s.cell);
      auto [it, fresh] = seen.emplace(t.key, t.line);
      if (!fresh)
        fail_at(path, t.line,
                "timing group " + t.key.str() + " has the same pin, related_pin, timing_type and when as line " +
                    std::to_string(it->second));
    }
  }
  return s;
}

std::vector<Skeleton> read_skeletons(const std::string& dir, const std::vector<std::string>& cell_names) {
  std::vector<Skeleton> out;
  for (const std::string& name : cell_names) {
    std::string path = dir + "/" + name + ".lib";
    if (!std::filesystem::exists(path)) fail_at(path, 0, "skeleton of " + name + " not found");
    Skeleton s = read_skeleton(path);
    if (s.cell != name) fail_at(path, 0, "file holds cell " + s.cell + ", expected " + name);
    out.push_back(std::move(s));
  }
  return out;
}

std::vector<Skeleton> restrict_to_arcs(const std::vector<Skeleton>& skeletons,
                                       const std::vector<std::string>& arcs) {
  const std::set<std::string> wanted(arcs.begin(), arcs.end());
  std::set<std::string> found;
  std::vector<Skeleton> out;
  for (const Skeleton& sk : skeletons) {
    Skeleton s = sk;
    bool any = false;
    for (SkeletonPin& p : s.pins) {
      std::vector<SkeletonTiming> kept;
      for (const SkeletonTiming& t : p.timings)
        if (wanted.count(t.key.str())) {
          kept.push_back(t);
          found.insert(t.key.str());
        }
      any = any || !kept.empty();
      p.timings = kept;
    }
    if (any) out.push_back(std::move(s));
  }
  for (const std::string& a : wanted)
    if (!found.count(a)) throw Error("arc " + a + " is no timing group of the skeletons read");
  return out;
}

}  // namespace arcdelay::liberty
