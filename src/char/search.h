// The search of one constraint point (architecture §6.4). The deck runs it inside its .control
// loop: the bracket is seeded from the job's previous point or taken from the bracket rule, its
// clean and disturbed ends are proved (a failed proof widens it), and trials then narrow it to one
// grid step, by regula falsi on the criterion's measure where that can be trusted and by halving
// otherwise. SearchRule is the same rule in C++; decide_search re-judges every printed trial and
// checks each grid index the deck chose against it.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace arcdelay::chr {

struct ConstraintSettings {
  int max_steps = 12;              // transients after the two proofs (architecture §9: N_b = 12)
  double resolution_s = 0.25e-12;  // the search grid: separations k times this
  double pushout = 1.10;           // capture: delay at most this times the reference
  double level_tol = 0.10;         // of the supply
  double seed_margin_s = 16e-12;   // a seeded bracket: the neighbour's value, less and plus this
  int widenings = 3;               // after a failed proof: 2, 4 and 8 margins further, then the rule's end
  long flat_units = 100;           // ends whose measures differ by less are too flat to interpolate
  double ref_lead_s = 0.3e-9;      // a reference's constrained edge ends this long before the related edge starts
  int budget() const { return 2 + max_steps; }
};

// A measure is printed as an integer in these units (of the supply, or of the pushout ratio).
constexpr double kMeasureUnits = 1e5;

// What a trial must show to be clean.
//   Capture (setup, recovery): Q ends within level_tol of its new rail, and its delay is at most
//     pushout times the reference delay.
//   Keep (hold, removal): Q stays within level_tol of its old rail over the whole window.
//   Pulse (min_pulse_width): Q ends within level_tol of its new rail. For a clock gate, the
//     pulse that opens the enable latch: GCLK ends the following phase within level_tol of the
//     rail of the value the latch took.
// The clock gate's (architecture §6.4), on GCLK:
//   GclkPulse (setup, enable rising): GCLK ends within level_tol of the supply, and its delay
//     from the clock's 50 % to GCLK's 50 % is at most pushout times the reference delay.
//   GclkLow (setup, enable falling; hold, enable rising): GCLK stays within level_tol of 0 V
//     over the whole window, so through the clock's high phase.
//   GclkWhole (hold, enable falling): GCLK rises through 95 % of the supply and from then on
//     stays within level_tol of it to the end of the window, so the pulse is neither cut short
//     nor glitched, and its delay from the clock's 50 % to GCLK's 50 % is at most pushout times
//     the reference delay.
//   GclkPasses (min_pulse_width, the clock's pulse that the open gate passes): GCLK reaches
//     within level_tol of the supply.
enum class Criterion { Capture, Keep, Pulse, GclkPulse, GclkLow, GclkWhole, GclkPasses };

const char* criterion_name(Criterion c);

// A delay against a reference (Capture, GclkPulse, GclkWhole).
bool is_capture(Criterion c);

// Judges one trial from its figures: `metric` is the delay in s (Capture, GclkPulse; 1 s when
// the output never crossed 50 %; GclkWhole, 1 s as well when the pulse was not whole), the
// output's extreme in V over the window (Keep; GclkLow its maximum; GclkPasses its maximum), or
// Q's end level in V (Pulse);
// `end_v` is Q's level at the end of the window. `q_rises`: Capture and Pulse, Q's new rail is
// the supply; Keep, Q's old rail is 0 V (a disturbance would raise Q). The Gclk criteria fix their
// rails and ignore it. `ref_delay_s` is the reference delay (Capture, GclkPulse, GclkWhole).
bool trial_passes(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s,
                  double vdd, const ConstraintSettings& s);

// Whether one of the criterion's comparisons has its two sides within 4 units in the last place
// of the largest figure in it:
// the deck's 6-digit figures can meet a limit exactly in decimals (a delay of 308.253 ps against
// 1.1 x 280.23 ps), and ngspice and C++ then round the comparison either way. There the deck's
// verdict stands.
bool trial_at_tie(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s,
                  double vdd, const ConstraintSettings& s);

// The criterion's continuous measure y, in kMeasureUnits: positive on the disturbed side.
//   Capture, GclkPulse, GclkWhole: the delay over the reference less pushout. Unusable where the
//     output never crossed 50 % (GclkWhole: or the pulse was not whole) or there is no reference.
//   The others: the output's distance from the rail the criterion holds it to, less level_tol,
//     over the supply. Unusable where the output reached within level_tol of the other rail
//     (the measure has run out).
// The figures are those the deck printed, with its literals, so that both sides compute the
// same integer.
struct TrialMeasure {
  bool usable = false;
  long y = 0;
};
TrialMeasure trial_measure(Criterion c, bool q_rises, double metric, double end_v, double ref_delay_s,
                           double vdd, const ConstraintSettings& s);

// One point's search on the grid: separation s0 + k ds for integer k.
struct SearchSpec {
  std::string id;
  Criterion crit = Criterion::Capture;
  bool q_rises = true;
  double ds = 0.25e-12;
  double s0 = 0;             // 0 on the search grid
  long k_min = 0, k_max = 0; // the rule's bracket: its disturbed and its clean end
  long k_lo = 0, k_hi = 0;   // an unseeded search's first bracket
  long k_ref = 0;            // a capture's reference
  long anchor = 0;           // a seed moves with it from one point to the next
  long margin = 64;          // seed margin, grid steps
  int widenings = 3;
  int budget = 14;           // search transients (proofs and narrowing); a reference run apart is one more
  long flat = 100;
  // What the deck printed (read_search):
  bool seeded = false;       // sf: the bracket was seeded
  long seed_k = 0;           // sk: the seed (the neighbour's value moved by the anchors), in the rule's bracket
  int deck_phase = 0;        // ph: 3 when the deck proved its bracket, -1 when it did not
  int ref_runs = 0;          // rn: 1 when the reference was a run of its own
  double ref_delay_s = 0;    // rm: its delay (1 s where the output never crossed 50 %)
  double ref_end_v = 0;      // re: its end level
  double sep(long k) const { return s0 + ds * static_cast<double>(k); }
  bool capture() const { return is_capture(crit); }
  // The first attempt at the clean end is also the reference: an unseeded capture whose first
  // bracket ends at the reference.
  bool reference_first() const { return capture() && !seeded && k_hi == k_ref; }
};

