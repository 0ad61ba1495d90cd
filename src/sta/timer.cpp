#include "sta/timer.h"

namespace arcdelay::sta {

DesignObjects design_objects(const Graph& graph) {
  DesignObjects objects;
  objects.inputs = graph.inputs;
  objects.outputs = graph.outputs;
  for (const Node& n : graph.nodes)
    if (n.instance >= 0) objects.pins.push_back(n.name);
  return objects;
}

std::unique_ptr<Timing> time_design(const std::string& library, const std::string& verilog, const std::string& top,
                                    const std::string& sdc) {
  auto t = std::make_unique<Timing>();
  t->library = liberty::read_library(library);
  t->netlist = read_netlist(verilog, library, top);
  t->graph = build_graph(t->netlist, t->library);
  t->sdc = read_sdc(sdc, design_objects(t->graph));
  t->delays = calculate_delays(t->graph, t->sdc);
  t->arrivals = propagate_arrivals(t->graph, t->sdc, t->delays);
  t->result = check_timing(t->graph, t->sdc, t->delays, t->arrivals);
  return t;
}

}  // namespace arcdelay::sta
