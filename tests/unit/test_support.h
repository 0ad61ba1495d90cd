// Shared by the SPICE tests: where their run folders go, and how many workers they use.
#pragma once
#include <unistd.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <string>

#include "common/error.h"
#include "spice/runner.h"

namespace arcdelay::testing {

// $ARCDELAY_BUILD/test-runs/PREFIX_TAG.PID under ctest, otherwise a temp folder. The process id
// keeps apart the tests that ctest runs at the same time in their own processes, which may
// share a tag (two ring tests both run the zero-point stage delay).
inline std::filesystem::path test_run_root(const std::string& prefix, const std::string& tag) {
  const char* b = std::getenv("ARCDELAY_BUILD");
  const std::filesystem::path base = b && *b ? std::filesystem::path(b) / "test-runs"
                                             : std::filesystem::temp_directory_path() / "arcdelay-test-runs";
  return base / (prefix + "_" + tag + "." + std::to_string(getpid()));
}

// At most 4 ngspice workers, no progress line.
inline spice::RunOptions test_run_options(const std::string& prefix, const std::string& tag) {
  spice::RunOptions opt;
  opt.run_root = test_run_root(prefix, tag).string();
  opt.workers = std::min(4, spice::default_workers());
  opt.progress = false;
  return opt;
}

// Message of the arcdelay::Error that f throws; "" when it throws none.
template <class F>
std::string error_of(F f) {
  try {
    f();
  } catch (const arcdelay::Error& e) {
    return e.what();
  }
  return "";
}

}  // namespace arcdelay::testing
