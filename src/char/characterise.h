// Characterisation of a cell's arcs and input capacitances at one point of threshold space
// (architecture §6.2, §6.3, §6.6): benches from the cell's skeleton, jobs through the runner,
// every measured point kept in the measurement store build/char/CORNER/CELL.json.
#pragma once
#include <memory>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "liberty/model.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::chr {

struct FlipFlopInfo;  // char/flipflop.h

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
};

// One planned arc measurement: how a timing group of the skeleton is sensitised.
struct ArcPlan {
  liberty::ArcKey key;
  std::string kind;        // "combinational", "edge" or "clear"
  std::string in_pin;      // related_pin
  std::string out_pin;
  // Output edge opposite to the input (comb), to the data (edge), or falling with the clear's
  // active edge for an IQN output (clear).
  bool inverting = false;
  // comb: input values held; edge: values of the inputs other than in_pin and the data, held;
  // clear: values of every other input after the write phase (the slowest is written).
  std::vector<std::map<std::string, bool>> side_states;
  std::string data_pin;    // edge, clear: the latch's data_in
  std::string enable_pin;  // edge, clear: the latch's enable
  bool enable_active_high = true;  // edge, clear: level of the enable that opens the latch
  bool clear_active_high = false;  // clear: level of in_pin that clears
  // A flip-flop's arc (kinds "ff_edge", "ff_async"; issue 12): its ff group, set by plan_ff_arcs.
  std::shared_ptr<const FlipFlopInfo> ff;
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
