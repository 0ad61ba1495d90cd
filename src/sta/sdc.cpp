#include "sta/sdc.h"

#include <tcl.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <functional>
#include <memory>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.h"
#include "sta/types.h"

namespace arcdelay::sta {

int Sdc::clock_index(const std::string& name) const {
  for (size_t i = 0; i < clocks.size(); ++i)
    if (clocks[i].name == name) return static_cast<int>(i);
  return -1;
}

int error_info_line(const std::string& error_info) {
  static const std::regex file_frame(R"(^\s*\(file ".*" line (\d+)\)\s*$)");
  static const std::regex procedure_frame(R"(^\s*\(procedure ".*" line \d+\)\s*$)");
  static const std::regex body_frame(R"(^\s*\("[^"]*" [a-z ]+ line (\d+)\)\s*$)");
  int offset = 0;
  std::istringstream lines(error_info);
  std::smatch m;
  for (std::string line; std::getline(lines, line);) {
    if (std::regex_match(line, m, file_frame)) return std::stoi(m[1]) + offset;
    if (std::regex_match(line, procedure_frame)) offset = 0;
    else if (std::regex_match(line, m, body_frame)) offset += std::stoi(m[1]) - 1;
  }
  return 0;
}

namespace {

const char* const kCommands =
    "create_clock, set_input_delay, set_output_delay, set_input_transition, set_load, "
    "set_propagated_clock, get_ports, get_pins, get_clocks, all_inputs, all_outputs, all_clocks";

// Objects as the object commands return them: a kind prefix and the name.
const std::string kPort = "port:", kPin = "pin:", kClock = "clock:";

struct Args {
  std::map<std::string, Tcl_Obj*> values;
  std::set<std::string> flags;
  std::vector<Tcl_Obj*> positional;
  bool has(const std::string& flag) const { return flags.count(flag) > 0; }
};

bool is_option(const char* word) {
  return word[0] == '-' && std::isalpha(static_cast<unsigned char>(word[1]));
}

class Reader {
 public:
  Reader(const std::string& path, const DesignObjects& design) : design_(design) {
    sdc_.file = path;
    inputs_.insert(design.inputs.begin(), design.inputs.end());
    outputs_.insert(design.outputs.begin(), design.outputs.end());
    pins_.insert(design.pins.begin(), design.pins.end());
  }

  Sdc read() {
    const std::string& path = sdc_.file;
    if (!std::filesystem::is_regular_file(path)) throw Error(path + ": no such SDC file");
    static std::once_flag tcl_ready;
    std::call_once(tcl_ready, [] { Tcl_FindExecutable(nullptr); });
    std::unique_ptr<Tcl_Interp, void (*)(Tcl_Interp*)> interp(Tcl_CreateInterp(), Tcl_DeleteInterp);
    interp_ = interp.get();
    // A safe interpreter: an SDC can neither reach files and processes nor end the programme.
    Tcl_MakeSafe(interp_);
    define("create_clock", [this](const Args& a) { return create_clock(a); }, {"-name", "-period", "-waveform"});
    define("set_input_delay", [this](const Args& a) { return port_delay(a, true); },
           {"-clock"}, {"-clock_fall", "-max", "-min"});
    define("set_output_delay", [this](const Args& a) { return port_delay(a, false); },
           {"-clock"}, {"-clock_fall", "-max", "-min"});
    define("set_input_transition", [this](const Args& a) { return input_transition(a); }, {},
           {"-rise", "-fall", "-max", "-min"});
    define("set_load", [this](const Args& a) { return load(a); }, {}, {"-max", "-min", "-pin_load"});
    define("set_propagated_clock", [this](const Args& a) { return propagated_clock(a); });
    define("get_ports", [this](const Args& a) { return match(a, "port", kPort, ports()); });
    define("get_pins", [this](const Args& a) { return match(a, "pin", kPin, design_.pins); });
    define("get_clocks", [this](const Args& a) { return match(a, "clock", kClock, clock_names()); });
    define("all_inputs", [this](const Args& a) { return all(a, kPort, design_.inputs); });
    define("all_outputs", [this](const Args& a) { return all(a, kPort, design_.outputs); });
    define("all_clocks", [this](const Args& a) { return all(a, kClock, clock_names()); });

    if (Tcl_EvalFile(interp_, path.c_str()) != TCL_OK) {
      std::string message = Tcl_GetStringResult(interp_);
      int line = message == error_message_ ? error_line_ : 0;
      if (line == 0) {
        const char* info = Tcl_GetVar(interp_, "errorInfo", TCL_GLOBAL_ONLY);
        line = error_info_line(info ? info : "");
      }
      if (message.rfind("invalid command name", 0) == 0)
        message += " (the calculator's SDC defines " + std::string(kCommands) + ")";
      fail_at(path, line, message);
    }
    for (auto it = sdc_.input_delays.begin(); it != sdc_.input_delays.end();) {
      if (!is_clock_source(it->first)) {
        ++it;
        continue;
      }
      const int line = (it->second[kLate] ? it->second[kLate] : it->second[kEarly])->line;
      sdc_.warnings.push_back(path + ":" + std::to_string(line) + ": the input delay of " + it->first +
                              ", the source of a clock, is left out");
      it = sdc_.input_delays.erase(it);
    }
    return sdc_;
  }

