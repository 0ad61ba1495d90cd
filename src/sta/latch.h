// Latches and time borrowing (architecture §7.2, §7.3), by OpenSTA's rules: the setup of a latch
// is captured at the first closing edge after its data was launched, and the latch opens at the
// opening edge just before that, which may be the launching edge itself.
#pragma once
#include <optional>

#include "sta/arrival.h"
#include "sta/delay.h"
#include "sta/graph.h"
#include "sta/sdc.h"

namespace arcdelay::sta {

// The opening and closing edges of an enable clock for data launched by a clock edge. Edges are
// given at the clocks' sources. Times carry whole periods as OpenSTA counts them.
struct LatchRelation {
  int launch_cycle = 0, open_cycle = 0;
  double open_time = 0, close_time = 0;
};

// Fails as edge_relations does when the clocks have no common period.
LatchRelation latch_relation(const Clock& launch, int launch_edge, const Clock& enable, int open_edge);

// One latch against data of one launching clock edge and one edge at D.
struct LatchWindow {
  int clock = -1;          // the enable's clock
  int open_edge = kRise;   // its edge at the source that opens the latch; the other one closes it
  double launch_shift = 0;  // added to D's arrival: the launch moved by whole periods
  double open_shift = 0;    // taken from a time at D to place it in the opening edge's own period
  double open = 0, close = 0;  // t_o and t_c, clock latency included
  double close_latency = 0;
  double setup = 0;  // on the closing edge, at D's and the enable's slews; 0 where no group is on
  double largest() const { return close - setup - open; }
};

// The window of a latch for a data tag arriving on `data_edge` of D. None where no clock reaches
// the enable. Fails where more than one clock, or both edges of one clock, open the latch, and
// where a propagated enable clock arrives early and late at different times.
std::optional<LatchWindow> latch_window(const Graph& graph, const Sdc& sdc, const Delays& delays,
                                        const Arrivals& arrivals, int latch, const Tag& data_tag, int data_edge);

struct Borrow {
  double borrow = 0;    // from the opening edge; at most the largest allowed borrow
  double required = 0;  // OpenSTA's required time at D
  double slack = 0;     // t_o - a_D before opening, 0 while borrowing, negative past t_c - t_su
  bool passes = false;  // the data came after the latch opened and goes on to Q
  double through = 0;   // when it passes, its time at D, held to t_o + the largest borrow
};

// Eqs. (5) to (7) for data at `arrival` (launch shift included).
Borrow borrow_of(double arrival, const LatchWindow& window);

}  // namespace arcdelay::sta
