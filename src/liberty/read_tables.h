// Reads a full Liberty (one the writer wrote) back into CellData: the committed Liberty as a
// store (architecture §6.6).
#pragma once
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::liberty {

struct Group;

// The lu_table_template groups of a library group, by name, with their variables and index
// points as written (empty where absent).
std::map<std::string, Template> read_templates(const Group& lib, const std::string& file);

// One table group (cell_rise, rise_constraint ...). Without its own index_1/index_2 it takes its
// template's; fails with file:line on a missing template and index, missing values, a non-number
// or values that do not fit the index.
Table read_table(const Group& g, const std::map<std::string, Template>& templates,
                 const std::string& file);

// Cells by name: area, input pin capacitance, and the tables of every timing group keyed by
// cell, pin, related_pin, timing_type (combinational where absent) and when. A table without its
// own index_1/index_2 takes its lu_table_template's. Fails with file:line on a table that does
// not fit its index, a non-number, or two timing groups with equal ArcKey.
std::map<std::string, CellData> read_library_tables(const std::string& path);

// Whether the library's group with the `when` given may stand for the skeleton's group `key`
// of the same cell, pin, related_pin and timing_type.
using WhenMatch = std::function<bool(const ArcKey& key, const std::string& library_when)>;

// A cell's tables as read from a library, fitted to its skeleton (architecture §6.6): each
// timing group of the skeleton takes the library's group of equal key; where none is equal,
// the library's one group of the same cell, pin, related_pin and timing_type, provided the
// library and the skeleton each hold exactly one such group (the skeleton's `when` changed);
// else, with `same_when`, the one such group that no skeleton group takes by equal key and
// whose `when` it accepts. Area and capacitances are kept; groups of the library that the
// skeleton does not take are dropped and named in *dropped (if given).
CellData fit_to_skeleton(const CellData& lib, const Skeleton& sk, std::vector<std::string>* dropped,
                         const WhenMatch& same_when = nullptr);

// The lines of a library's leading comment (/* ... */), each without the one space the writer
// puts before it; empty when the file does not start with a comment.
std::vector<std::string> library_comment(const std::string& path);

// The leading comment's list of the timing groups of a library of some groups (`arcdelay liberty
// --arc`): one of the two heads, each group on a line of its own after two spaces, then the tail.
// The writer and carried_groups both take these lines.
inline const char* const kCarriedHead = "Only the timing groups";
inline const char* const kCarriedSampleHead = "A sample library (architecture §9): only the timing groups";
inline const char* const kCarriedTail = "with their cells' pins, groups and capacitances.";

// The timing groups that such a list declares, as ArcKey::str(); none for a library without
// one. A list that is empty, holds another line or has no tail is an Error naming its line.
std::optional<std::set<std::string>> carried_groups(const std::string& path);

// The name of a library file's library group.
std::string library_name(const std::string& path);

}  // namespace arcdelay::liberty
