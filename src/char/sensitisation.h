// The skeleton sensitisation test of architecture §6.3: a constraint is measured only in side
// states where its pin changes the stored value, and its `when` must say which. For the
// constraint timing groups of one pin with one related_pin and timing_type (setup_* and hold_*
// always; any other with a when), over the states s of the other inputs that the data function
// or the whens name (the related pin aside):
//
//   ∂f/∂P (s) = [f(s, P = 0) ≠ f(s, P = 1)]                                            (S1)
//
// where f is the stored next value: clear ? 0 : preset ? 1 : next, with next the ff group's
// next_state or the latch's data_in while its enable is asserted, and clear_preset_var1 where
// clear and preset are both asserted; or the statetable's next value (where the table gives
// one). f is taken at some level of the related pin where it names it. For recovery and removal
// P is the asynchronous pin, which clear or preset must name. Each when W must hold in some
// state, and ∂f/∂P must be true in every state W holds (S2); and every state where ∂f/∂P is
// true must be held by one of the group's whens (a group without a when holds every state) (S3).
// So a when that is false where the pin matters, or true where it does not, fails.
#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::chr {

struct SensitisationResult {
  std::vector<std::string> passed;    // one line a timing group that passed
  std::vector<std::string> failures;  // one line a failure; each names cell, pin and timing group
};

// Checks one skeleton. A check that cannot run (no data function for a constraint that needs
// one, a when or statetable that does not parse, a when naming a pin that is no side input, a
// recovery or removal on a pin that no clear or preset names) is a failure, never a pass.
SensitisationResult check_sensitisation(const liberty::Skeleton& sk);

// Whether a table measured under the `when` `other` stands for the constraint group `key` of
// the skeleton: the two whens hold in the same states wherever no clear or preset is asserted,
// the only states in which a constraint is measured (§6.3). False for a delay arc, and where a
// when does not parse or the skeleton has no one data function.
bool same_when_released(const liberty::Skeleton& sk, const liberty::ArcKey& key, const std::string& other);

// The command `arcdelay skeleton-check`: reads DIR/CELL.lib for each of `cells` (every *.lib of
// `dir`, in name order, when `cells` is empty), checks each and prints one line a timing group
// and a summary to `out`. Returns 0 when every check passed, 1 otherwise (a skeleton that cannot
// be read is a failure naming its file).
int run_skeleton_check(const std::string& dir, const std::vector<std::string>& cells, bool verbose,
                       std::ostream& out);

// The text of one timing group in messages: pin P, timing group (related_pin R, timing_type T,
// when "W").
std::string group_name(const liberty::ArcKey& key);

}  // namespace arcdelay::chr