 private:
  using Handler = std::function<Tcl_Obj*(const Args&)>;
  struct Command {
    Reader* reader;
    std::string name;
    Handler handler;
    std::set<std::string> value_options, flag_options;
  };

  void define(const std::string& name, Handler handler, std::set<std::string> value_options = {},
              std::set<std::string> flag_options = {}) {
    commands_.push_back(std::make_unique<Command>(
        Command{this, name, std::move(handler), std::move(value_options), std::move(flag_options)}));
    Tcl_CreateObjCommand(interp_, name.c_str(), &Reader::dispatch, commands_.back().get(), nullptr);
  }

  static int dispatch(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
    auto* command = static_cast<Command*>(data);
    Reader& reader = *command->reader;
    reader.line_ = reader.frame_line();
    try {
      const Args args = reader.parse_args(*command, objc, objv);
      Tcl_Obj* result = command->handler(args);
      Tcl_SetObjResult(interp, result ? result : Tcl_NewObj());
      return TCL_OK;
    } catch (const Error& e) {
      reader.error_message_ = command->name + ": " + e.what();
      reader.error_line_ = reader.line_;
      Tcl_SetObjResult(interp, Tcl_NewStringObj(reader.error_message_.c_str(), -1));
      return TCL_ERROR;
    }
  }

  // The file line of the command that is running (Tcl's own record of it).
  int frame_line() {
    if (Tcl_Eval(interp_, "dict get [info frame -1] line") != TCL_OK) return 0;
    int line = 0;
    if (Tcl_GetIntFromObj(nullptr, Tcl_GetObjResult(interp_), &line) != TCL_OK) return 0;
    return line;
  }

  Args parse_args(const Command& command, int objc, Tcl_Obj* const objv[]) {
    Args args;
    for (int i = 1; i < objc; ++i) {
      const char* word = Tcl_GetString(objv[i]);
      if (!is_option(word)) {
        args.positional.push_back(objv[i]);
        continue;
      }
      const std::string option = word;
      if (args.values.count(option) || args.flags.count(option)) throw Error(option + " is given twice");
      if (command.value_options.count(option)) {
        if (i + 1 >= objc) throw Error(option + " needs a value");
        args.values[option] = objv[++i];
      } else if (command.flag_options.count(option)) {
        args.flags.insert(option);
      } else {
        throw Error("option " + option + " is not supported");
      }
    }
    return args;
  }

  static double number(const std::string& text, const std::string& what) {
    double v = 0;
    if (Tcl_GetDouble(nullptr, text.c_str(), &v) != TCL_OK) throw Error(what + " '" + text + "' is not a number");
    return v;
  }
  static double number(Tcl_Obj* obj, const std::string& what) { return number(Tcl_GetString(obj), what); }

  // The words of a list, nested lists flattened.
  void words(Tcl_Obj* obj, std::vector<std::string>* out) const {
    int count = 0;
    Tcl_Obj** items = nullptr;
    if (Tcl_ListObjGetElements(nullptr, obj, &count, &items) != TCL_OK)
      throw Error("'" + std::string(Tcl_GetString(obj)) + "' is not a Tcl list");
    for (int i = 0; i < count; ++i) {
      int inner = 0;
      Tcl_Obj** inner_items = nullptr;
      if (Tcl_ListObjGetElements(nullptr, items[i], &inner, &inner_items) == TCL_OK && inner > 1)
        words(items[i], out);
      else if (inner == 1)
        out->push_back(Tcl_GetString(inner_items[0]));
      else if (inner == 0 && count > 1)
        continue;
      else
        out->push_back(Tcl_GetString(items[i]));
    }
  }

  struct Object {
    std::string kind;  // kPort, kPin or kClock
    std::string name;
  };

