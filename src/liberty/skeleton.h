// Reads cell skeletons: one cell (NAME) { ... } group in Liberty syntax with pins, functions,
// timing groups (related_pin, timing_type, timing_sense, when) and state groups, no tables.
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::liberty {

// timing_type of a delay arc: combinational, rising_edge, falling_edge, clear, preset.
bool is_delay_type(const std::string& timing_type);
// timing_type of a constraint: setup_, hold_, recovery_, removal_ with _rising or _falling, and
// min_pulse_width (its related_pin the pin itself; rise_constraint a high pulse, fall_constraint a
// low one, on a 1-D table of the pin's own transition).
bool is_constraint_type(const std::string& timing_type);
// Liberty table groups: cell_rise, rise_transition, cell_fall, fall_transition,
// rise_constraint, fall_constraint.
bool is_table_group(const std::string& type);

// Reads one skeleton file. Fails with file:line on a timing group without related_pin or
// timing_type, a missing or misplaced timing_sense, a related_pin that is not a pin of the cell,
// two timing groups with equal ArcKey (naming both lines), or a table group.
Skeleton read_skeleton(const std::string& path);

// Reads DIR/CELL.lib for each name, in the order given; a missing file is an error naming it.
std::vector<Skeleton> read_skeletons(const std::string& dir, const std::vector<std::string>& cell_names);

// A sample of skeletons (architecture §9): only the timing groups whose ArcKey::str() is in
// `arcs`, and only the cells that hold one of them; pins, state groups and cell attributes
// stay. An entry of `arcs` that names no timing group of `skeletons` is an Error.
std::vector<Skeleton> restrict_to_arcs(const std::vector<Skeleton>& skeletons,
                                       const std::vector<std::string>& arcs);

}  // namespace arcdelay::liberty
