// Characterisation of a cell's arcs and input capacitances at one point of threshold space
// (architecture §6.2, §6.3, §6.6): benches from the cell's skeleton, jobs through the runner,
// every measured point kept in the measurement store build/char/CORNER/CELL.json.
#pragma once
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "char/constraint.h"
#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::chr {

struct CharOptions {
  std::string corner = "typ";
  spice::Shift shift;
  int workers = 0;                 // 0: the machine's cores
  std::string build_dir = "build";
  std::vector<int> rows;           // index_1 rows to simulate; empty: all
  std::vector<std::string> arcs;   // ArcKey::str() of the arcs to simulate; empty: all
  bool caps = true;                // input pin capacitances
  bool constraints = true;         // constraint tables (setup, hold, recovery, removal, pulse width)
  std::string run_tag;             // run folder under build/run/; default: char-CORNER
  bool progress = true;
  // The store of the same cell at typ: a corner after typ seeds each constraint point's bracket
  // from typ's value at the same point and side state (architecture §6.4; seeded_bracket).
  nlohmann::json seed;             // null: every bracket from constraint_bracket
};

// The bracket of a corner after typ (architecture §6.4): typ's value v at the same point, widened
// by 10 % and 20 ps each way, [v − (0.1 |v| + 20 ps), v + (0.1 |v| + 20 ps)] (a pulse's lower end
// not below 0), with the fewest steps that reach the resolution (at most max_steps). It is proved
// at both ends like any bracket; a seed that misses fails the point.
Bracket seeded_bracket(const std::string& kind, double typ_value_s, const ConstraintSettings& s);

// typ's value at one constraint point of a seed store, or NaN where it has none (no such arc,
// table, point or side state, or the point failed).
double seed_value(const nlohmann::json& seed, const std::string& arc, const std::string& table, int i,
                  int j, const std::string& side);

// One planned arc measurement: how a timing group of the skeleton is sensitised.
struct ArcPlan {
  liberty::ArcKey key;
  std::string kind;        // "combinational", "edge", "clear" or "gate" (a clock gate's clock to GCLK)
  std::string in_pin;      // related_pin
  std::string out_pin;
  // Output edge opposite to the input (comb), to the data (edge), or falling with the clear's
  // active edge for an IQN output (clear).
  bool inverting = false;
  // comb: input values held; edge: values of the inputs other than in_pin and the data, held;
  // clear: values of every other input after the write phase (the slowest is written);
  // gate: values of the latch inputs at the clock's second edge, the latch holding 1.
  std::vector<std::map<std::string, bool>> side_states;
  // gate: for each side state, the values of the latch inputs at the clock's first edge: the side
  // state itself where the latch takes 1 there, else the first state where it does (the inputs
  // then move to the side state while the latch holds).
  std::vector<std::map<std::string, bool>> first_states;
  std::string clock_pin;          // gate: the clock
  bool clock_first_rise = true;   // gate: the clock's first edge (away from the transparent level)
  std::string data_pin;    // edge, clear: the latch's data_in
  std::string enable_pin;  // edge, clear: the latch's enable
  bool enable_active_high = true;  // edge, clear: level of the enable that opens the latch
  bool clear_active_high = false;  // clear: level of in_pin that clears
};

// Plans every delay arc of the skeleton; an arc whose sensitisation is not known is an Error.
std::vector<ArcPlan> plan_arcs(const liberty::Skeleton& sk);

// Side states (values of the other inputs) for an input pin's capacitance bench.
std::vector<std::map<std::string, bool>> cap_side_states(const liberty::Skeleton& sk,
                                                         const std::string& pin);

// Simulates and returns the store (also written to build/char/CORNER/CELL.json).
nlohmann::json characterise_cell(const liberty::Skeleton& sk, const liberty::Header& hdr,
                                 const spice::KitPaths& kit, const CharOptions& opt);

// Store file of a cell at a corner.
std::string store_path(const std::string& build_dir, const std::string& corner,
                       const std::string& cell);

// Builds the tables of a store. A table with any failed or missing point is not built;
// it is named in *missing with the reason. Capacitances likewise. A constraint table takes at
// each grid point the largest value over its side states (§6.3); a constraint with any table
// not built is left out whole, and each missing table is named. *notes (if given) lists the
// constraint points whose final bracket is wider than the resolution (written, with the width).
liberty::CellData cell_data_from_store(const nlohmann::json& store, const liberty::Header& hdr,
                                       std::vector<std::string>* missing,
                                       std::vector<std::string>* notes = nullptr);

}  // namespace arcdelay::chr
