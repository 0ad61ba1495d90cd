// Transitions and analyses, as every part of the calculator indexes them.
#pragma once

namespace arcdelay::sta {

inline constexpr int kRise = 0, kFall = 1;
// Late (max) arrivals are checked for setup, early (min) ones for hold.
inline constexpr int kLate = 0, kEarly = 1;

inline const char* transition_name(int rf) { return rf == kRise ? "rise" : "fall"; }
inline const char* analysis_name(int mode) { return mode == kLate ? "late" : "early"; }

}  // namespace arcdelay::sta
