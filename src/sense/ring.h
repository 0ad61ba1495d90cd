// The ring-oscillator sensor of architecture §4.1: nineteen sg13g2_inv_1 in a ring at supply
// V_RO (decks/ring.sp), F = N_c / (t_b - t_a) with t_a, t_b the N_s-th and (N_s + N_c)-th
// rising crossings of v(n0) through V_RO / 2. The step bound and the window follow from the
// period expected at that supply; the expected period comes from a chain of runs, not a
// table: one stage's delay (decks/stage_delay.sp) gives the first guess 2·19·t_pd, a ring
// run at the zero point with that guess gives the expected period for the grid.
#pragma once
#include <limits>
#include <string>
#include <vector>

#include "spice/deck.h"
#include "spice/protocol.h"
#include "spice/runner.h"

namespace arcdelay::sense {

constexpr int kRingStages = 19;  // x0 .. x18 of decks/ring.sp

struct RingSettings {
  double vro = 0;                    // ring supply, V
  int settle_cycles = 2;             // N_s: t_a is the N_s-th rising crossing (the 1st is the start)
  int count_cycles = 2;              // N_c (at 0.40 V, 2 and 1 cycles gave F within 1.7e-6 of 3 and 10
                                     // in a probe deck outside the repository)
  double expected_period_s = 0;      // sets the window and the step bound
  double steps_per_period = 1000;    // step bound = expected period / this (Ring.StepHalvingAgrees)
};

// Throws Error for a non-positive or absurd setting; the message names the bound.
void check_settings(const RingSettings& s);

// Window, s: (N_s + N_c + 2) periods, times 1.5. Step bound, s: expected period / steps.
double ring_window_s(const RingSettings& s);
double ring_step_bound_s(const RingSettings& s);

struct RingPoint {
  std::string id;        // no spaces
  spice::Shift shift;    // V, positive = weaker
};

// One ngspice session for all `points`, in order, every point printing "ta" and "tb" (s).
// Reads the kit via kit_paths(). Throws Error for bad settings, no point, a point id that
// is empty, has a space or comes twice, or a shift beyond ±0.1 V.
spice::Job ring_job(const std::string& job_id, const std::vector<RingPoint>& points,
                    const RingSettings& s);

struct RingResult {
  bool ok = false;
  double f_hz = std::numeric_limits<double>::quiet_NaN();      // NaN unless ok
  double period_s = std::numeric_limits<double>::quiet_NaN();  // NaN unless ok
  std::string error;
};

// period = (tb - ta) / N_c, F = 1 / period. No number when the point failed, when
// tb <= ta, or when the period lies outside [0.5, 2] × the expected period.
RingResult ring_result(const spice::PointResult& p, const RingSettings& s);

// The hand check of §8.3: one sg13g2_inv_1 driven by an sg13g2_inv_1 and loaded by one, at
// supply vro; one point, id "stage", printing "tpd_rise", "tpd_fall" and their mean "tpd".
spice::Job stage_delay_job(const std::string& job_id, double vro, const spice::Shift& shift);

struct StageResult {
  bool ok = false;
  double tpd_rise_s = std::numeric_limits<double>::quiet_NaN();  // NaN unless ok
  double tpd_fall_s = std::numeric_limits<double>::quiet_NaN();
  double tpd_s = std::numeric_limits<double>::quiet_NaN();  // mean of rise and fall
  std::string error;
};
StageResult stage_result(const spice::PointResult& p);

// T = 2 · 19 · t_pd.
double hand_period(double t_pd);

// Runs stage_delay_job at vro, zero point, and returns hand_period(t_pd). Throws Error when
// the point failed (no number to guess from).
double first_guess_period_s(double vro, const spice::RunOptions& opt);

// The whole chain at the zero point: stage delay -> first guess -> one ring run with
// `base`'s supply, counts and steps and the first guess as expected period. The ring's
// period (zero.period_s) is the expected period for the grid at that supply.
struct PeriodChain {
  double t_pd_s = 0;
  double first_guess_s = 0;
  RingResult zero;
  double cpu_s = 0;       // both ngspice sessions
  double ring_cpu_s = 0;  // the ring session alone
};
PeriodChain zero_point_period(const RingSettings& base, const spice::RunOptions& opt);

}  // namespace arcdelay::sense
