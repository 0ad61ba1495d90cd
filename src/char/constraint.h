// Constraint benches of a latch (architecture §6.3, §6.4; issue 9): setup and hold of the data
// pin, recovery and removal of the clear pin, each to the closing edge of the enable, and the
// minimum pulse width of the enable and of the clear. Each constraint point is one bisection
// on a separation, run inside the .control loop of one ngspice session (decks/cell_constraint.sp):
// the bracket is proved first (clean at its long end, disturbed at its short end), then at most
// 12 steps. The deck prints every trial; the verdicts are judged again here from its figures.
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "char/icg.h"
#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace arcdelay::chr {

struct FlipFlopInfo;  // char/flipflop.h

// The criteria (issue 9 §1, §2). "Within 10 % of a rail" is level_tol times the supply.
struct ConstraintSettings {
  int max_steps = 12;              // bisection steps a point (architecture §9: N_b = 12)
  double resolution_s = 0.25e-12;  // bracket width the steps are to reach
  double pushout = 1.10;           // capture: delay at most this times its value at the clean end
  double level_tol = 0.10;         // of the supply
};

// What a trial must show to be clean.
//   Capture (setup, recovery): Q ends within level_tol of its new rail, and its delay, from the
//     constrained pin's 50 % to Q's 50 %, is at most pushout times the clean end's delay.
//   Keep (hold, removal): Q stays within level_tol of its old rail over the whole window.
//   Pulse (min_pulse_width): Q ends within level_tol of its new rail. For a clock gate, the
//     pulse that opens the enable latch: GCLK ends the following phase within level_tol of the
//     rail of the value the latch took.
// The clock gate's (architecture §6.4, issue 11), on GCLK:
//   GclkPulse (setup, enable rising): GCLK ends within level_tol of the supply, and its delay
//     from the clock's 50 % to GCLK's 50 % is at most pushout times the clean end's delay.
//   GclkLow (setup, enable falling; hold, enable rising): GCLK stays within level_tol of 0 V
//     over the whole window, so through the clock's high phase.
//   GclkWhole (hold, enable falling): GCLK rises through 95 % of the supply and from then on
//     stays within level_tol of it to the end of the window: the pulse is neither cut short nor
//     glitched.
//   GclkPasses (min_pulse_width, the clock's pulse that the open gate passes): GCLK reaches
//     within level_tol of the supply.
enum class Criterion { Capture, Keep, Pulse, GclkPulse, GclkLow, GclkWhole, GclkPasses };

const char* criterion_name(Criterion c);

// Judges one trial from its figures: `metric` is the delay in s (Capture, GclkPulse; 1 s when
// the output never crossed 50 %), the output's extreme in V over the window (Keep; GclkLow its
// maximum; GclkPasses its maximum), GCLK's least level after it first reached 95 % of the supply
// (GclkWhole; 0 V when it never did), or Q's end level in V (Pulse);
// `end_v` is Q's level at the end of the window. `q_rises`: Capture and Pulse, Q's new rail is
// the supply; Keep, Q's old rail is 0 V (a disturbance would raise Q). The Gclk criteria fix their
// rails and ignore it. `ref_delay_s` is the clean end's delay (Capture, GclkPulse).
bool trial_passes(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s,
                  double vdd, const ConstraintSettings& s);

// One constraint point as searched: separations s = lo_s + k (hi_s - lo_s) / 2^steps for
// integer k in [0, 2^steps]; k = 2^steps is the clean end, k = 0 the disturbed end. A larger
// separation is always the easier one (longer setup, hold, width).
struct SearchSpec {
  std::string id;
  Criterion crit = Criterion::Capture;
  bool q_rises = true;
  double lo_s = 0, hi_s = 0;
  int steps = 12;
  // A capture whose reference delay is measured apart (a flip-flop, issue 12): the deck prints rm
  // (the delay, 1 s where Q never crossed 50 %), re (Q's end level) and rn (1 when the reference
  // was a run of its own at large separation, 0 when it was the clean end); they are set here from
  // the results before decide_search. ref_sep_s is the reference's separation.
  bool ref_apart = false;
  double ref_delay_s = 0, ref_end_v = 0, ref_sep_s = 0;
  int ref_runs = 0;
  long grid() const { return 1L << steps; }
  double sep(long k) const { return lo_s + (hi_s - lo_s) * static_cast<double>(k) / grid(); }
};

