#include "char/sensitisation.h"

#include <algorithm>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "char/logic.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/parser.h"
#include "liberty/skeleton.h"

namespace arcdelay::chr {

namespace {

using State = std::map<std::string, bool>;

// The data function of a skeleton: its value (0 or 1) under an assignment of `names`, or -1
// where it gives none (a statetable row that holds the state, or no row).
struct DataFunction {
  std::string what;  // e.g. clear "!RESET_B" ? 0 : next_state "D"
  std::set<std::string> names;
  std::set<std::string> async;  // the pins that clear or preset name
  std::optional<Expr> clear, preset;
  std::function<int(const State&)> eval;
};

std::string state_str(const State& s) {
  std::string out;
  for (const auto& [k, v] : s) out += (out.empty() ? "" : ",") + k + "=" + (v ? "1" : "0");
  return out.empty() ? "(no side input)" : out;
}

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r\n");
  if (a == std::string::npos) return "";
  return s.substr(a, s.find_last_not_of(" \t\r\n") - a + 1);
}

// A statetable with one internal node: rows "in ... : current : next". An input token is L, H
// or -; the next value L or H gives the function, N, - or X give none; a row that reads the
// current state (its current field not -) gives none either.
DataFunction statetable_function(const liberty::Group& g, const std::string& where) {
  if (g.args.size() != 2) throw Error(where + ": statetable needs (\"inputs\", \"internal nodes\")");
  const auto ins = split_ws(g.args[0]);
  const auto nodes = split_ws(g.args[1]);
  if (ins.empty() || nodes.size() != 1)
    throw Error(where + ": statetable with " + std::to_string(nodes.size()) + " internal nodes: one is read");
  const liberty::Attr* t = g.attr("table");
  if (!t || t->values.size() != 1) throw Error(where + ": statetable has no table");
  struct Row {
    std::vector<char> in;
    bool reads_state = false;
    char next = 0;
  };
  std::vector<Row> rows;
  std::istringstream rs(t->values[0]);
  std::string text;
  while (std::getline(rs, text, ',')) {
    std::vector<std::string> fields;
    std::istringstream fs(text);
    std::string f;
    while (std::getline(fs, f, ':')) fields.push_back(trim(f));
    if (fields.size() != 3) throw Error(where + ": statetable row '" + trim(text) + "' has not three fields");
    Row r;
    const auto it = split_ws(fields[0]), cur = split_ws(fields[1]), nx = split_ws(fields[2]);
    if (it.size() != ins.size() || cur.size() != 1 || nx.size() != 1)
      throw Error(where + ": statetable row '" + trim(text) + "' does not fit (" + g.args[0] + ")");
    for (const auto& tok : it) {
      if (tok != "L" && tok != "H" && tok != "-")
        throw Error(where + ": statetable input value '" + tok + "' is not read (L, H or -)");
      r.in.push_back(tok[0]);
    }
    r.reads_state = cur[0] != "-";
    if (nx[0] != "L" && nx[0] != "H" && nx[0] != "N" && nx[0] != "-" && nx[0] != "X")
      throw Error(where + ": statetable next value '" + nx[0] + "' is not read (L, H, N, - or X)");
    r.next = nx[0][0];
    rows.push_back(r);
  }
  if (rows.empty()) throw Error(where + ": statetable has no row");
  DataFunction df;
  df.what = "statetable (\"" + g.args[0] + "\", \"" + g.args[1] + "\")";
  df.names = std::set<std::string>(ins.begin(), ins.end());
  df.eval = [rows, ins](const State& s) {
    int value = -1;
    for (const auto& r : rows) {
      bool match = true;
      for (size_t k = 0; k < ins.size() && match; ++k) {
        if (r.in[k] == '-') continue;
        const auto it = s.find(ins[k]);
        if (it == s.end()) return -1;
        match = it->second == (r.in[k] == 'H');
      }
      if (!match) continue;
      if (r.reads_state || (r.next != 'L' && r.next != 'H')) return -1;
      const int v = r.next == 'H';
      if (value >= 0 && value != v) return -1;
      value = v;
    }
    return value;
  };
  return df;
}

int var_value(const std::string& v) { return v == "L" ? 0 : v == "H" ? 1 : -1; }

// The stored next value of an ff or latch group: clear ? 0 : preset ? 1 : next, where next is
// the ff's next_state or the latch's data_in while its enable is asserted (closed, it gives
// none). With clear and preset both asserted, clear_preset_var1 where it is L or H, else none.
DataFunction state_function(const liberty::Group& g, const std::string& where) {
  auto text = [&](const std::string& name) -> std::string {
    const liberty::Attr* a = g.attr(name);
    if (!a) return "";
    if (a->values.size() != 1) throw Error(where + ": " + name + " must be one value");
    return a->values[0];
  };
  auto parse = [&](const std::string& t) { return t.empty() ? std::optional<Expr>() : Expr::parse(t, where); };
  const bool ff = g.type == "ff";
  const std::string next_text = text(ff ? "next_state" : "data_in");
  const std::string enable_text = ff ? "" : text("enable");
  const std::string clear_text = text("clear"), preset_text = text("preset");
  if (next_text.empty()) throw Error(where + (ff ? ": no next_state" : ": no data_in"));
  if (!ff && enable_text.empty()) throw Error(where + ": no enable");
  const Expr next = Expr::parse(next_text, where);
  const auto enable = parse(enable_text), clear = parse(clear_text), preset = parse(preset_text);

  DataFunction df;
  df.what = ff ? "next_state \"" + next_text + "\""
               : "enable \"" + enable_text + "\" ? data_in \"" + next_text + "\" : " +
                     (g.args.empty() ? std::string("the held value") : g.args[0]);
  if (preset) df.what = "preset \"" + preset_text + "\" ? 1 : " + df.what;
  if (clear) df.what = "clear \"" + clear_text + "\" ? 0 : " + df.what;
  df.names = next.names();
  for (const auto* e : {&enable, &clear, &preset})
    if (*e)
      for (const auto& n : (*e)->names()) df.names.insert(n);
  for (const auto* e : {&clear, &preset})
    if (*e)
      for (const auto& n : (*e)->names()) df.async.insert(n);
  df.clear = clear;
  df.preset = preset;
  const int both = var_value(text("clear_preset_var1"));
  df.eval = [next, enable, clear, preset, both](const State& s) {
    const bool c = clear && clear->eval(s), p = preset && preset->eval(s);
    if (c && p) return both;
    if (c) return 0;
    if (p) return 1;
    if (enable && !enable->eval(s)) return -1;
    return next.eval(s) ? 1 : 0;
  };
  return df;
}

// The data function of a skeleton; false with *why when it has none, or more than one.
bool data_function(const liberty::Skeleton& sk, DataFunction* out, std::string* why) {
  int found = 0;
  for (const auto& text : sk.state_groups) {
    const liberty::Group g = liberty::parse_string(text, sk.source);
    const std::string where = sk.source + ": " + g.type + " group";
    if (g.type == "ff" || g.type == "latch") *out = state_function(g, where);
    else if (g.type == "statetable") *out = statetable_function(g, where);
    else continue;
    ++found;
  }
  if (found > 1) {
    *why = "the skeleton has " + std::to_string(found) + " state groups: which one stores the value is not known";
    return false;
  }
  if (found == 0) {
    *why = "the skeleton has no ff, latch or statetable group";
    return false;
  }
  return true;
}

}  // namespace

