// Cell area from the kit's LEF.
#pragma once
#include <string>

namespace arcdelay::liberty {

// The kit's standard-cell LEF, sg13g2_stdcell.lef, under $PDK_ROOT.
std::string kit_lef();

// w * h in um^2 from SIZE w BY h ; of MACRO cell. Fails with file and line on a missing file,
// a missing MACRO or a MACRO without SIZE.
double lef_cell_area_um2(const std::string& lef_path, const std::string& cell);

}  // namespace arcdelay::liberty
