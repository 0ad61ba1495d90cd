// Writes a whole Liberty library from the kit header, the cell skeletons and the measured tables.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::liberty {

// Returns the Liberty text: a leading comment with comment_lines, the library group with the
// header's units, thresholds, nom_* and lu_table_templates, then each skeleton's cell in order,
// filled from data. What cannot be written is left out and named in *left_out (if not null)
// with its reason: a cell with no data, no area or an input pin with no measured capacitance;
// an arc missing a table its timing_type needs, or with a table that does not fit its index;
// an arc in data that no skeleton has.
std::string write_library(const Header& header, const std::string& library_name,
                          const std::vector<std::string>& comment_lines,
                          const std::vector<Skeleton>& skeletons,
                          const std::map<std::string, CellData>& data,
                          std::vector<std::string>* left_out);

}  // namespace arcdelay::liberty
