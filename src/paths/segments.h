// The segments of a timed-path design as the calculator times them (architecture §7.6): each
// runs from a start (an input port, a flip-flop's clock pin, a latch's D or its opening edge,
// whichever launched Q) to the next latch D, flip-flop D, clock-gate enable or output.
#pragma once
#include <string>
#include <vector>

#include "paths/stimulus.h"
#include "sta/timer.h"

namespace arcdelay::paths {

enum class StartKind { input, flip_flop, latch_data, latch_open };

// A pin of the enable's clock path, at the edge that opens the latch, and its time.
struct ClockPin {
  std::string pin;
  int edge = 0;
  double time = 0;
  bool measured = false;  // the clock's source, each clock gate's output, and the enable pin
};

// One segment and the calculator's times on it, in ns, in the frame in which OpenSTA prints the
// path: the launching edge in the first period.
struct Segment {
  std::string end, end_kind;  // end_kind: latch, flip-flop, clock gate, output
  int end_edge = 0;
  std::string start;
  int start_edge = 0;
  StartKind start_kind = StartKind::input;
  std::string latch_q;  // the start latch's Q, when a latch starts the segment
  int q_edge = 0;
  int stages = 0;  // cells from the start to the end
  int cycle = 0;   // the SPICE cycle of the first period, from the stimulus
  double start_time = 0, q_time = 0, end_time = 0;

  // An endpoint latch: its enable, opening edge, borrow and largest allowed borrow
  bool latch_end = false;
  std::string enable;
  int open_edge = 0;  // at the enable pin
  double open = 0, borrow = 0, largest = 0;
  std::vector<ClockPin> clock;  // from the clock's source to the enable pin

  int upstream = -1;  // the segment that ends at this one's start (a latch D that launched Q)

  std::string name() const;  // "l2/D rise"
  bool propagated_clock() const;  // a cell lies on the enable's clock path
};

// Segments ending at a latch hold at most this many cells.
inline constexpr int kLatchSegmentStages = 8;

// Every endpoint and data edge of the calculator's setup paths that holds a cell, with the cycle
// the stimulus gives it. Fails on a path without a cycle in the stimulus, on a cycle given to a
// path that is not compared, on a start the study does not know, and on a segment ending at a
// latch with more than kLatchSegmentStages cells.
std::vector<Segment> segments_of(const sta::Timing& timing, const Stimulus& stimulus);

// The whole paths: chains of segments from the first start to an end at which no segment starts.
std::vector<std::vector<int>> whole_paths(const std::vector<Segment>& segments);

}  // namespace arcdelay::paths
