// Reads and matches the header of the kit's shipped typical library (architecture §6.1).
#pragma once
#include <string>

#include "liberty/model.h"

namespace arcdelay::liberty {

// $PDK_ROOT/ihp-sg13g2/RELATIVE; fails if PDK_ROOT is unset or the file does not exist.
std::string kit_file(const std::string& relative);
// The shipped typical library, sg13g2_stdcell_typ_1p20V_25C.lib, under the kit.
std::string kit_typical_library();

// Parses the whole library and fills Header from the library group: units, thresholds,
// slew_derate_from_library, nom_*, delay_model and every lu_table_template. Fails with the file
// and line on a missing, repeated or unparsable attribute, a missing template, a template whose
// variables are not the kit's, or a value other than the one the architecture fixes
// (nom_temperature: the decks' 25). No table value of the library is read.
Header read_header(const std::string& path);

}  // namespace arcdelay::liberty