// A trial as the deck printed it.
struct TrialRecord {
  long k = -1;      // grid index
  int pass = -1;    // the deck's verdict, 0 or 1
  double m = 0;     // metric (see trial_passes)
  double e = 0;     // Q's end level, V
};

struct SearchResult {
  bool ok = false;
  double value_s = 0;          // least clean separation found (the final bracket's clean end)
  double lo_s = 0, hi_s = 0;   // final bracket: disturbed, clean
  double width_s = 0;          // hi_s - lo_s
  bool resolved = false;       // width_s at most the resolution
  int transients = 0;          // trials run
  int steps = 0;               // bisection steps (transients - 2)
  double ref_delay_s = 0;      // Capture: the clean end's delay
  std::vector<TrialRecord> trials;
  std::string error;
};

// Decides a search from its trials: trial 0 is the clean end (k = 2^steps) and must pass;
// trial 1 the disturbed end (k = 0) and must fail, else the bracket is not proved and the point
// fails. Each deck verdict must agree with trial_passes, every passing k lie above every failing
// k, and the steps stay within the count. The value is the least passing separation.
SearchResult decide_search(const SearchSpec& spec, const std::vector<TrialRecord>& trials,
                           double vdd, const ConstraintSettings& s);

// Reads a point's printed results (names of constraint_names) into trials; a garbled slot
// (k outside the grid, a verdict that is not 0 or 1, a used slot past ntrials) is an error
// string, else empty.
std::string read_trials(const std::map<std::string, double>& values, const SearchSpec& spec,
                        int max_trials, std::vector<TrialRecord>* out);

// Result names a constraint point prints: ntrials, then k_n, p_n, m_n, e_n for each slot.
std::vector<std::string> constraint_names(int max_trials);

// A planned constraint (one timing group of a skeleton).
struct ConstraintPlan {
  liberty::ArcKey key;
  std::string kind;        // setup, hold, recovery, removal, pulse
  std::string pin;         // constrained pin
  std::string related;     // related_pin (the closing enable; the pin itself for a pulse)
  std::string out_pin;     // the latch output observed
  bool out_inverting = false;  // out_pin is IQN
  // Latch roles (single pins). For a clock gate, `enable` is its clock and `enable_high` the
  // clock level at which the enable latch is transparent, both from the statetable.
  std::string enable, data, clear;
  bool enable_high = true;  // level of `enable` that opens the latch
  bool clear_high = false;  // level of `clear` that clears (false: active low)
  // A clock gate's constraint (issue 11): the gate as read from the skeleton; empty otherwise.
  bool icg = false;
  IcgInfo gate;
  // The constrained pin's edges measured: true is rise_constraint, false fall_constraint. For a
  // pulse, true is a high pulse and false a low pulse (Liberty's min_pulse_width convention).
  std::vector<bool> edges;
  // Values of the other inputs (the related pin excluded) where the constrained pin changes the
  // stored value (§6.3); for a pulse, where the pulse can do its work.
  std::vector<std::map<std::string, bool>> side_states;
  // Where the side states differ by edge (a clock gate's clock pulse: the high pulse only where
  // the latch holds 1, the low pulse in every state), the side states of each edge.
  std::map<bool, std::vector<std::map<std::string, bool>>> edge_side_states;
  const std::vector<std::map<std::string, bool>>& sides(bool edge) const;
  // A flip-flop's constraint (issue 12): its ff group, set by plan_ff_constraints; the bench is
  // make_ff_constraint_job (char/flipflop.h). Null for a latch or a clock gate.
  std::shared_ptr<const FlipFlopInfo> ff;
  // The latch's criterion by kind.
  Criterion crit() const;
  // The criterion of one bench: a latch's by kind; a clock gate's by kind, edge and side state
  // (what GCLK would show with the new or the old value).
  Criterion crit(bool edge, const std::map<std::string, bool>& side) const;
};

