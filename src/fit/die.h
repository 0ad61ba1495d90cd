// A die (architecture §5.5): a TOML file of measured sensor values.
//
//   v_ro = 0.45            # ring supply V_RO, V
//   [ring]
//   cell = "sg13g2_inv_1"
//   stages = 19
//   f_mhz = 11.7789        # F, MHz
//   [retention]
//   latch = "dfrbp2"       # dfrbp2 (master latch of sg13g2_dfrbp_2) or dlhq1
//   vdr_mv = 135.474       # V_DR, mV
//   governing = 1          # the stored value that set V_DR: required (0 or 1)
#pragma once
#include <string>

namespace arcdelay::fit {

struct Die {
  std::string path;
  double v_ro = 0;        // V
  std::string ring_cell;  // sg13g2_inv_1
  int stages = 0;         // 19
  double f_mhz = 0;
  std::string latch;      // dfrbp2 or dlhq1
  double vdr_mv = 0;
  int governing = -1;     // 0 or 1
};

// Reads and checks a die file. Error naming the file (and the line where toml++ gives one) on a
// TOML syntax error, a missing or unknown key, a wrong type (an integer is accepted where a
// number is; stages and governing must be integers), an unknown latch or ring cell,
// stages != 19, governing not 0 or 1, or a value that is not positive and finite.
Die read_die(const std::string& path);

// Error naming the file when F (MHz) or V_DR (mV) lies outside the grid's range
// [f_min, f_max], [v_min, v_max]: the surfaces are not extrapolated to a die.
void check_in_range(const Die& die, double f_min, double f_max, double v_min, double v_max);

}  // namespace arcdelay::fit
