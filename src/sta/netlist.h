// The calculator's netlist front end (architecture §7.1): a structural Verilog netlist of library
// cells, read through Yosys and its JSON.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace arcdelay::sta {

// What a port or an instance pin is connected to: a net, a tie-off ('0' or '1'), or nothing.
struct Connection {
  int net = -1;
  char tie = 0;
};

struct Port {
  std::string name;  // bus bits as NAME[i]
  bool input = false;
  Connection connection;
};

struct Instance {
  std::string name, cell;
  std::vector<std::pair<std::string, Connection>> pins;
  std::string source;  // FILE:LINE as Yosys gives it
};

struct Netlist {
  std::string verilog, top;
  std::vector<Port> ports;
  std::vector<Instance> instances;
  int nets = 0;
};

// The top module of Yosys's write_json output. Fails naming the Verilog file on JSON that does
// not parse or lacks the top module, an inout port, an instance of a module that is not a
// library cell (a Yosys primitive or a module of the design) and an instance pin of more than
// one bit.
Netlist netlist_from_json(const std::string& json_text, const std::string& top, const std::string& verilog);

// Runs Yosys (read_liberty -lib, read_verilog, hierarchy -check -top, write_json) in a folder of
// its own under the temporary directory. A Yosys failure is an Error naming the Verilog file and
// carrying Yosys's ERROR lines; a missing yosys fails the same way.
Netlist read_netlist(const std::string& verilog, const std::string& liberty, const std::string& top);

}  // namespace arcdelay::sta
