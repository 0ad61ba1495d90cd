// Running the three sensors (ring, dfrbp_2 master, dlhq_1) over a list of grid points:
// three jobs a point (one ngspice session each), merged by point into grid rows.
#pragma once
#include <string>
#include <vector>

#include "sense/grid.h"
#include "sense/retention.h"
#include "sense/ring.h"
#include "spice/runner.h"

namespace arcdelay::sense {

struct SensorSettings {
  RingSettings ring;
  RetentionSettings retention;
  // Points at which the retention search also runs with t_hold doubled (§4.2): the five
  // fixed points.
  bool doubled_hold_on_fixed_points = true;
};

// The jobs of `points`, in the fixed order: for each point, ring, dfrbp2, dlhq1.
std::vector<spice::Job> sensor_jobs(const std::vector<GridPoint>& points, const SensorSettings& s);

// Merges job results (same order as sensor_jobs) into rows. A failed job or point fails only
// its own part of its own row; `failures` gets one line for each.
std::vector<GridRow> assemble_rows(const std::vector<GridPoint>& points,
                                   const std::vector<spice::JobResult>& results,
                                   const SensorSettings& s, std::vector<std::string>* failures);

bool is_fixed_point(const GridPoint& p);

// The retention settings of a grid point: the doubled-hold search on the five fixed points.
RetentionSettings retention_for(const GridPoint& p, const SensorSettings& s);

// Re-runs one latch (0 dfrbp2, 1 dlhq1) at every point of `rows` and replaces its figures
// there; the ring and the other latch are kept. Failures listed as by assemble_rows.
void rerun_latch(std::vector<GridRow>& rows, int latch, const SensorSettings& s,
                 const spice::RunOptions& opt, std::vector<std::string>* failures, double* cpu_s);

// A die made by simulation (architecture §5.5): the three sensors at one offset, which need
// not lie on the grid. Jobs die.NAME.ring, die.NAME.dfrbp2, die.NAME.dlhq1.
std::vector<spice::Job> die_jobs(const std::string& name, const spice::Shift& shift,
                                 const SensorSettings& s);
// The die's figures as a grid row (its point is left at 0, 0); failures listed.
GridRow assemble_die(const std::string& name, const std::vector<spice::JobResult>& results,
                     const SensorSettings& s, std::vector<std::string>* failures);

}  // namespace arcdelay::sense