std::string group_name(const liberty::ArcKey& key) {
  return fmt::format("pin {}, timing group (related_pin {}, timing_type {}, when \"{}\")", key.pin,
                     key.related_pin, key.timing_type, key.when);
}

SensitisationResult check_sensitisation(const liberty::Skeleton& sk) {
  SensitisationResult res;
  std::vector<std::string> inputs;
  for (const auto& p : sk.pins)
    if (p.direction == "input") inputs.push_back(p.name);
  // The constraint groups, by (pin, related_pin, timing_type), in file order.
  std::vector<std::tuple<std::string, std::string, std::string>> order;
  std::map<std::tuple<std::string, std::string, std::string>, std::vector<liberty::ArcKey>> sets;
  for (const auto& p : sk.pins)
    for (const auto& t : p.timings) {
      if (!liberty::is_constraint_type(t.key.timing_type)) continue;
      const auto k = std::make_tuple(t.key.pin, t.key.related_pin, t.key.timing_type);
      if (!sets.count(k)) order.push_back(k);
      sets[k].push_back(t.key);
    }
  DataFunction df;
  std::string no_df;
  bool have_df = false;
  try {
    have_df = data_function(sk, &df, &no_df);
  } catch (const Error& e) {
    no_df = e.what();
  }
  const std::string cell = sk.cell;
  for (const auto& k : order) {
    const auto& [pin, related, tt] = k;
    const auto& keys = sets.at(k);
    bool any_when = false;
    for (const auto& key : keys) any_when = any_when || !key.when.empty();
    const bool data_kind = tt.rfind("setup_", 0) == 0 || tt.rfind("hold_", 0) == 0;
    if (!any_when && !data_kind) continue;  // recovery, removal, pulse width without a when
    auto fail = [&](const liberty::ArcKey& key, const std::string& why) {
      res.failures.push_back("FAIL " + cell + " " + group_name(key) + ": " + why);
    };
    if (!have_df) {
      for (const auto& key : keys) fail(key, "cannot be checked: " + no_df);
      continue;
    }
    const bool async_kind = tt.rfind("recovery_", 0) == 0 || tt.rfind("removal_", 0) == 0;
    if (async_kind && !df.async.count(pin)) {
      for (const auto& key : keys) fail(key, "cannot be checked: " + pin + " is named by no clear or preset of " + df.what);
      continue;
    }
    // The whens, parsed; the side inputs: the data function's and the whens' names, less the
    // constrained and the related pin.
    std::vector<std::unique_ptr<Expr>> whens;
    std::set<std::string> names = df.names;
    bool bad = false;
    for (const auto& key : keys) {
      whens.push_back(nullptr);
      if (key.when.empty()) continue;
      try {
        whens.back() = std::make_unique<Expr>(Expr::parse(key.when, sk.source));
      } catch (const Error& e) {
        fail(key, std::string("the when does not parse: ") + e.what());
        bad = true;
        continue;
      }
      for (const auto& n : whens.back()->names()) {
        if (n == pin || n == related || std::find(inputs.begin(), inputs.end(), n) == inputs.end()) {
          fail(key, "the when names " + n + ", which is not a side input of the constraint");
          bad = true;
        }
        names.insert(n);
      }
    }
    if (bad) continue;
    names.erase(pin);
    const bool related_in_f = df.names.count(related) > 0;
    names.erase(related);
    std::vector<std::string> side;
    for (const auto& i : inputs)
      if (names.count(i)) side.push_back(i);
    for (const auto& n : names)
      if (std::find(side.begin(), side.end(), n) == side.end()) side.push_back(n);  // not an input: internal
    // (S1) at every state, at some level of the related pin if the function reads it.
    const auto states = all_assignments(side);
    std::vector<bool> sens;
    for (const auto& s : states) {
      bool d = false;
      for (int r = 0; r < (related_in_f ? 2 : 1) && !d; ++r) {
        State a = s;
        if (related_in_f) a[related] = r == 1;
        a[pin] = false;
        const int f0 = df.eval(a);
        a[pin] = true;
        const int f1 = df.eval(a);
        d = f0 >= 0 && f1 >= 0 && f0 != f1;
      }
      sens.push_back(d);
    }
    const std::string wrt = "the Boolean difference of " + df.what + " with respect to " + pin;
    // (S2) each when holds somewhere, and only where the pin changes the stored value.
    bool ok = true;
    for (size_t w = 0; w < keys.size(); ++w) {
      if (!whens[w]) {
        for (size_t q = 0; q < states.size(); ++q)
          if (!sens[q]) {
            fail(keys[w], wrt + " is false at " + state_str(states[q]) + ", and the group has no when to leave it out");
            ok = false;
            break;
          }
        continue;
      }
      bool holds = false;
      for (size_t q = 0; q < states.size(); ++q) {
        if (!whens[w]->eval(states[q])) continue;
        holds = true;
        if (!sens[q]) {
          fail(keys[w], wrt + " is false at " + state_str(states[q]) + ", a state the when holds");
          ok = false;
          break;
        }
      }
      if (!holds) {
        fail(keys[w], "the when holds in no state");
        ok = false;
      }
    }
    // (S3) every state where the pin changes the stored value is held by a when.
    for (size_t q = 0; q < states.size(); ++q) {
      if (!sens[q]) continue;
      bool held = false;
      for (size_t w = 0; w < keys.size() && !held; ++w) held = !whens[w] || whens[w]->eval(states[q]);
      if (held) continue;
      for (size_t w = 0; w < keys.size(); ++w)
        fail(keys[w], wrt + " is true at " + state_str(states[q]) + ", a state that " +
                          (keys.size() > 1 ? "no when of the pin's " + tt + " groups to " + related + " holds"
                                           : "the when leaves out"));
      ok = false;
      break;
    }
    if (ok)
      for (const auto& key : keys)
        res.passed.push_back(
            "pass " + cell + " " + group_name(key) + ": " + wrt +
            (key.when.empty() ? " is true in every side state; the group needs no when"
                              : keys.size() > 1 ? " is true in every state the when holds, and the pin's whens together "
                                                  "hold every state where it is true"
                                                : " is true in every state the when holds and false in every state it "
                                                  "leaves out"));
  }
  return res;
}

