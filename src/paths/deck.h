// The SPICE run of a whole timed-path design (architecture §7.6): the kit's subcircuits instanced
// from the netlist, sources from the SDC and the stimulus, one ngspice job that loops over the
// points with reset and the DELVTO alters of each point's true offsets.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "paths/stimulus.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "sta/timer.h"

namespace arcdelay::paths {

// The run's time axis, in seconds. The clock holds its level for a lead of one period, then
// cycle k starts at lead + k × period.
struct TimeAxis {
  double period = 0, lead = 0;
  int periods = 0;
  double stop() const { return lead + periods * period; }
  // The SPICE time of an OpenSTA time (ns) of a path seen in `cycle`.
  double at(int cycle, double time_ns) const { return lead + cycle * period + time_ns * 1e-9; }
};

// A 50 % crossing to measure: the first one on `edge` at the pin's net after `after` (s).
struct Probe {
  std::string name;  // the measurement's name in the deck
  std::string pin;
  int edge = 0;
  double after = 0;
};

struct PathPoint {
  std::string name;    // typ, die_a, die_b
  spice::Shift shift;  // the die's true offsets (V)
  std::vector<Probe> probes;
};

// The time axis of a design: its one clock's period, the stimulus's periods.
TimeAxis time_axis(const sta::Sdc& sdc, const Stimulus& stimulus);

// The ngspice node of a pin or port: "n<net>".
std::string node_of(const sta::Netlist& netlist, const std::string& pin);

// The job. Fails on a design with other than one clock driven from one input port, an input
// that the stimulus does not drive or that has edges without an input delay, a port or clock
// without the set_input_transition its ramp needs, an instance of a cell the kit lacks, an
// unconnected input pin, and instance names that ngspice cannot tell apart.
spice::Job path_job(const std::string& job_id, const sta::Timing& timing, const Stimulus& stimulus,
                    const std::map<std::string, spice::Subckt>& kit, const std::vector<PathPoint>& points);

// The transient's step bound (s): small beside the designs' edges, so that a crossing, taken
// between two steps, is placed to well under a picosecond.
inline constexpr double kPathStep = 1e-12;

}  // namespace arcdelay::paths
