// Checks (architecture §7.2, §7.4): setup and hold at registers and at outputs, each against the
// capture edge that OpenSTA's relations give, and the worst slack an endpoint and a design.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "sta/arrival.h"
#include "sta/delay.h"
#include "sta/graph.h"
#include "sta/sdc.h"

namespace arcdelay::sta {

// A launching and a capturing clock edge placed in time. The launch is moved by whole periods
// of its clock so that OpenSTA prints the same times: cycle numbers as OpenSTA counts them.
struct Relation {
  int launch_cycle = 0, capture_cycle = 0;
  double launch_time = 0, capture_time = 0;  // the edges' times, cycles included
};

struct Relations {
  Relation setup;  // the first capture edge after the launch
  Relation hold;   // the last capture edge at or before the launch
};

// Two edge times are the same within a millionth of either, as OpenSTA compares them.
bool same_time(double a, double b);

// OpenSTA's relations of two clock edges. Setup pairs each launch with the capture edge that
// follows it soonest, hold with the capture edge that precedes it (or coincides with it) most
// closely, over the clocks' common period. Fails when the two periods have no common multiple
// within 1000 periods of the faster clock.
Relations edge_relations(const Clock& launch, int launch_edge, const Clock& capture, int capture_edge);

struct PathStep {
  std::string pin;
  int edge = kRise;
  double slew = 0;
  std::optional<double> load;  // pins that drive a net
  double delay = 0;            // from the step before; at the start, from the launching edge
  double arrival = 0;
};

struct CheckResult {
  std::string endpoint;
  std::string check;  // setup_rising, hold_rising, ..., output_setup, output_hold
  std::string when;   // the constraint group's condition, where it has one
  bool late = true;   // setup or recovery side
  int data_edge = kRise;
  std::string launch_clock, capture_clock;
  int launch_edge = kRise, capture_edge = kRise;  // edges of the clocks at their sources
  double launch_time = 0, capture_time = 0;
  double clock_latency = 0;  // of the capture clock at its pin: zero for ideal clocks and outputs
  double margin = 0;         // the library's setup or hold time, or the output delay
  double arrival = 0, required = 0, slack = 0;
  bool clock_gating = false;  // an ICG's enable or test pin against its clock
  // A latch's setup: t_o and t_c with clock latency, the borrow and the largest allowed borrow
  bool latch = false;
  double open = 0, close = 0, borrow = 0, largest_borrow = 0;
  std::vector<PathStep> path;
};

struct EndpointResult {
  std::string name;
  std::string kind;  // the instance's cell, or "output"
  bool clock_gating = false;
  std::optional<CheckResult> setup, hold;
};

// A latch's setup on one edge of D: the worst of its launches (architecture §7.3).
struct LatchRow {
  std::string latch, pin, cell;
  int data_edge = kRise;
  std::string launch_clock;
  int launch_edge = kRise;
  double arrival = 0, open = 0, close = 0, setup = 0, borrow = 0, largest = 0, slack = 0;
  double margin_left() const { return largest - borrow; }
};

struct TimingResult {
  std::vector<EndpointResult> endpoints;  // worst first
  std::optional<CheckResult> worst_setup, worst_hold;
  std::vector<LatchRow> latches;  // by latch, rise before fall
  std::optional<LatchRow> largest_borrow;
  // Each endpoint's worst setup on each edge of its data, with its path: the timed-path study
  // compares every edge, where the report prints the worse one.
  std::vector<CheckResult> setup_paths;
  std::vector<std::string> disabled;  // checks switched off by constants, with the reason
};

// The worst of several results: the least slack, and of equal slacks the largest borrow, as
// OpenSTA orders latch checks (every one that borrows has slack 0); the first of equal ones.
// Null when empty.
const CheckResult* worst_of(const std::vector<CheckResult>& results);

// The row of the largest borrow; the first of equal ones. Null when empty.
const LatchRow* largest_borrow_of(const std::vector<LatchRow>& rows);

// The least slack of an endpoint's setup and hold.
double worst_slack(const EndpointResult& endpoint);

// Sorts endpoints by their worst slack, the least first; equal slacks by name.
void order_endpoints(std::vector<EndpointResult>* endpoints);

// Every check of the graph and every output delay, each endpoint with its worst setup and hold,
// and the latch table. A latch's setup is OpenSTA's: data before the opening edge has slack
// t_o - a_D, data that borrows has slack 0, data past t_c - t_su is a violation. A propagated
// clock whose early and late arrivals differ at a capture pin fails: the calculator does not
// remove clock reconvergence pessimism.
TimingResult check_timing(const Graph& graph, const Sdc& sdc, const Delays& delays, const Arrivals& arrivals);

}  // namespace arcdelay::sta
