// Error type of zerooffset-arcdelay. Every failure names its file and line where it has one.
#pragma once
#include <stdexcept>
#include <string>

namespace arcdelay {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Throws Error("FILE:LINE: MSG"); line 0 leaves the line out.
[[noreturn]] void fail_at(const std::string& file, int line, const std::string& msg);

}  // namespace arcdelay
