// Reads a full Liberty (one the writer wrote) back into CellData: the committed Liberty as a
// store (architecture §6.6).
#pragma once
#include <map>
#include <string>

#include "liberty/model.h"

namespace arcdelay::liberty {

// Cells by name: area, input pin capacitance, and the tables of every timing group keyed by
// cell, pin, related_pin, timing_type (combinational where absent) and when. A table without its
// own index_1/index_2 takes its lu_table_template's. Fails with file:line on a table that does
// not fit its index, a non-number, or two timing groups with equal ArcKey.
std::map<std::string, CellData> read_library_tables(const std::string& path);

}  // namespace arcdelay::liberty
