// OpenSTA as a second calculation (architecture §8.3): its `report_checks -format end` read back
// and set beside the calculator's endpoints.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "sta/checks.h"

namespace arcdelay::sta {

struct OpenStaEndpoint {
  double required = 0, arrival = 0, slack = 0;
  int line = 0;
};

struct OpenStaChecks {
  std::map<std::string, OpenStaEndpoint> setup, hold;  // by endpoint; the least slack of its groups
};

// Reads the output of sta/flipflop_checks.tcl: a max_delay/setup and a min_delay/hold section,
// each of one or more path groups. Fails with FILE:LINE on a line it does not know, and names
// the file when either section is missing.
OpenStaChecks read_opensta_checks(const std::string& text, const std::string& name_for_errors);

// Each endpoint's worst setup and hold, arrival and slack, against OpenSTA's: one line for every
// value further apart than `tolerance` and for every endpoint that only one side reports.
std::vector<std::string> compare_with_opensta(const TimingResult& ours, const OpenStaChecks& theirs,
                                              double tolerance);

}  // namespace arcdelay::sta
