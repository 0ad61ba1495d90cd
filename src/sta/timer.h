// The calculator from its three files to the checked result (`arcdelay time`).
#pragma once
#include <memory>
#include <string>

#include "liberty/library.h"
#include "sta/arrival.h"
#include "sta/checks.h"
#include "sta/delay.h"
#include "sta/graph.h"
#include "sta/netlist.h"
#include "sta/sdc.h"

namespace arcdelay::sta {

struct Timing {
  liberty::Library library;
  Netlist netlist;
  Graph graph;  // points into `library`, so a Timing is not copied
  Sdc sdc;
  Delays delays;
  Arrivals arrivals;
  TimingResult result;
};

// The names the SDC may use: the ports and every pin of every instance.
DesignObjects design_objects(const Graph& graph);

// Reads the library, the netlist (through Yosys) and the SDC, in that order, and times the design.
std::unique_ptr<Timing> time_design(const std::string& library, const std::string& verilog, const std::string& top,
                                    const std::string& sdc);

}  // namespace arcdelay::sta
