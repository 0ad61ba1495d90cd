// The retention sensor of architecture §4.2: the lowest supply at which a latch keeps a stored
// value, found in one ngspice session per latch and grid point (both stored values), with the
// DC fold as first estimate and second simulation.
//
//   V_DR,v = the lowest V >= V_floor at which v survives      V_DR = max(V_DR,0, V_DR,1)   (2)
//
// A value that survives at V_floor is the censored result "V_DR,v < V_floor".
#pragma once
#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "spice/deck.h"
#include "spice/protocol.h"
#include "spice/runner.h"

namespace arcdelay::sense {

// A latch and its hold state (architecture §4.2, table; design review O4 for the polarity).
struct LatchSensor {
  std::string name;     // "dfrbp2" (master latch of sg13g2_dfrbp_2) or "dlhq1"
  std::string cell;     // kit cell
  std::string node_d;   // storage node holding D
  std::string node_c;   // its complement
  std::map<std::string, std::string> tie;  // port -> net where it is not its own name
  std::string clock;    // deck lines of the clock input (see decks/retention.sp)
};
const LatchSensor& dfrbp2_master();
const LatchSensor& dlhq1();
const LatchSensor& latch_by_name(const std::string& name);  // Error for an unknown name

struct RetentionSettings {
  double floor_v = 0.010;          // V_floor
  double start_above_fold_v = 2e-3; // the descent starts at V_f + 2 mV
  double descent_step_v = 1e-3;    // fixed descent step of the first descent_steps steps
  int descent_steps = 4;           // descent transients at descent_step_v after the start
  double far_step_v = 4e-3;        // then fixed steps of 4 mV, until a failure or V_floor:
  int far_steps = 40;              // at most this many (4 mV x 40 covers 160 mV)
  int bisection_steps = 10;        // bisection transients at most
  double resolution_v = 1e-5;      // bracket 0.01 mV
  double t_ramp_s = 1e-3;          // supply ramp, each way
  double t_hold_s = 100e-3;        // hold at the tested supply
  double step_bound_s = 20e-6;     // transient step bound: t_ramp / 50
  double dc_step_v = 1e-4;         // DC fold sweep step
  double return_tol_frac = 0.10;   // survival: each node within 10 % of the rail of its value
  bool doubled_hold = false;       // also search with t_hold doubled (five fixed points)
  double doubled_bracket_v = 2e-5; // the doubled-hold search starts 0.02 mV outside the result
  double converge_v = 1e-5;        // doubled hold moves the result by less than 0.01 mV
  int max_trials() const {
    return 1 + descent_steps + far_steps + bisection_steps + 2 +
           (doubled_hold ? 2 + bisection_steps : 0);
  }
};

// One transient survival test: supply V, held for hold_mult * t_hold.
struct Trial {
  double v = 0;
  bool pass = false;
  int hold_mult = 1;
};

struct ValueResult {
  bool ok = false;
  bool censored = false;     // survives at V_floor: V_DR,v < V_floor
  double vdr_v = NAN;        // lowest passing supply (ok and not censored)
  double bracket_v = NAN;    // lowest pass - highest fail
  bool folds = false;        // the DC sweep from the stored state lost it
  double fold_v = NAN;       // where it did
  bool doubled = false;      // a doubled-hold search was made
  double vdr_doubled_v = NAN;
  std::vector<Trial> trials; // in order of arrival
  std::string error;         // when not ok
};

// Decides a value from its trials; the result does not depend on their order. Fails (ok =
// false, no number) when no pass is found, when a pass lies at or below a fail (survival not
// monotonic in the supply), when a bracket wider than the resolution is left, or when the
// doubled-hold result moves by the convergence bound or more.
ValueResult decide_trials(const std::vector<Trial>& trials, const RetentionSettings& s);

// The trials and fold of one stored value as the deck printed them (point ids "v0", "v1").
ValueResult value_result(const spice::PointResult& r, const RetentionSettings& s);

struct LatchResult {
  bool ok = false;
  ValueResult v[2];
  bool censored = false;  // both values survive at V_floor
  double vdr_v = NAN;     // eq. (2)
  int governing = -1;     // the stored value that sets V_DR (-1 when censored or failed)
  std::string error;
};

// V_DR = max over the stored values, a censored value counting as below V_floor.
LatchResult combine(const ValueResult& v0, const ValueResult& v1);

// The job of one latch at one point of threshold space.
spice::Job retention_job(const std::string& job_id, const LatchSensor& latch,
                         const spice::Shift& shift, const RetentionSettings& s);

// One transient survival test of stored value `v` at supply `v_supply`, as the search makes
// it (written at 1.20 V through the pins, ramp, hold t_hold, ramp back): point id "t", names
// tv_0, tp_0, th_0 (tp_0 = 1 when the value survived). A second look at a censored value, which
// must survive at supplies between V_floor and 1.20 V too.
spice::Job trial_job(const std::string& job_id, const LatchSensor& latch, const spice::Shift& shift,
                     int v, double v_supply, const RetentionSettings& s);

// Names each point must print.
std::vector<std::string> retention_names(const RetentionSettings& s);

}  // namespace arcdelay::sense