bool same_when_released(const liberty::Skeleton& sk, const liberty::ArcKey& key, const std::string& other) {
  if (!liberty::is_constraint_type(key.timing_type)) return false;
  try {
    DataFunction df;
    std::string why;
    if (!data_function(sk, &df, &why)) return false;
    const auto parse = [&](const std::string& w) {
      return w.empty() ? std::optional<Expr>() : Expr::parse(w, sk.source);
    };
    auto a = parse(key.when), b = parse(other);
    std::set<std::string> names;
    for (const auto* e : {&a, &b, &df.clear, &df.preset})
      if (*e)
        for (const auto& n : (*e)->names()) names.insert(n);
    for (const auto& s : all_assignments(std::vector<std::string>(names.begin(), names.end()))) {
      if ((df.clear && df.clear->eval(s)) || (df.preset && df.preset->eval(s))) continue;
      if ((!a || a->eval(s)) != (!b || b->eval(s))) return false;
    }
    return true;
  } catch (const Error&) {
    return false;
  }
}

int run_skeleton_check(const std::string& dir, const std::vector<std::string>& cells, bool verbose,
                       std::ostream& out) {
  std::vector<std::string> names = cells;
  if (names.empty()) {
    std::error_code ec;
    for (const auto& e : std::filesystem::directory_iterator(dir, ec))
      if (e.path().extension() == ".lib") names.push_back(e.path().stem().string());
    if (ec) {
      out << "FAIL " << dir << ": cannot list skeletons: " << ec.message() << "\n";
      return 1;
    }
    std::sort(names.begin(), names.end());
  }
  if (names.empty()) {
    out << "FAIL " << dir << ": no skeleton to check\n";
    return 1;
  }
  size_t passed = 0, failed = 0;
  for (const auto& name : names) {
    SensitisationResult r;
    try {
      r = check_sensitisation(liberty::read_skeletons(dir, {name}).at(0));
    } catch (const Error& e) {
      r.failures.push_back("FAIL " + name + ": the skeleton cannot be read: " + e.what());
    }
    if (verbose)
      for (const auto& l : r.passed) out << l << "\n";
    for (const auto& l : r.failures) out << l << "\n";
    out << fmt::format("sensitisation: {}: {} timing group(s) pass, {} failure(s)\n", name, r.passed.size(),
                       r.failures.size());
    passed += r.passed.size();
    failed += r.failures.size();
  }
  out << fmt::format("sensitisation: {} skeleton(s), {} timing group(s) pass, {} failure(s): {}\n", names.size(),
                     passed, failed, failed ? "FAIL" : "pass");
  return failed ? 1 : 0;
}

}  // namespace arcdelay::chr
