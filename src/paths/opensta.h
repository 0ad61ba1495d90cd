// OpenSTA on a timed-path design (architecture §7.6): sta/timed_paths.tcl asks report_checks for
// each measured pin and edge, `-rise_to` or `-fall_to` an endpoint and `-rise_through` or
// `-fall_through` a pin inside a path, with -format full_clock_expanded; the reports are read
// back line by line.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace arcdelay::paths {

struct Request {
  std::string how;  // to, through
  std::string pin;
  int edge = 0;
  std::string key() const;  // "to l1/D rise", as the script prints it before the report
};

// A pin line of a report: "^ l1/D (sg13g2_dllrq_1)" at its time.
struct PathLine {
  std::string pin;
  int edge = 0;
  double time = 0;
  int line = 0;
};

struct PathReport {
  Request request;
  int line = 0;
  std::vector<PathLine> arrival;   // the data path, from the launching clock edge
  std::vector<PathLine> required;  // the capturing clock path
  std::optional<double> arrival_time, required_time, slack, borrowed, largest, actual;

  // The pin's line in a section, or none.
  const PathLine* find(const std::vector<PathLine>& section, const std::string& pin, int edge) const;
};

// Reads the script's output. Every request must have its report, each once, and every report the
// figures it must give: data arrival time, data required time and slack, and for a report to a pin
// of `latch_pins` "time borrowed from endpoint", "max time borrow" and "actual time borrow". A
// line it does not know, a report missing or given twice, "No paths found." and a missing figure
// fail with NAME:LINE.
std::map<std::string, PathReport> read_path_reports(const std::string& text, const std::vector<Request>& requests,
                                                    const std::vector<std::string>& latch_pins,
                                                    const std::string& name_for_errors);

// Runs `sta` with sta/timed_paths.tcl on the design and library, writes its output to `out_file`
// and returns it. A missing `sta` or a non-zero exit fails, quoting the output's last lines.
std::string run_timed_paths(const std::string& library, const std::string& verilog, const std::string& top,
                            const std::string& sdc, const std::vector<Request>& requests, const std::string& out_file);

}  // namespace arcdelay::paths