// Plans every constraint timing group of a latch skeleton (setup_*, hold_*, recovery_*,
// removal_*, min_pulse_width) or of a clock gate's (setup_*, hold_* of its latch inputs to the
// clock's closing edge, min_pulse_width of the clock). A constraint whose bench is not known is
// an Error naming the skeleton's line. A clock gate's constraint whose `when` admits a side state
// where the pin does not change the latch's next value is an Error naming that state (§6.3).
std::vector<ConstraintPlan> plan_constraints(const liberty::Skeleton& sk);

// The bracket of one constraint point (issue 9 §1): from the kind and the two ramps' slews
// (20-80 %, s). See docs/characterisation.md §3 for the probe behind it.
struct Bracket {
  double lo_s = 0, hi_s = 0;
  int steps = 12;
};
Bracket constraint_bracket(const std::string& kind, double slew_constrained_s,
                           double slew_related_s, const ConstraintSettings& s);

// Bench of one job: a constraint, one edge, one side state; its points share the sources.
struct ConstraintBench {
  std::string title;
  std::string cell;
  std::vector<std::string> ports;
  std::vector<std::string> inputs;   // every input pin of the cell
  std::vector<std::string> outputs;  // every output pin (each carries the load)
  double vdd = 1.2;
  spice::Shift shift;
  std::vector<spice::Mos> devices;
  std::string netlist;               // in place of the kit's cell, with no alter; empty: the kit's
  ConstraintPlan plan;
  bool edge_rise = true;             // the constrained edge (or pulse polarity: true = high)
  std::map<std::string, bool> side;  // side state
};

// One point of a job: ramps, load, bracket.
struct ConstraintPoint {
  SearchSpec spec;
  double tt_c = 0;   // constrained pin ramp, 0-100 %, s
  double tt_r = 0;   // related pin ramp, 0-100 %, s (pulse: unused)
  double load_f = 0;
};

// The step bound of a point: `tmax` shrunk by 3 % at a time until no ramp in `ramps` is within
// 1 % of a whole number of steps (see constraint.cpp).
double tmax_off_grid(double tmax, const std::vector<double>& ramps);

// Pieces of the constraint decks that the latch and clock-gate benches (make_constraint_job) and
// the flip-flop benches (make_ff_constraint_job) share. pwl_level: "{vdd}" or "0".
// pwl_source: a PWL source from (time, level) pairs after t = 0. constraint_settle: the time after
// the last input edge for Q to settle, 0.5 ns and 15 kOhm times the load, s. bisection_control:
// the .control lines after the clean end (variables phi, n, mval set): the disturbed end at k = 0,
// the clean end at k = N,
// at most `steps` bisection steps on a proved bracket, the trial count, and the unused trial slots up to
// max_trials; `trial` is the deck text of one trial.
std::string pwl_level(bool high);
std::string pwl_source(const std::string& name, const std::string& np, const std::string& nn, bool start_high,
                       const std::vector<std::pair<std::string, std::string>>& pts);
double constraint_settle(double load_f);
std::string bisection_control(const std::string& id, const std::string& trial, long N, int steps, int max_trials);

// Renders the job. Fills each point's spec.crit and spec.q_rises from the bench.
spice::Job make_constraint_job(const std::string& job_id, const ConstraintBench& b,
                               std::vector<ConstraintPoint>& points, const ConstraintSettings& s);

}  // namespace arcdelay::chr
