// Flip-flop skeletons and benches (architecture §6.3 to §6.5): the ff group as the
// benches read it, the plans of a flip-flop's delay arcs and constraints, the points of its
// delay benches and the jobs of its constraint benches (decks/ff_constraint.sp). The search
// itself is the one of char/search.h.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "char/bench.h"
#include "char/characterise.h"
#include "char/constraint.h"
#include "liberty/model.h"
#include "spice/runner.h"

namespace arcdelay::chr {

// The ff group of a skeleton, e.g.
//   ff (IQ, IQN) { clocked_on : "CLK"; next_state : "(D&!SCE)|(SCD&SCE)";
//                  clear : "!RESET_B"; preset : "!SET_B";
//                  clear_preset_var1 : H; clear_preset_var2 : L; }
struct FlipFlopInfo {
  bool present = false;
  std::string source;                  // skeleton file, for messages
  std::string iq, iqn;                 // the group's two state names
  std::string clocked_on, next_state, clear, preset;  // as written
  std::string clock;                   // the clocked_on pin
  bool clock_rising = true;            // "CLK": captures on the rising edge; "!CLK": falling
  std::string clear_pin, preset_pin;   // empty when the group has none
  bool clear_high = false, preset_high = false;  // level that asserts each (false: active low)
  // clear_preset_var1 / var2: the values of IQ and IQN with clear and preset both asserted, one
  // of L H N T X; 0 when the group does not say.
  char var1 = 0, var2 = 0;
};

// Reads the skeleton's ff group; present is false without one. An Error naming the skeleton on:
// two ff groups, a missing clocked_on or next_state, a clocked_on, clear or preset that is not
// one pin, a next_state that does not parse, a clear_preset_var that is not one of L H N T X, a
// clear_preset_var without both clear and preset, or clear and preset without both vars.
FlipFlopInfo ff_of(const liberty::Skeleton& sk);

// True where the clear (preset) is asserted under `v`.
bool ff_clear_on(const FlipFlopInfo& ff, const std::map<std::string, bool>& v);
bool ff_preset_on(const FlipFlopInfo& ff, const std::map<std::string, bool>& v);

// The value IQ takes with the inputs `v`: clear and preset both asserted, clear_preset_var1
// (L 0, H 1; N, T and X are an Error: no one value); clear alone 0; preset alone 1; else
// next_state (the value the active clock edge stores).
bool ff_stored_value(const FlipFlopInfo& ff, const std::map<std::string, bool>& v);

// The pin that a flip-flop bench moves to change next_state in side state `side` (every input
// but the clock and that pin, or every input but the clock): the one input of next_state that
// `side` does not hold, else the first input of next_state, in the skeleton's pin order, to
// which next_state is sensitive under `side`. An Error when there is none.
std::string ff_toggle_pin(const FlipFlopInfo& ff, const std::vector<std::string>& inputs,
                          const std::map<std::string, bool>& side);

// The input of next_state that a bench's "moved" history changes just before the edge under
// test: the first in the skeleton's pin order, other than `constrained`, to which next_state is
// not sensitive at `written` (the levels of the write phase), so that moving it leaves the written
// value as it is. An Error when there is none.
std::string ff_idle_pin(const FlipFlopInfo& ff, const std::vector<std::string>& inputs,
                        const std::map<std::string, bool>& written, const std::string& constrained);

// Plans the delay arcs of a flip-flop skeleton:
//   rising_edge / falling_edge from the clock (kind "ff_edge"): every legal side state, that is,
//     clear and preset off and an input of next_state that the bench moves (the one input the
//     side state leaves out) to which next_state is sensitive there (§6.3); the slowest is
//     written. A `when` keeps only the states it holds.
//   clear / preset from the clear or preset pin (kind "ff_async"): every state of the other
//     inputs with the other asynchronous pin off; the output moves one way, and timing_type,
//     timing_sense and that way must agree (an Error otherwise).
std::vector<ArcPlan> plan_ff_arcs(const liberty::Skeleton& sk);

// Plans the constraints of a flip-flop skeleton (§6.3, §6.4):
//   setup_* / hold_* of an input of next_state to the clock's active edge: side states that the
//     `when` holds, clear and preset off, where next_state is sensitive to the pin;
//   recovery_* / removal_* of the clear or preset to the clock's active edge, on its release:
//     side states where the release changes the stored value (the other pin off);
//   min_pulse_width of the clock: a high and a low pulse (rise_constraint, fall_constraint),
//     clear and preset off, every state of the other inputs (IQ moves from the other value,
//     written first, to next_state);
//   min_pulse_width of the clear or preset: its asserting pulse, the other pin off, every state
//     of the other inputs (IQ holds the other value, written by the other pin, first).
// Anything else is an Error naming the skeleton's line.
std::vector<ConstraintPlan> plan_ff_constraints(const liberty::Skeleton& sk);

// The bracket of a flip-flop constraint point, 2^12 x 0.25 ps = 1.024 ns wide so that 12 steps
// reach 0.25 ps. Setup, recovery (sign +1), hold and removal (sign -1) are centred at
//   c = sign (0.10 t_c - 0.05 t_r), rounded to 1 ps,
// t_c and t_r the constrained and related ramps 0-100 % ("The characteriser as built", section 6.5,
// gives the probe behind it); pulse widths as constraint_bracket.
Bracket ff_constraint_bracket(const std::string& kind, double slew_constrained_s, double slew_related_s,
                              const ConstraintSettings& s);

// Fills one point of a flip-flop delay bench (decks/cell_tran.sp): the drives, edges, window,
// measurements and the levels the output must show (name, volts) with their tolerance kind
// ("start" or "settle", as in characterise.cpp). `side_index` picks plan.side_states; tt is the
// measured edge's 0-100 % time and w the window after it, both s.
struct FfLevels {
  std::vector<std::pair<std::string, double>> levels;
  std::vector<std::string> tol;
};
void ff_delay_point(const ArcPlan& plan, size_t side_index, const std::vector<std::string>& inputs,
                    double tt, double w, double vdd, double lo_pct, double hi_pct,
                    std::vector<DriveShape>* drives, BenchPoint* pt, FfLevels* levels);

// Renders a flip-flop constraint job (decks/ff_constraint.sp): one bench (constraint, edge, side
// state), its points' searches in one ngspice session, printed with the names of
// constraint_names. Fills each point's spec.crit and spec.q_rises.
spice::Job make_ff_constraint_job(const std::string& job_id, const ConstraintBench& b,
                                  std::vector<ConstraintPoint>& points, const ConstraintSettings& s);

}  // namespace arcdelay::chr
