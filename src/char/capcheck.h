// Input capacitance a second way (architecture §8.3), in one ngspice session
// (decks/cap_compare.sp): the time a fixed driver takes to move the pin, matched against the
// same driver into a swept ideal capacitor, to be set beside the characteriser's written value.
// Two drivers: a constant current to the far rail (the full swing, as charge over swing counts
// it), and an ideal ramp through a resistor to 50 % (the lower half of the swing only).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "spice/runner.h"

namespace arcdelay::chr {

struct CapCompareSettings {
  double r_ohm = 20e3;          // the driver's resistor
  double ttd_s = 5e-12;         // the driver's ideal ramp, 0-100 %
  double cl_f = 1e-15;          // each output's load
  double i0_a = 2e-6;           // the constant-current driver
  std::vector<double> sweep_f;  // ideal capacitors; empty: 1 fF to 5 fF in 0.5 fF steps
};

struct CapCompare {
  bool ok = false;
  std::string error;
  double c_current_rise_f = 0, c_current_fall_f = 0;  // the capacitor with the pin's full-swing time
  double t_cur_rise_s = 0, t_cur_fall_s = 0;          // the current driver's time to the far rail
  double c_delay_rise_f = 0, c_delay_fall_f = 0;      // the capacitor with the pin's 50 % delay
  double t_pin_rise_s = 0, t_pin_fall_s = 0;          // the resistor driver's delay into the pin
  int transients = 0;
  double cpu_s = 0;
};

// The capacitor whose delay equals `t`, by linear interpolation in the sweep (c ascending,
// delays ascending); NaN where t lies outside the sweep.
double interpolate_cap(const std::vector<double>& c, const std::vector<double>& delay, double t);

// Runs the comparison at `pin` of `cell`, the other inputs held at `side`.
CapCompare compare_pin_capacitance(const std::string& cell, const std::string& pin,
                                   const std::map<std::string, bool>& side,
                                   const CapCompareSettings& s, const spice::RunOptions& ro);

}  // namespace arcdelay::chr
