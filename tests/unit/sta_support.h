// Shared by the calculator's tests: the project's files and scratch files of a test's own.
#pragma once
#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>
#include <utility>

#include "sta/graph.h"

namespace arcdelay::testing {

inline std::string project_file(const std::string& relative) {
  return std::string(ARCDELAY_SOURCE_DIR) + "/" + relative;
}

// A fresh folder under the temporary directory, one a test and process.
inline std::filesystem::path scratch_folder(const std::string& tag) {
  const auto dir = std::filesystem::temp_directory_path() / ("arcdelay_sta_" + tag + "_" + std::to_string(getpid()));
  std::filesystem::remove_all(dir);
  std::filesystem::create_directories(dir);
  return dir;
}

inline std::string write_file(const std::filesystem::path& dir, const std::string& name, const std::string& text) {
  const auto path = dir / name;
  std::ofstream(path) << text;
  return path.string();
}

// Exit status and output (stdout and stderr together) of a shell command.
inline std::pair<int, std::string> run_command(const std::string& command) {
  std::string out;
  FILE* p = popen((command + " 2>&1").c_str(), "r");
  if (!p) return {-1, "popen failed"};
  std::array<char, 4096> buffer;
  size_t n;
  while ((n = fread(buffer.data(), 1, buffer.size(), p)) > 0) out.append(buffer.data(), n);
  const int status = pclose(p);
  return {WIFEXITED(status) ? WEXITSTATUS(status) : -1, out};
}

// OpenSTA (sta) with one of the scripts under sta/ on a design of tests/cases/sta, its files
// given through the environment as the scripts read them.
inline std::pair<int, std::string> run_opensta(const std::string& script, const std::string& library,
                                               const std::string& design, const std::string& gate_pins = "") {
  const std::string base = project_file("tests/cases/sta/" + design);
  return run_command("ARCDELAY_LIB='" + library + "' ARCDELAY_VERILOG='" + base + ".v' ARCDELAY_TOP=" + design +
                     " ARCDELAY_SDC='" + base + ".sdc' ARCDELAY_GATE_PINS='" + gate_pins +
                     "' sta -no_init -no_splash -exit '" + project_file("sta/" + script) + "'");
}

// The clock gates' enable and test pins of a design, as its Liberty marks them, apart by spaces.
inline std::string clock_gate_pins(const sta::Graph& graph) {
  std::string pins;
  for (const sta::Node& n : graph.nodes)
    if (n.pin && n.pin->clock_gate_enable && graph.instances[n.instance].cell->clock_gate)
      pins += (pins.empty() ? "" : " ") + n.name;
  return pins;
}

}  // namespace arcdelay::testing
