#include "char/icg.h"

#include <algorithm>
#include <regex>
#include <set>
#include <sstream>

#include "char/logic.h"
#include "common/error.h"
#include "liberty/parser.h"

namespace arcdelay::chr {

namespace {

std::vector<std::string> words_of(const std::string& s) {
  std::istringstream in(s);
  std::vector<std::string> w;
  std::string x;
  while (in >> x) w.push_back(x);
  return w;
}

std::string unquote(const std::string& v) {
  if (v.size() >= 2 && v.front() == '"' && v.back() == '"') return v.substr(1, v.size() - 2);
  return v;
}

// A pin attribute as written in the skeleton (quotes removed), or empty.
std::string extra(const liberty::SkeletonPin& p, const std::string& name) {
  for (const auto& [n, v] : p.extra)
    if (n == name) return unquote(v);
  return "";
}

// Whether a static level matches a statetable word.
bool fits(const std::string& word, bool level) {
  if (word == "-") return true;
  return (word == "H") == level;
}

}  // namespace

Statetable parse_statetable(const std::string& text, const std::string& where) {
  const liberty::Group g = liberty::parse_string(text, where);
  auto fail = [&](const std::string& why) -> void { throw Error(where + ": statetable: " + why); };
  Statetable st;
  st.where = where;
  if (g.type != "statetable") fail("the group is " + g.type + ", not statetable");
  if (g.args.size() != 2) fail("needs two names, its inputs and its node, found " + std::to_string(g.args.size()));
  st.inputs = words_of(g.args[0]);
  const auto nodes = words_of(g.args[1]);
  if (st.inputs.empty()) fail("names no input");
  if (nodes.size() != 1) fail("names " + std::to_string(nodes.size()) + " nodes; one node is characterised");
  st.node = nodes[0];
  std::set<std::string> seen;
  for (const auto& i : st.inputs)
    if (!seen.insert(i).second || i == st.node) fail("names " + i + " twice");
  const liberty::Attr* t = g.attr("table");
  if (!t || t->complex || t->values.size() != 1) fail("has no table : \"...\" attribute");
  std::istringstream rows(t->values[0]);
  std::string row;
  int n = 0;
  while (std::getline(rows, row, ',')) {
    ++n;
    std::vector<std::string> fields;
    std::istringstream fr(row);
    std::string f;
    while (std::getline(fr, f, ':')) fields.push_back(f);
    const std::string rn = "row " + std::to_string(n) + " \"" + row + "\"";
    if (fields.size() != 3) fail(rn + " is not three fields split by ':'");
    Statetable::Row r;
    r.in = words_of(fields[0]);
    const auto cur = words_of(fields[1]), next = words_of(fields[2]);
    if (r.in.size() != st.inputs.size())
      fail(rn + " has " + std::to_string(r.in.size()) + " input words for " + std::to_string(st.inputs.size()) + " inputs");
    if (cur.size() != 1 || next.size() != 1) fail(rn + " needs one current and one next word for the one node");
    for (const auto& w : r.in)
      if (w != "L" && w != "H" && w != "-") fail(rn + ": input word '" + w + "' is not L, H or -");
    if (cur[0] != "L" && cur[0] != "H" && cur[0] != "-") fail(rn + ": current word '" + cur[0] + "' is not L, H or -");
    if (next[0] != "L" && next[0] != "H" && next[0] != "N")
      fail(rn + ": next word '" + next[0] + "' is not L, H or N");
    r.cur = cur[0];
    r.next = next[0];
    st.rows.push_back(r);
  }
  if (st.rows.empty()) fail("its table has no row");
  return st;
}

bool statetable_next(const Statetable& st, const std::map<std::string, bool>& in, bool cur) {
  int found = -1;
  bool value = false;
  std::string state;
  for (const auto& i : st.inputs) {
    auto it = in.find(i);
    if (it == in.end()) throw Error(st.where + ": statetable: no level given for " + i);
    state += (state.empty() ? "" : " ") + i + "=" + (it->second ? "1" : "0");
  }
  state += " " + st.node + "=" + (cur ? "1" : "0");
  for (size_t r = 0; r < st.rows.size(); ++r) {
    const auto& row = st.rows[r];
    bool ok = fits(row.cur, cur);
    for (size_t k = 0; k < st.inputs.size() && ok; ++k) ok = fits(row.in[k], in.at(st.inputs[k]));
    if (!ok) continue;
    const bool v = row.next == "N" ? cur : row.next == "H";
    if (found >= 0 && v != value)
      throw Error(st.where + ": statetable: rows " + std::to_string(found + 1) + " and " + std::to_string(r + 1) +
                  " disagree at " + state);
    if (found < 0) {
      found = static_cast<int>(r);
      value = v;
    }
  }
  if (found < 0) throw Error(st.where + ": statetable: no row matches " + state);
  return value;
}

bool IcgInfo::taken(const std::map<std::string, bool>& v) const {
  auto in = v;
  in[clock] = transparent_high;
  for (const auto& i : latch_inputs)
    if (!in.count(i)) throw Error(table.where + ": no level given for the latch input " + i);
  return statetable_next(table, in, false);
}

bool IcgInfo::out_value(bool clock_high, bool node_value) const {
  return Expr::parse(out_function, table.where + ": state_function of " + out)
      .eval({{clock, clock_high}, {node, node_value}});
}

IcgInfo icg_of(const liberty::Skeleton& sk) {
  IcgInfo g;
  for (const auto& [n, v] : sk.cell_attributes)
    if (n == "clock_gating_integrated_cell") g.style = unquote(v);
  if (g.style.empty()) return g;
  g.present = true;
  const std::string where = sk.source;
  auto fail = [&](const std::string& why) -> void { throw Error(where + ": clock gate " + sk.cell + ": " + why); };
  auto one_pin = [&](const char* attr, bool required) {
    std::vector<std::string> v;
    for (const auto& p : sk.pins)
      if (extra(p, attr) == "true") v.push_back(p.name);
    if (v.size() > 1 || (required && v.empty()))
      fail(std::to_string(v.size()) + " pins carry " + attr + " : true; one is needed");
    return v.empty() ? std::string() : v[0];
  };
  g.clock = one_pin("clock_gate_clock_pin", true);
  g.enable = one_pin("clock_gate_enable_pin", true);
  g.test = one_pin("clock_gate_test_pin", false);
  g.out = one_pin("clock_gate_out_pin", true);
  for (const auto& name : {g.clock, g.enable, g.test})
    if (!name.empty() && sk.pin(name)->direction != "input") fail(name + " is not an input pin");
  const liberty::SkeletonPin* outp = sk.pin(g.out);
  if (outp->direction != "output") fail(g.out + " is not an output pin");
  g.out_function = extra(*outp, "state_function");
  if (g.out_function.empty()) fail("the output " + g.out + " has no state_function");

  std::vector<std::string> tables;
  for (const auto& s : sk.state_groups)
    if (std::regex_search(s, std::regex(R"(^\s*statetable\s*\()"))) tables.push_back(s);
  if (tables.size() != 1) fail(std::to_string(tables.size()) + " statetable groups; one is needed");
  g.table = parse_statetable(tables[0], where);
  g.node = g.table.node;
  const liberty::SkeletonPin* np = sk.pin(g.node);
  if (!np || np->direction != "internal" || extra(*np, "internal_node") != g.node)
    fail("the statetable's node " + g.node + " is not an internal pin with internal_node : \"" + g.node + "\"");
  const auto& ins = g.table.inputs;
  if (std::find(ins.begin(), ins.end(), g.clock) == ins.end()) fail("the clock " + g.clock + " is not a statetable input");
  for (const auto& i : ins) {
    if (i == g.clock) continue;
    const liberty::SkeletonPin* ip = sk.pin(i);
    if (!ip || ip->direction != "input") fail("statetable input " + i + " is not an input pin");
    g.latch_inputs.push_back(i);
  }
  for (const auto& name : {g.enable, g.test})
    if (!name.empty() && std::find(g.latch_inputs.begin(), g.latch_inputs.end(), name) == g.latch_inputs.end())
      fail(name + " is not a statetable input");

  // The transparent level: at one clock level the node holds whatever it stores; at the other its
  // next value hangs on the latch inputs alone, and on each of them somewhere.
  const auto states = all_assignments(g.latch_inputs);
  bool holds[2] = {true, true}, takes[2] = {true, true};
  for (int c = 0; c < 2; ++c) {
    std::set<std::string> moves;  // latch inputs that change the next value at this level
    for (const auto& a : states) {
      auto in = a;
      in[g.clock] = c == 1;
      const bool n0 = statetable_next(g.table, in, false), n1 = statetable_next(g.table, in, true);
      if (n0 || !n1) holds[c] = false;
      if (n0 != n1) takes[c] = false;
    }
    for (const auto& i : g.latch_inputs)
      for (const auto& a : states) {
        if (a.at(i)) continue;
        auto lo = a, hi = a;
        lo[g.clock] = hi[g.clock] = c == 1;
        hi[i] = true;
        if (statetable_next(g.table, lo, false) != statetable_next(g.table, hi, false)) moves.insert(i);
      }
    if (moves.size() != g.latch_inputs.size()) takes[c] = false;
  }
  if (holds[0] && takes[1]) g.transparent_high = true;
  else if (holds[1] && takes[0]) g.transparent_high = false;
  else
    fail("the statetable does not describe a latch on " + g.clock +
         ": at one level it must hold " + g.node + ", at the other take it from the other inputs alone");

  // GCLK: 0 while the latch is open; with the clock at the other level, it follows the node.
  const Expr f = Expr::parse(g.out_function, where + ": state_function of " + g.out);
  for (const auto& n : f.names())
    if (n != g.clock && n != g.node) fail("state_function '" + g.out_function + "' names " + n);
  const bool th = g.transparent_high;
  if (g.out_value(th, false) || g.out_value(th, true))
    fail("state_function '" + g.out_function + "' is not 0 while the latch is transparent");
  if (g.out_value(!th, false) || !g.out_value(!th, true))
    fail("state_function '" + g.out_function + "' does not pass the node with " + g.clock + " at the other level");
  return g;
}

}  // namespace arcdelay::chr
