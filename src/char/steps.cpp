#include "char/steps.h"

#include <cmath>

#include <fmt/format.h>

namespace arcdelay::chr {

std::vector<StepCase> step_study_cases(int i, int j) {
  const std::string ff_data = "RESET_B=1,SCD=0,SCE=0,SET_B=1";
  const std::string ff_set = "D=0,RESET_B=1,SCD=1,SCE=0";
  std::vector<StepCase> v = {
      {"latch/setup", "sg13g2_dlhq_1", "sg13g2_dlhq_1/D/GATE/setup_falling", "rise_constraint", "-", ""},
      {"latch/hold", "sg13g2_dlhq_1", "sg13g2_dlhq_1/D/GATE/hold_falling", "rise_constraint", "-", ""},
      {"latch/recovery", "sg13g2_dllrq_1", "sg13g2_dllrq_1/RESET_B/GATE_N/recovery_rising", "rise_constraint", "D=1",
       "op"},
      {"latch/removal", "sg13g2_dllrq_1", "sg13g2_dllrq_1/RESET_B/GATE_N/removal_rising", "rise_constraint", "D=1",
       "op"},
      {"latch/pulse", "sg13g2_dlhq_1", "sg13g2_dlhq_1/GATE/GATE/min_pulse_width", "rise_constraint", "D=1", ""},
      {"clock gate/setup", "sg13g2_lgcp_1", "sg13g2_lgcp_1/GATE/CLK/setup_rising", "rise_constraint", "-", ""},
      {"clock gate/hold", "sg13g2_lgcp_1", "sg13g2_lgcp_1/GATE/CLK/hold_rising", "rise_constraint", "-", ""},
      {"clock gate/pulse", "sg13g2_lgcp_1", "sg13g2_lgcp_1/CLK/CLK/min_pulse_width", "fall_constraint", "GATE=1", ""},
      {"flip-flop/setup", "sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1/D/CLK/setup_rising/!SCE&RESET_B&SET_B", "rise_constraint",
       ff_data, "held"},
      {"flip-flop/hold", "sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1/D/CLK/hold_rising/!SCE&RESET_B&SET_B", "rise_constraint",
       ff_data, "keep"},
      {"flip-flop/recovery", "sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1/SET_B/CLK/recovery_rising", "rise_constraint", ff_set,
       "op"},
      {"flip-flop/removal", "sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1/SET_B/CLK/removal_rising", "rise_constraint", ff_set,
       "op"},
      {"flip-flop/pulse", "sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1/CLK/CLK/min_pulse_width", "rise_constraint",
       "D=1,RESET_B=1,SCD=0,SCE=0,SET_B=1", ""},
  };
  for (auto& c : v) {
    c.i = i;
    c.j = c.cls.find("pulse") == std::string::npos ? j : 0;
  }
  return v;
}

std::vector<double> step_study_bounds() {
  std::vector<double> v;
  for (double b = 0.375e-12; b < 25e-12; b *= 2) v.push_back(b);
  return v;
}

StepChoice choose_step_bound(const std::vector<double>& bounds_s, const std::vector<double>& values_s,
                             double within_s) {
  StepChoice c;
  if (bounds_s.size() < 2 || bounds_s.size() != values_s.size()) {
    c.why = fmt::format("{} bound(s) and {} value(s): the ladder needs two or more of each", bounds_s.size(),
                        values_s.size());
    return c;
  }
  for (size_t n = 1; n < bounds_s.size(); ++n)
    if (std::fabs(bounds_s[n] - 2 * bounds_s[n - 1]) > 1e-9 * bounds_s[n]) {
      c.why = fmt::format("bound {:.4g} ps is not twice {:.4g} ps", bounds_s[n] * 1e12, bounds_s[n - 1] * 1e12);
      return c;
    }
  for (size_t n = 1; n < bounds_s.size(); ++n) {
    const double a = values_s[n - 1], b = values_s[n];
    if (std::isnan(a) || std::isnan(b)) {
      if (!c.ok)
        c.why = fmt::format("the search failed at {:.4g} ps", (std::isnan(a) ? bounds_s[n - 1] : bounds_s[n]) * 1e12);
      break;
    }
    if (std::fabs(b - a) > within_s * (1 + 1e-9)) {
      if (!c.ok)
        c.why = fmt::format("at {:.4g} ps the value moves {:.3f} ps from that at {:.4g} ps", bounds_s[n] * 1e12,
                            (b - a) * 1e12, bounds_s[n - 1] * 1e12);
      break;
    }
    c.ok = true;
    c.bound_s = bounds_s[n];
  }
  return c;
}

}  // namespace arcdelay::chr
