// The output protocol of architecture §3.2. A deck prints, for each point k,
//   @@ point k            before the point's first command, then
//   @ k name value        one line a result.
// The parser is strict: an expected name missing or printed twice, an unexpected name, a
// value that is not a finite number, an ngspice error line inside the point's segment, or
// a non-zero exit fails the point, quoting the line. A failed point has no value.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace arcdelay::spice {

struct PointSpec {
  std::string id;                  // no spaces
  std::vector<std::string> names;  // results the point must print, each once
};

struct PointResult {
  std::string id;
  bool ok = false;
  std::map<std::string, double> values;  // empty unless ok
  std::string error;                     // the reason and the quoted line, when not ok
};

// True for a line that ngspice prints on an error: "Error:" (any case), "doAnalyses:",
// "timestep too small", a failed measure ("... failed!"), "simulation(s) aborted", and an
// element that ngspice dropped ("... is not a valid ... line, ignored!").
bool is_error_line(const std::string& line);

// Parses the combined stdout and stderr of one ngspice session (`where` names the run
// folder for messages). Points are returned in the order of `points`.
std::vector<PointResult> parse_output(const std::string& text, int exit_status,
                                      const std::vector<PointSpec>& points,
                                      const std::string& where);

}  // namespace arcdelay::spice
