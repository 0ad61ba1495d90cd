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
  std::vector<PathStep> path;
};

struct EndpointResult {
  std::string name;
  std::string kind;  // the instance's cell, or "output"
  std::optional<CheckResult> setup, hold;
};

struct TimingResult {
  std::vector<EndpointResult> endpoints;  // worst first
  std::optional<CheckResult> worst_setup, worst_hold;
  std::vector<std::string> disabled;  // checks switched off by constants, with the reason
};

// The worst of several results: the least slack; the first of equal ones. Null when empty.
const CheckResult* worst_of(const std::vector<CheckResult>& results);

// The least slack of an endpoint's setup and hold.
double worst_slack(const EndpointResult& endpoint);

// Sorts endpoints by their worst slack, the least first; equal slacks by name.
void order_endpoints(std::vector<EndpointResult>* endpoints);

// Every check of the graph and every output delay, each endpoint with its worst setup and hold.
// A propagated clock whose early and late arrivals differ at a capture pin fails: the
// calculator does not remove clock reconvergence pessimism.
TimingResult check_timing(const Graph& graph, const Sdc& sdc, const Delays& delays, const Arrivals& arrivals);

}  // namespace arcdelay::sta
