// In-memory model of what the project writes into Liberty: the kit header it matches,
// the cell skeletons it fills, and the measured tables keyed as Liberty names them.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace arcdelay::liberty {

// lu_table_template of the kit's typical library.
struct Template {
  std::string name;
  std::string variable_1, variable_2;  // empty variable_2 for a 1-D template
  std::vector<double> index_1, index_2;
};

// The header of the shipped typical library, read at run time (architecture §6.1).
struct Header {
  std::string source;                   // path of the Liberty file it was read from
  std::string library_name;             // e.g. sg13g2_stdcell_typ_1p20V_25C
  std::string time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
  double capacitive_load_unit_value = 0;  // capacitive_load_unit (1,pf): 1
  std::string capacitive_load_unit_name;  // "pf"
  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_upper_threshold_pct_rise = 0;
  double slew_lower_threshold_pct_fall = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
  double nom_process = 0, nom_temperature = 0, nom_voltage = 0;
  std::string delay_model;              // table_lookup
  std::map<std::string, Template> templates;  // TIMING_DELAY_7x7ds1, CONSTRAINT_4x4, mpw_CONSTRAINT_4x4
  // Seconds per Liberty time unit and farads per Liberty capacitance unit (1e-9, 1e-12).
  double time_scale() const;
  double cap_scale() const;
};

// Identity of one timing group: cell, pin, related_pin, timing_type and when.
// The `when` is part of the key (second review, case 2): two groups that differ only in
// their `when` are two arcs; two groups with equal keys are an error.
struct ArcKey {
  std::string cell, pin, related_pin, timing_type, when;
  std::string str() const;  // "cell/pin/related_pin/timing_type[/when]"
  bool operator<(const ArcKey& o) const;
  bool operator==(const ArcKey& o) const;
};

// One timing group of a skeleton.
struct SkeletonTiming {
  ArcKey key;
  std::string timing_sense;  // positive_unate, negative_unate, non_unate
  int line = 0;              // line in the skeleton file
};

struct SkeletonPin {
  std::string name;
  std::string direction;     // input, output, internal
  std::string function;      // outputs; empty otherwise
  std::vector<SkeletonTiming> timings;
  // Simple attributes of the pin other than direction/function (e.g. clock : true,
  // clock_gate_enable_pin : true), written as they stand.
  std::vector<std::pair<std::string, std::string>> extra;
};

// A cell skeleton (cells/CELL.lib): pins, functions, arcs and state groups, no tables.
struct Skeleton {
  std::string source;        // file it was read from
  std::string cell;
  std::vector<SkeletonPin> pins;  // in file order
  // Liberty text of each state group (latch, ff, statetable) and of other cell-level
  // simple attributes (clock_gating_integrated_cell ...), re-emitted verbatim, indented.
  std::vector<std::string> state_groups;
  std::vector<std::pair<std::string, std::string>> cell_attributes;
  const SkeletonPin* pin(const std::string& name) const;
};

// A 2-D NLDM table in Liberty units (ns, pF) with its template name.
struct Table {
  std::string template_name;
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;  // values[i][j]: index_1[i], index_2[j]
};

// Tables of one arc by Liberty group name: cell_rise, rise_transition, cell_fall,
// fall_transition, rise_constraint, fall_constraint.
struct ArcTables {
  ArcKey key;
  std::map<std::string, Table> tables;
};

// Everything measured for one cell at one corner, ready to be written.
struct CellData {
  std::string cell;
  double area_um2 = 0;                       // from the kit's LEF
  std::map<std::string, double> pin_cap_pf;  // input pin capacitance, pF
  std::map<ArcKey, ArcTables> arcs;
};

}  // namespace arcdelay::liberty
