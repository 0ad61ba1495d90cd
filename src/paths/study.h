// The timed-path study (architecture §7.6): each design at each point by the calculator, by
// OpenSTA on the point's Liberty and on the kit's, and by SPICE at the point's true offsets, and
// the gate's judgement of every figure.
#pragma once
#include <string>
#include <vector>

#include "paths/compare.h"
#include "paths/deck.h"
#include "paths/segments.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::paths {

// tests/cases/paths/NAME holds NAME.v (top module NAME), NAME.sdc and stimulus.toml.
struct DesignFiles {
  std::string name, verilog, sdc, stimulus;
};
DesignFiles design_files(const std::string& folder);

// A point: its Liberty, written at the estimated point, and the true offsets SPICE runs at.
struct Point {
  std::string name, library;
  spice::Shift shift;
};

struct StudyOptions {
  std::vector<DesignFiles> designs;
  std::vector<Point> points;
  std::string kit_library;  // the kit's shipped typical Liberty, for the column beside the gate
  std::string run_root;     // SPICE jobs and OpenSTA's output go here
  int workers = 0;
  bool progress = true;
};

struct DesignPoint {
  std::string design, point;
  std::vector<Segment> segments;
  std::vector<Judged> judged;
  std::string opensta_output, kit_output;  // files
};

struct StudyResult {
  std::vector<DesignPoint> runs;  // by design, then point
  std::vector<std::string> misses;
  int jobs = 0, transients = 0;
  double spice_cpu_seconds = 0;
  bool passed() const { return misses.empty(); }
};

// Runs the study. Setup faults (a file missing or garbled, a design the study cannot time, a tool
// missing) throw; a failed SPICE point, an edge that never crosses and every figure out of its
// bound are misses of the result.
StudyResult run_study(const StudyOptions& options, const spice::KitPaths& kit);

// SPICE's times on a segment from the crossings of its probes (by name, s), each of which must lie
// within half a period of where the stimulus's cycle places it; a crossing that does not is left
// out and named in `misses`.
SegmentTimes spice_times(const Segment& segment, int index, const std::map<std::string, double>& crossings,
                         const TimeAxis& axis, const std::string& where, std::vector<std::string>* misses);

// The probes of a segment: its start, the starting latch's Q, its end, and for a latch end the
// clock's source, each clock gate's output and the enable pin, each where the stimulus's cycle
// places it, from half a period before.
std::vector<Probe> probes_of(const Segment& segment, int index, const TimeAxis& axis);

}  // namespace arcdelay::paths
