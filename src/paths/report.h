// reports/timed-paths.md: every compared figure of the timed-path study, with the kit column.
#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "paths/study.h"

namespace arcdelay::paths {

// What the report names of its run.
struct RunRecord {
  std::string commit, command, date;
  int cores = 0, workers = 0;
  double wall_seconds = 0;
};

void write_report(std::ostream& out, const StudyOptions& options, const StudyResult& result, const RunRecord& run);

}  // namespace arcdelay::paths