  // Objects of a positional argument; a bare name stands for a port (a pin where it holds '/')
  // or, where clocks are asked for, a clock.
  std::vector<Object> objects(Tcl_Obj* obj, bool clocks_first) const {
    std::vector<std::string> list;
    words(obj, &list);
    std::vector<Object> out;
    for (const std::string& w : list) {
      Object o;
      if (w.rfind(kPort, 0) == 0) o = {kPort, w.substr(kPort.size())};
      else if (w.rfind(kPin, 0) == 0) o = {kPin, w.substr(kPin.size())};
      else if (w.rfind(kClock, 0) == 0) o = {kClock, w.substr(kClock.size())};
      else if (clocks_first && sdc_.clock_index(w) >= 0) o = {kClock, w};
      else o = {w.find('/') != std::string::npos ? kPin : kPort, w};
      if (o.kind == kPort && !inputs_.count(o.name) && !outputs_.count(o.name))
        throw Error("no port named '" + o.name + "'");
      if (o.kind == kPin && !pins_.count(o.name)) throw Error("no pin named '" + o.name + "'");
      if (o.kind == kClock && sdc_.clock_index(o.name) < 0) throw Error("no clock named '" + o.name + "'");
      out.push_back(o);
    }
    if (out.empty()) throw Error("the object list is empty");
    return out;
  }

  std::vector<std::string> ports() const {
    std::vector<std::string> all = design_.inputs;
    all.insert(all.end(), design_.outputs.begin(), design_.outputs.end());
    return all;
  }

  std::vector<std::string> clock_names() const {
    std::vector<std::string> names;
    for (const Clock& c : sdc_.clocks) names.push_back(c.name);
    return names;
  }

  static Tcl_Obj* list_of(const std::string& kind, const std::vector<std::string>& names) {
    Tcl_Obj* list = Tcl_NewListObj(0, nullptr);
    for (const std::string& n : names) {
      const std::string word = kind + n;
      Tcl_ListObjAppendElement(nullptr, list, Tcl_NewStringObj(word.c_str(), -1));
    }
    return list;
  }

  // get_ports, get_pins, get_clocks: glob patterns (an exact name first, so that bus bits such as
  // d[0] need no escaping); a pattern that matches nothing is an error.
  Tcl_Obj* match(const Args& args, const std::string& noun, const std::string& kind,
                 const std::vector<std::string>& names) const {
    if (args.positional.empty()) throw Error("no pattern given");
    std::vector<std::string> patterns, found;
    for (Tcl_Obj* p : args.positional) words(p, &patterns);
    for (const std::string& pattern : patterns) {
      const size_t before = found.size();
      for (const std::string& n : names)
        if (n == pattern) found.push_back(n);
      if (found.size() == before)
        for (const std::string& n : names)
          if (Tcl_StringMatch(n.c_str(), pattern.c_str())) found.push_back(n);
      if (found.size() == before) throw Error("no " + noun + " matches '" + pattern + "'");
    }
    return list_of(kind, found);
  }

  Tcl_Obj* all(const Args& args, const std::string& kind, const std::vector<std::string>& names) const {
    if (!args.positional.empty()) throw Error("takes no arguments");
    return list_of(kind, names);
  }

  void expect_positional(const Args& args, size_t count, const std::string& usage) const {
    if (args.positional.size() != count) throw Error("expected " + usage);
  }

  bool is_clock_source(const std::string& port) const {
    for (const Clock& c : sdc_.clocks)
      for (const std::string& s : c.sources)
        if (s == port) return true;
    return false;
  }

  Tcl_Obj* create_clock(const Args& args) {
    Clock clock;
    clock.line = line_;
    if (!args.values.count("-period")) throw Error("-period is required");
    clock.period = number(args.values.at("-period"), "-period");
    if (!(clock.period > 0)) throw Error("-period must be above zero");
    clock.rise = 0;
    clock.fall = clock.period / 2;
    if (args.values.count("-waveform")) {
      std::vector<std::string> edges;
      words(args.values.at("-waveform"), &edges);
      if (edges.size() != 2) throw Error("-waveform must hold two edges {rise fall}");
      clock.rise = number(edges[0], "-waveform edge");
      clock.fall = number(edges[1], "-waveform edge");
      if (!(clock.rise >= 0 && clock.rise < clock.period && clock.fall > clock.rise &&
            clock.fall - clock.rise < clock.period))
        throw Error("-waveform {rise fall} needs 0 <= rise < period and rise < fall < rise + period");
    }
    if (args.positional.size() > 1) throw Error("expected one list of source ports or pins");
    if (args.positional.size() == 1)
      for (const Object& o : objects(args.positional[0], false)) {
        if (o.kind == kClock) throw Error("a clock cannot be the source of a clock");
        if (o.kind == kPort && !inputs_.count(o.name)) throw Error("clock source " + o.name + " is not an input port");
        if (is_clock_source(o.name)) throw Error(o.name + " is already the source of a clock");
        clock.sources.push_back(o.name);
      }
    if (args.values.count("-name")) clock.name = Tcl_GetString(args.values.at("-name"));
    else if (!clock.sources.empty()) clock.name = clock.sources.front();
    else throw Error("a clock without sources needs -name");
    if (sdc_.clock_index(clock.name) >= 0) throw Error("clock " + clock.name + " is defined twice");
    sdc_.clocks.push_back(clock);
    return nullptr;
  }

