// The job runner of architecture §3: one `ngspice -b` session a job, each in its own run
// folder with the deck and a copy of the kit's .spiceinit, PDK=ihp-sg13g2,
// OMP_NUM_THREADS=1. A pool of workers takes jobs in a fixed order; results are merged by
// job and point id, so a run is the same whatever the number of workers.
#pragma once
#include <string>
#include <vector>

#include "spice/protocol.h"

namespace arcdelay::spice {

struct Job {
  std::string id;       // unique; the run folder's name (no '/')
  std::string deck;     // full deck text
  std::vector<PointSpec> points;
};

struct JobResult {
  std::string id;
  std::string run_dir;
  int exit_status = -1;
  double cpu_seconds = 0;  // user + system time of the ngspice process
  std::vector<PointResult> points;
};

struct RunOptions {
  std::string run_root;    // jobs run in run_root/JOB_ID; emptied first
  int workers = 0;         // 0: the machine's cores
  bool progress = true;    // a progress line on stderr
  std::string ngspice = "ngspice";
};

// Runs every job; never throws for a failed simulation (its points fail instead). Throws
// for a setup fault (kit missing, run folder not writable, duplicate job id).
std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const RunOptions& opt);

// The machine's cores (std::thread::hardware_concurrency, at least 1).
int default_workers();

}  // namespace arcdelay::spice
