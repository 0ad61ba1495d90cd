// The latch group of a skeleton as the benches read it: enable, data_in, clear, preset, and
// the value it stores at its closing edge.
#pragma once
#include <map>
#include <string>

#include "liberty/model.h"

namespace arcdelay::chr {

struct LatchInfo {
  bool present = false;
  std::string enable, data_in, clear, preset;  // Liberty expressions as written
};

// The skeleton's latch group (the last one, if several); present is false without one.
LatchInfo latch_of(const liberty::Skeleton& sk);

// A one-pin expression "P" or "!P" (also "P'"): sets *pin and *active_high (true for "P").
// Returns false for anything else.
bool single_pin(const std::string& expr, std::string* pin, bool* active_high);

// The value the latch holds after closing, with the inputs `v`: 0 where clear is true, 1 where
// preset is true (clear first), else data_in. Names without a value are an Error.
bool stored_value(const LatchInfo& li, const std::map<std::string, bool>& v);

}  // namespace arcdelay::chr
