// What the calculator reads of a full Liberty library (architecture §7.1): units, table
// templates, and each cell's pins, state groups and timing groups with their tables.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::liberty {

struct LibraryPin {
  std::string name;
  std::string direction;               // input, output, inout, internal
  std::optional<double> capacitance;   // in the library's capacitance unit
  std::string function;                // outputs; empty where absent
  bool clock = false;                  // clock : true
  bool clock_gate_enable = false;      // clock_gate_enable_pin or clock_gate_test_pin : true
  int line = 0;
};

// One timing group. A related_pin naming several pins gives one of these each.
struct LibraryTiming {
  std::string pin, related_pin;
  std::string timing_type;   // combinational where the group gives none
  std::string timing_sense;  // empty where the group gives none
  std::string when;
  std::map<std::string, Table> tables;  // cell_rise, rise_transition, ..., rise_constraint
  int line = 0;
};

// An ff or latch group.
struct StateGroup {
  std::string kind;                    // ff, latch
  std::string state, state_inverted;   // IQ, IQN
  std::string clocked_on, next_state;  // ff
  std::string enable, data_in;         // latch
  std::string clear, preset;
  int line = 0;
};

struct LibraryCell {
  std::string name;
  std::vector<LibraryPin> pins;
  std::vector<LibraryTiming> timings;
  std::vector<StateGroup> state_groups;
  bool clock_gate = false;   // clock_gating_integrated_cell
  bool statetable = false;
  int line = 0;
  const LibraryPin* pin(const std::string& name) const;
};

struct Library {
  std::string path, name;
  std::string time_unit;                 // "1ns"
  double capacitance_unit_value = 0;     // capacitive_load_unit (1,pf): 1 and "pf"
  std::string capacitance_unit_name;
  int time_unit_line = 0, capacitance_unit_line = 0;
  std::map<std::string, Template> templates;
  std::map<std::string, LibraryCell> cells;
};

// Reads a library file. Fails with file:line on a syntax error, a cell or pin given twice, a
// timing group without related_pin or naming a pin the cell lacks, a table that does not fit its
// index, or two timing groups of a pin with equal related_pin, timing_type and when.
Library read_library(const std::string& path);

}  // namespace arcdelay::liberty
