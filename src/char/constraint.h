// Constraint benches of a latch (architecture §6.3, §6.4): setup and hold of the data pin,
// recovery and removal of the clear pin, each to the closing edge of the enable, and the minimum
// pulse width of the enable and of the clear; the clock gates' and the flip-flop's plans and
// benches share the pieces here. Each constraint point is one search (char/search.h) inside the
// .control loop of one ngspice session; the deck prints every trial and the search is judged
// again here from its figures.
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "char/icg.h"
#include "char/search.h"
#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"

namespace arcdelay::chr {

struct FlipFlopInfo;  // char/flipflop.h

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
  // A clock gate's constraint: the gate as read from the skeleton; empty otherwise.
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
  // A flip-flop's constraint: its ff group, set by plan_ff_constraints; the bench is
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

// The bracket rule of one constraint point: from the kind and the two ramps' slews (20-80 %, s),
// 2^12 grid steps wide. The probe behind it is in "The characteriser as built", section 6.5.
struct Bracket {
  double lo_s = 0, hi_s = 0;
  int steps = 12;
};
Bracket constraint_bracket(const std::string& kind, double slew_constrained_s,
                           double slew_related_s, const ConstraintSettings& s);

// The bench family of a plan: "latch", "clock gate" or "flip-flop".
std::string bench_family(const ConstraintPlan& p);

// The histories a point is searched from, the larger separation being written: recovery and
// removal from the operating point with the asynchronous pin asserted ("op") and after the write
// pulse ("write", architecture §6.4, review finding K1); a flip-flop's setup with its side pins
// held since the operating point ("held") and with one of them moved after the write phase
// ("moved"); its hold from the old value written ("keep") and from the opposite value written,
// so that the edge moves Q ("push"), each also with a side pin moved ("keep-moved",
// "push-moved"); every other constraint from its bench's one history ("").
std::vector<std::string> constraint_histories(const ConstraintPlan& p);

// A history that writes the opposite value ("push", "push-moved"), and one that moves a side pin
// after the write phase ("moved", "keep-moved", "push-moved").
bool history_pushes(const std::string& history);
bool history_moves(const std::string& history);

// The criterion of a latch's or flip-flop's bench from one history: a flip-flop's hold that
// pushes is a capture of the old value, every other bench the plan's crit().
Criterion history_criterion(const ConstraintPlan& p, const std::string& history);

// The step bound of a constraint class (its family and kind), from the step-halving study.
double class_step_bound(const ConstraintPlan& p);

// The search of one point on the grid of s.resolution_s: the rule's bracket (the clean end of a
// setup or recovery at least half the constrained ramp and the reference lead past the related
// edge, review finding K2), an unseeded search's first bracket (the rule's own), the capture
// reference (the rule's clean end, or further out where the constrained edge would not yet have
// ended the reference lead before the related edge starts, or for a hold started it after the
// related edge ends, so that the reference cannot be pushed out), and the seed anchor (a pulse:
// half its ramp). Criterion and
// q_rises are the bench's (make_constraint_job).
SearchSpec plan_search(const ConstraintPlan& p, double slew_constrained_s, double slew_related_s,
                       const ConstraintSettings& s);

// Bench of one job: a constraint, one edge, one side state, one history; its points share the
// sources.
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
  std::string history;               // one of constraint_histories(plan)
};

// One point of a job: ramps, load, search.
struct ConstraintPoint {
  SearchSpec spec;
  double tt_c = 0;    // constrained pin ramp, 0-100 %, s
  double tt_r = 0;    // related pin ramp, 0-100 %, s (pulse: unused)
  double load_f = 0;
  double step_s = 0;  // step bound before tmax_off_grid; 0: class_step_bound
};

// The step bound of a point: `tmax` shrunk by 3 % at a time until no ramp in `ramps` is within
// 1 % of a whole number of steps (see constraint.cpp).
double tmax_off_grid(double tmax, const std::vector<double>& ramps);

// The window of one trial at separation sep. The first edge starts at t_w (after the write phase
// or the quiet start), so that every trial has the same history before it; the related (or a
// pulse's leading) edge has its 50 % at tc(sep), the last edge ends tstop(sep) - settle.
struct TrialWindow {
  double t_w = 0, t_obs = 0;  // criteria look at the output from t_obs
  double half_r = 0;          // the related ramp's half (0 for a pulse)
  double pre0 = 0, pre1 = 0;  // the first edge's start before tc: max(half_r, pre0 + pre1 sep)
  double post0 = 0, post1 = 0;  // the last edge's end after tc: max(half_r, post0 + post1 sep)
  double settle = 0;
  double tc(double sep) const;
  double tstop(double sep) const;
};
TrialWindow trial_window(const ConstraintBench& b, const ConstraintPoint& pt);

// How a bench's trial is observed: the output, the start of a capture's delay, and the time from
// which delays and extremes are taken.
struct TrialProbe {
  std::string out;
  std::string trig;
  bool trig_rise = true;
  bool q_rises = true;
};

// Pieces of the constraint decks that the latch and clock-gate benches (make_constraint_job) and
// the flip-flop benches (make_ff_constraint_job) share. pwl_level: "{vdd}" or "0".
// pwl_source: a PWL source from (time, level) pairs after t = 0, each time expression on a 1 fs
// grid (on_fs_grid). constraint_settle: the time after
// the last input edge for Q to settle, 0.5 ns and 15 kOhm times the load, s. point_control: the
// .control text of one point: its parameters, the window of each trial, the trial and reference
// texts and the search (search_control).
std::string pwl_level(bool high);
std::string on_fs_grid(const std::string& t);
std::string pwl_source(const std::string& name, const std::string& np, const std::string& nn, bool start_high,
                       const std::vector<std::pair<std::string, std::string>>& pts);
double constraint_settle(double load_f);
// An Error where a point's search cannot run: no grid, an empty bracket, a first bracket or a
// reference that does not fit the rule's bracket, a negative width, more transients than the
// settings allow.
void check_point(const ConstraintBench& b, const ConstraintPoint& pt, const ConstraintSettings& s);
std::string point_control(const ConstraintBench& b, const ConstraintPoint& pt, const TrialProbe& probe,
                          const ConstraintSettings& s);

// Renders the job. Fills each point's spec.crit and spec.q_rises from the bench.
spice::Job make_constraint_job(const std::string& job_id, const ConstraintBench& b,
                               std::vector<ConstraintPoint>& points, const ConstraintSettings& s);

}  // namespace arcdelay::chr
