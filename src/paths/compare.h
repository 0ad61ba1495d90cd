// The timed-path gate (architecture §7.6, §8.2): every figure of every segment, the calculator
// against SPICE and against OpenSTA, and every latch's borrow inside its band.
#pragma once
#include <cmath>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "paths/opensta.h"
#include "paths/segments.h"

namespace arcdelay::paths {

inline constexpr double kDelayBound = 0.10;   // of the reference's delay
inline constexpr double kBorrowBound = 5e-3;  // ns
inline constexpr double kBandLow = 0.30, kBandHigh = 0.70;  // of the largest allowed borrow

// One reference's times on a segment, in ns, each in the reference's own frame; a figure it
// cannot give is absent and `missing` says why.
struct SegmentTimes {
  std::optional<double> start, q, end, borrow, largest;
  std::map<std::string, double> clock;  // by "pin edge", the clock's source included
  std::string missing;
};

enum class FigureKind { segment, partial, clock, sum, borrow, largest };
const char* figure_kind_name(FigureKind kind);

struct Figure {
  FigureKind kind = FigureKind::segment;
  std::string pin;
  int edge = 0;
  std::string from;  // where the delay is taken from: the segment's start, or the clock's source
  std::string path;  // the segment (or for a sum, the whole path's end) it belongs to
  std::optional<double> calculator, spice, opensta, kit;
  std::string why;  // why a value is absent
  double largest = NAN;  // borrow figures: the calculator's largest allowed borrow, for the band
};

struct Judged {
  std::string design, point;
  Figure figure;
  // The calculator against SPICE and against OpenSTA, and OpenSTA on the kit's Liberty against
  // SPICE: relative for delays, in ns for borrow
  double error_spice = NAN, error_opensta = NAN, error_kit = NAN;
  double use = 0;  // the larger error over its bound; above 1 a miss
  std::vector<std::string> misses;
};

// The calculator's own times on a segment.
SegmentTimes calculator_times(const Segment& segment);

// OpenSTA's times on a segment, from the report to its end and, where a latch starts it, the
// report through the latch's Q.
SegmentTimes opensta_times(const Segment& segment, const std::map<std::string, PathReport>& reports);

// The requests the segments need: `to` each end, `through` each starting latch's Q.
std::vector<Request> requests_of(const std::vector<Segment>& segments);

// Every figure of the segments and of the whole paths through them (the sums of their segments),
// with each reference's value. `spice`, `opensta` and `kit` hold a reference's times by segment.
std::vector<Figure> figures_of(const std::vector<Segment>& segments, const std::vector<SegmentTimes>& spice,
                               const std::vector<SegmentTimes>& opensta, const std::vector<SegmentTimes>& kit);

// Judges one figure: delays within kDelayBound of SPICE and of OpenSTA, borrow within kBorrowBound of
// both, the largest allowed borrow within kBorrowBound of OpenSTA, and a latch's borrow, by the
// calculator and by SPICE, inside [kBandLow, kBandHigh] of its largest allowed borrow. A value a
// bound needs and does not have is a miss. The kit's column is reported, never judged.
Judged judge(const std::string& design, const std::string& point, const Figure& figure);

// The judged figure of the largest error against `reference` ("spice" or "opensta") among those
// of `kinds`, the first of equal ones; null when none has that error.
const Judged* worst_error(const std::vector<Judged>& judged, const std::string& reference,
                          const std::vector<FigureKind>& kinds);

}  // namespace arcdelay::paths
