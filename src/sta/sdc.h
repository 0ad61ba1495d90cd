// The calculator's SDC front end (architecture §7.1): an embedded Tcl interpreter that knows
// exactly create_clock, set_input_delay, set_output_delay, set_input_transition, set_load,
// set_propagated_clock, get_ports, get_pins, get_clocks, all_inputs, all_outputs and all_clocks.
#pragma once
#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace arcdelay::sta {

struct Clock {
  std::string name;
  double period = 0, rise = 0, fall = 0;  // waveform: the rising and falling edge in a period
  std::vector<std::string> sources;       // port or instance pin names; none for a virtual clock
  bool propagated = false;
  int line = 0;
};

// An input or output delay for one analysis: relative to the rising edge of the clock, or to
// its falling edge with -clock_fall.
struct PortDelay {
  int clock = -1;
  bool clock_fall = false;
  double value = 0;
  int line = 0;
};

using PerAnalysis = std::array<std::optional<double>, 2>;  // [late, early]

struct Sdc {
  std::string file;
  std::vector<Clock> clocks;
  std::map<std::string, std::array<std::optional<PortDelay>, 2>> input_delays, output_delays;
  std::map<std::string, std::array<PerAnalysis, 2>> input_transitions;  // [rise, fall]
  std::map<std::string, PerAnalysis> loads;
  std::vector<std::string> warnings;  // FILE:LINE: text

  // Index of the clock of that name, or -1.
  int clock_index(const std::string& name) const;
};

// Names that the object commands can return.
struct DesignObjects {
  std::vector<std::string> inputs, outputs;
  std::vector<std::string> pins;  // INSTANCE/PIN
};

// Evaluates the SDC file. Any command outside the list above, an option that a command does not
// take, an unknown object name and any Tcl error fail with FILE:LINE of the command. As OpenSTA
// does, an input delay on a clock's own source port is left out with a warning.
Sdc read_sdc(const std::string& path, const DesignObjects& design);

// The line of FILE that a Tcl errorInfo trace points at: the line of the outermost command in
// FILE plus the offsets of the bodies nested inside it, up to the innermost procedure call.
// 0 when the trace names no line of FILE.
int error_info_line(const std::string& error_info);

}  // namespace arcdelay::sta
