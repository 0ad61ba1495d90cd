// An integrated clock gate as the benches read it from its skeleton (architecture §6.3 to §6.5):
// the enable latch's statetable, its clock, enable, test and output pins, and the
// output's state_function. The statetable is the one place that states the latch's transparent
// level; every bench derives it from there ("The characteriser as built", section 4.3).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace arcdelay::chr {

// A Liberty statetable of one internal node, for static levels: each row is its input words
// (L, H, -), the node's current word (L, H, -) and its next word (L, H, N).
struct Statetable {
  std::vector<std::string> inputs;  // in the group's order, e.g. CLK GATE SCE
  std::string node;                 // the one internal node, e.g. int_GATE
  struct Row {
    std::vector<std::string> in;
    std::string cur, next;
  };
  std::vector<Row> rows;
  std::string where;  // skeleton file, for messages
};

// Reads a statetable group as the skeleton holds it (its Liberty text). An Error naming `where`
// for: another group, not two names, more than one node, no table, a row that is not three
// fields split by ':', a word count that does not fit, a word outside L H - (inputs, current) or
// L H N (next), an input named twice.
Statetable parse_statetable(const std::string& group_text, const std::string& where);

// The node's next value for static input levels `in` (every input named) and current value
// `cur`. The rows that match must agree; an Error where none matches or two disagree.
bool statetable_next(const Statetable& st, const std::map<std::string, bool>& in, bool cur);

struct IcgInfo {
  bool present = false;
  std::string style;   // clock_gating_integrated_cell
  std::string clock;   // clock_gate_clock_pin
  std::string enable;  // clock_gate_enable_pin
  std::string test;    // clock_gate_test_pin, or empty
  std::string out;     // clock_gate_out_pin
  std::string out_function;  // its state_function
  std::string node;          // the statetable's node (an internal pin with internal_node)
  std::vector<std::string> latch_inputs;  // statetable inputs other than the clock
  // The clock level at which the node follows its inputs; at the other level it holds.
  bool transparent_high = false;
  Statetable table;

  // The value the latch takes while transparent, for values of latch_inputs.
  bool taken(const std::map<std::string, bool>& v) const;
  // The output's value with the clock at `clock_high` and the node at `node_value`.
  bool out_value(bool clock_high, bool node_value) const;
};

// The clock gate of a skeleton; present is false for a cell without clock_gating_integrated_cell.
// An Error for a clock gate whose pins, statetable or state_function do not fit together: no
// single clock, enable or out pin; the clock or a latch input not in the statetable or not an
// input pin; the node not an internal pin with internal_node; a statetable that at one clock
// level does not hold the node and at the other does not take it from the inputs alone; an
// output that is not 0 while the latch is transparent, or does not follow the node with the
// clock at the other level.
IcgInfo icg_of(const liberty::Skeleton& sk);

}  // namespace arcdelay::chr