  Tcl_Obj* port_delay(const Args& args, bool input) {
    expect_positional(args, 2, "a delay and a list of ports");
    if (!args.values.count("-clock")) throw Error("-clock is required");
    std::vector<std::string> clock_words;
    words(args.values.at("-clock"), &clock_words);
    if (clock_words.size() != 1) throw Error("-clock must name one clock");
    std::string clock_name = clock_words[0];
    if (clock_name.rfind(kClock, 0) == 0) clock_name = clock_name.substr(kClock.size());
    PortDelay delay;
    delay.clock = sdc_.clock_index(clock_name);
    if (delay.clock < 0) throw Error("no clock named '" + clock_name + "'");
    delay.clock_fall = args.has("-clock_fall");
    delay.value = number(args.positional[0], "delay");
    delay.line = line_;
    const bool late = args.has("-max") || !args.has("-min");
    const bool early = args.has("-min") || !args.has("-max");
    for (const Object& o : objects(args.positional[1], false)) {
      if (o.kind != kPort) throw Error(o.name + " is not a port");
      if (input && !inputs_.count(o.name)) throw Error(o.name + " is not an input port");
      if (!input && !outputs_.count(o.name)) throw Error(o.name + " is not an output port");
      auto& slot = (input ? sdc_.input_delays : sdc_.output_delays)[o.name];
      if (late) slot[kLate] = delay;
      if (early) slot[kEarly] = delay;
    }
    return nullptr;
  }

  Tcl_Obj* input_transition(const Args& args) {
    expect_positional(args, 2, "a transition time and a list of ports");
    const double value = number(args.positional[0], "transition");
    if (value < 0) throw Error("a transition cannot be negative");
    const bool rise = args.has("-rise") || !args.has("-fall");
    const bool fall = args.has("-fall") || !args.has("-rise");
    const bool late = args.has("-max") || !args.has("-min");
    const bool early = args.has("-min") || !args.has("-max");
    for (const Object& o : objects(args.positional[1], false)) {
      if (o.kind != kPort || !inputs_.count(o.name)) throw Error(o.name + " is not an input port");
      auto& slot = sdc_.input_transitions[o.name];
      for (int rf : {kRise, kFall})
        for (int mode : {kLate, kEarly})
          if ((rf == kRise ? rise : fall) && (mode == kLate ? late : early)) slot[rf][mode] = value;
    }
    return nullptr;
  }

  Tcl_Obj* load(const Args& args) {
    expect_positional(args, 2, "a capacitance and a list of ports");
    const double value = number(args.positional[0], "load");
    if (value < 0) throw Error("a load cannot be negative");
    const bool late = args.has("-max") || !args.has("-min");
    const bool early = args.has("-min") || !args.has("-max");
    for (const Object& o : objects(args.positional[1], false)) {
      if (o.kind != kPort) throw Error(o.name + " is not a port; set_load is taken on ports only");
      if (late) sdc_.loads[o.name][kLate] = value;
      if (early) sdc_.loads[o.name][kEarly] = value;
    }
    return nullptr;
  }

  Tcl_Obj* propagated_clock(const Args& args) {
    expect_positional(args, 1, "a list of clocks");
    for (const Object& o : objects(args.positional[0], true)) {
      bool found = false;
      for (Clock& c : sdc_.clocks)
        if ((o.kind == kClock && c.name == o.name) ||
            (o.kind != kClock && std::find(c.sources.begin(), c.sources.end(), o.name) != c.sources.end())) {
          c.propagated = true;
          found = true;
        }
      if (!found) throw Error(o.name + " is neither a clock nor the source of one");
    }
    return nullptr;
  }

  const DesignObjects& design_;
  std::set<std::string> inputs_, outputs_, pins_;
  Sdc sdc_;
  Tcl_Interp* interp_ = nullptr;
  std::vector<std::unique_ptr<Command>> commands_;
  int line_ = 0;
  std::string error_message_;
  int error_line_ = 0;
};

}  // namespace

Sdc read_sdc(const std::string& path, const DesignObjects& design) { return Reader(path, design).read(); }

}  // namespace arcdelay::sta
