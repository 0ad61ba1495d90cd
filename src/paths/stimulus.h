// The stimulus file of a timed-path design (architecture §7.6): the edges SPICE drives on each
// input and the SPICE cycle in which each compared path is seen.
#pragma once
#include <string>
#include <vector>

namespace arcdelay::paths {

// An input port's waveform: its level before the first edge, and the cycles whose clock edge
// launches each edge (at the port's input delay after it). The level toggles at every edge.
struct InputDrive {
  std::string port;
  int initial = 0;
  std::vector<int> cycles;
  int line = 0;
};

// The SPICE cycle that stands for OpenSTA's first period on the path to `to` on `edge`: a time t
// of OpenSTA's report of that path lies at t + cycle × period of the SPICE run (after its lead).
struct PathCycle {
  std::string to;
  int edge = 0;  // sta::kRise or sta::kFall
  int cycle = 0;
  int line = 0;
};

struct Stimulus {
  std::string file;
  int periods = 0;  // clock periods simulated after the lead
  std::vector<InputDrive> inputs;
  std::vector<PathCycle> paths;

  const InputDrive* input(const std::string& port) const;
  const PathCycle* path(const std::string& to, int edge) const;
};

// Reads the TOML file. An unknown key, a missing or mistyped value, a cycle outside the run or
// out of order, and a port or path given twice fail with FILE:LINE.
Stimulus read_stimulus(const std::string& file);

}  // namespace arcdelay::paths
