#include "liberty/library.h"

#include <set>
#include <tuple>

#include "common/error.h"
#include "common/text.h"
#include "liberty/parser.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"

namespace arcdelay::liberty {

namespace {

class Reader {
 public:
  explicit Reader(const std::string& path) : path_(path) {}

  Library read() {
    const Group lib = parse_file(path_);
    if (lib.type != "library" || lib.args.size() != 1)
      fail_at(path_, lib.line, "expected library (NAME) { ... }, found " + lib.type);
    Library out;
    out.path = path_;
    out.name = lib.args[0];
    if (const Attr* a = simple(lib, "time_unit")) {
      out.time_unit = a->values[0];
      out.time_unit_line = a->line;
    }
    if (const Attr* a = lib.attr("capacitive_load_unit")) {
      if (!a->complex || a->values.size() != 2)
        fail_at(path_, a->line, "capacitive_load_unit must be (VALUE, UNIT)");
      out.capacitance_unit_value = parse_number(a->values[0], path_, a->line, "capacitive_load_unit");
      out.capacitance_unit_name = lower(a->values[1]);
      out.capacitance_unit_line = a->line;
    }
    templates_ = read_templates(lib, path_);
    out.templates = templates_;
    for (const Group& g : lib.groups) {
      if (g.type != "cell") continue;
      LibraryCell cell = read_cell(g);
      if (out.cells.count(cell.name))
        fail_at(path_, g.line, "cell " + cell.name + " appears twice (first at line " +
                                   std::to_string(out.cells[cell.name].line) + ")");
      out.cells[cell.name] = std::move(cell);
    }
    return out;
  }

 private:
  const Attr* simple(const Group& g, const std::string& name) const {
    const Attr* a = g.attr(name);
    if (a && (a->complex || a->values.size() != 1))
      fail_at(path_, a->line, name + " must be a simple attribute (" + name + " : value ;)");
    return a;
  }

  std::string text(const Group& g, const std::string& name) const {
    const Attr* a = simple(g, name);
    return a ? a->values[0] : std::string();
  }

  LibraryCell read_cell(const Group& c) {
    if (c.args.size() != 1) fail_at(path_, c.line, "cell group needs one name");
    LibraryCell cell;
    cell.name = c.args[0];
    cell.line = c.line;
    cell.clock_gate = c.attr("clock_gating_integrated_cell") != nullptr;
    for (const Group& g : c.groups) {
      if (g.type == "pin") {
        if (g.args.empty()) fail_at(path_, g.line, "pin group needs a name");
        for (const std::string& name : g.args) read_pin(g, name, &cell);
      } else if (g.type == "ff" || g.type == "latch") {
        cell.state_groups.push_back(read_state(g));
      } else if (g.type == "statetable") {
        cell.statetable = true;
      } else if (g.type == "bus" || g.type == "bundle") {
        fail_at(path_, g.line, "cell " + cell.name + ": " + g.type + " groups are not read");
      }
    }
    for (const LibraryTiming& t : cell.timings)
      if (!cell.pin(t.related_pin))
        fail_at(path_, t.line, "related_pin " + t.related_pin + " is not a pin of cell " + cell.name);
    return cell;
  }

  void read_pin(const Group& g, const std::string& name, LibraryCell* cell) {
    if (const LibraryPin* first = cell->pin(name))
      fail_at(path_, g.line, "pin " + name + " of cell " + cell->name + " appears twice (first at line " +
                                 std::to_string(first->line) + ")");
    LibraryPin pin;
    pin.name = name;
    pin.line = g.line;
    pin.direction = text(g, "direction");
    if (const Attr* a = simple(g, "capacitance"))
      pin.capacitance = parse_number(a->values[0], path_, a->line, "capacitance");
    pin.function = text(g, "function");
    pin.clock = text(g, "clock") == "true";
    pin.clock_gate_enable = text(g, "clock_gate_enable_pin") == "true" || text(g, "clock_gate_test_pin") == "true";
    cell->pins.push_back(pin);

    std::set<std::tuple<std::string, std::string, std::string>> seen;
    for (const Group& t : g.groups) {
      if (t.type != "timing") continue;
      const Attr* related = simple(t, "related_pin");
      if (!related) fail_at(path_, t.line, "timing group has no related_pin");
      const std::vector<std::string> related_pins = split_ws(related->values[0]);
      if (related_pins.empty()) fail_at(path_, related->line, "related_pin is empty");
      for (const std::string& rp : related_pins) {
        LibraryTiming timing;
        timing.pin = name;
        timing.related_pin = rp;
        timing.timing_type = text(t, "timing_type");
        if (timing.timing_type.empty()) timing.timing_type = "combinational";
        timing.timing_sense = text(t, "timing_sense");
        timing.when = text(t, "when");
        timing.line = t.line;
        for (const Group& table : t.groups) {
          if (!is_table_group(table.type)) continue;
          if (timing.tables.count(table.type))
            fail_at(path_, table.line, table.type + " appears twice in one timing group");
          timing.tables[table.type] = read_table(table, templates_, path_);
        }
        if (!seen.insert({rp, timing.timing_type, timing.when}).second)
          fail_at(path_, t.line, "pin " + name + " of cell " + cell->name + " has two timing groups " +
                                     rp + "/" + timing.timing_type +
                                     (timing.when.empty() ? "" : " when " + timing.when));
        cell->timings.push_back(std::move(timing));
      }
    }
  }

  StateGroup read_state(const Group& g) {
    StateGroup s;
    s.kind = g.type;
    s.line = g.line;
    if (!g.args.empty()) s.state = g.args[0];
    if (g.args.size() > 1) s.state_inverted = g.args[1];
    s.clocked_on = text(g, "clocked_on");
    s.next_state = text(g, "next_state");
    s.enable = text(g, "enable");
    s.data_in = text(g, "data_in");
    s.clear = text(g, "clear");
    s.preset = text(g, "preset");
    return s;
  }

  std::string path_;
  std::map<std::string, Template> templates_;
};

}  // namespace

const LibraryPin* LibraryCell::pin(const std::string& name) const {
  for (const LibraryPin& p : pins)
    if (p.name == name) return &p;
  return nullptr;
}

Library read_library(const std::string& path) { return Reader(path).read(); }

}  // namespace arcdelay::liberty