// A trial as the deck printed it.
struct TrialRecord {
  long k = 0;       // grid index
  int pass = -1;    // the deck's verdict, 0 or 1
  double m = 0;     // metric (see trial_passes)
  double e = 0;     // output's end level, V
  long y = 0;       // measure (trial_measure)
  int u = 0;        // measure usable, 0 or 1
};

// A narrowing trial strictly inside (kd, kc): regula falsi (the Illinois step keeps the ends'
// measures) where both measures are usable, of opposite sides (yd > 0 >= yc), not flat, and the
// transients `left` are not exactly the halvings the bracket still needs (with more, a step may
// narrow less than half; with fewer, halving cannot close it either); otherwise the midpoint.
long narrowing_trial(long kd, const TrialMeasure& md, long kc, const TrialMeasure& mc, int left, long flat,
                     bool* by_interpolation = nullptr);

// The search rule (as the deck runs it).
class SearchRule {
 public:
  enum Phase { kFailed = -1, kCleanEnd = 1, kDisturbedEnd = 2, kNarrow = 3 };
  explicit SearchRule(const SearchSpec& sp);
  // The grid index of the next trial; false once the search has ended.
  bool next(long* k, bool* by_interpolation = nullptr) const;
  void observe(long k, bool pass, const TrialMeasure& m);
  int phase() const { return phase_; }
  long clean_k() const { return kc_; }
  long disturbed_k() const { return kd_; }
  long first_lo() const { return lo0_; }
  long first_hi() const { return hi0_; }
  int transients() const { return n_; }
  int proofs() const { return proofs_; }
  const std::string& why() const { return why_; }

 private:
  const SearchSpec sp_;
  int phase_ = kCleanEnd;
  long lo0_ = 0, hi0_ = 0, a_ = 0, b_ = 0, ga_ = 0, gb_ = 0;
  int wa_ = 0, wb_ = 0, last_ = 0, n_ = 0, proofs_ = 0;
  bool has_d_ = false;
  long kc_ = 0, kd_ = 0;
  TrialMeasure mc_, md_;
  std::string why_;
};

struct SearchResult {
  bool ok = false;
  double value_s = 0;          // least clean separation found (the final bracket's clean end)
  double lo_s = 0, hi_s = 0;   // final bracket: disturbed, clean
  double width_s = 0;          // hi_s - lo_s
  bool resolved = false;       // width_s at most one grid step
  int transients = 0;          // trials and a reference run apart
  int steps = 0;               // narrowing trials
  int proofs = 0;              // proof attempts (widenings included)
  int interpolations = 0;      // narrowing trials by regula falsi
  double first_lo_s = 0, first_hi_s = 0;  // the first bracket tried (seeded or the rule's)
  double ref_delay_s = 0;      // Capture, GclkPulse
  bool found = false;          // the deck proved its bracket by its own verdicts (the next point's seed)
  long found_k = 0;
  std::vector<TrialRecord> trials;
  std::string error;
};

// Decides a search from the deck's trials: each verdict and measure must agree with
// trial_passes and trial_measure, each grid index with SearchRule (so every clean trial lies
// above every disturbed one), and the deck's final phase with the rule's. A bracket not proved (the rule's end
// reached and failed, or the count spent) or a reference that did not capture fails the point.
// The value is the clean end of the final bracket; both its ends were simulated.
SearchResult decide_search(const SearchSpec& spec, const std::vector<TrialRecord>& trials, double vdd,
                           const ConstraintSettings& s);

// Replays the deck's own verdicts and measures through the rule: true, with the clean end, where
// the deck proved its bracket (what it hands the next point as its seed).
bool deck_outcome(const SearchSpec& spec, const std::vector<TrialRecord>& trials, long* found_k);

// The seed a point's deck must print after the job's previous point: its proved clean end moved
// by the anchors and put inside this point's rule bracket; `seeded` false where the previous
// point proved no bracket or there is none.
bool expected_seed(const SearchResult* previous, long previous_anchor, const SearchSpec& spec, long* seed_k);

// Result names a point prints: ntrials, then k_n, p_n, m_n, e_n, y_n, u_n for each of `budget`
// slots, sf, sk, ph, and for a capture rm, re, rn.
std::vector<std::string> constraint_names(int budget, bool capture);

// Reads a point's printed results into its spec (sf, sk, ph; rm, re, rn) and trials. A garbled
// slot (k outside the rule's bracket, a verdict or usable flag that is not 0 or 1, a measure that
// is not an integer, a used slot past ntrials) or a missing name is an error string, else empty.
std::string read_search(const std::map<std::string, double>& values, SearchSpec* spec,
                        std::vector<TrialRecord>* out);

// The deck text of one point's search after the point's own parameters are set. `trial` runs
// and judges one transient at grid index $kk (setting pass, yv, yu, mval, eval) and prints its
// slot; `reference` runs the reference apart at the spec's k_ref (setting dref, rm, re; ph -1 when
// it did not capture). The job's deck sets vfound = 0 once, before its first point.
std::string search_control(const SearchSpec& spec, const std::string& trial, const std::string& reference);

}  // namespace arcdelay::chr
