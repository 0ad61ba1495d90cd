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

// A latch's setup on one edge of D as `report_checks -format full_clock_expanded` prints it.
struct OpenStaLatch {
  double arrival = 0, borrow = 0, largest = 0, slack = 0;
  int line = 0;
};

struct OpenStaLatchChecks {
  std::map<std::pair<std::string, int>, OpenStaLatch> latches;  // by D pin and edge
  std::map<std::string, OpenStaEndpoint> gate_setup, gate_hold;  // by enable or test pin
};

// Reads the output of sta/latch_checks.tcl: reports, each after a line "latch PIN rise|fall" or
// "clock_gating PIN setup|hold". Fails with FILE:LINE on a line it does not know, on a second
// report of one check, and on a report that lacks a figure it must give (the latch's data
// arrival, time borrowed, max and actual time borrow and slack; the clock gate's arrival,
// required time and slack). "No paths found." leaves the check out.
OpenStaLatchChecks read_opensta_latch_checks(const std::string& text, const std::string& name_for_errors);

// Every latch row's arrival, borrow, largest borrow and slack, and every clock-gating endpoint's
// setup and hold arrival and slack, against OpenSTA's: one line for every value further apart
// than `tolerance` and for every check that only one side reports. `gate_pins` are the pins
// OpenSTA was asked about.
std::vector<std::string> compare_latches_with_opensta(const TimingResult& ours, const OpenStaLatchChecks& theirs,
                                                      const std::vector<std::string>& gate_pins, double tolerance);

}  // namespace arcdelay::sta
