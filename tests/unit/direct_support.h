// Direct ngspice benches for the constraint tests, written and judged apart from the characteriser's.
#pragma once
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <fmt/format.h>

#include "char/unseen.h"
#include "common/error.h"
#include "common/text.h"
#include "liberty/lookup.h"
#include "liberty/read_tables.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/runner.h"
#include "test_support.h"

namespace arcdelay::testing {

inline constexpr double kVdd = 1.2;
inline constexpr double kLoadF = 1e-15;
inline constexpr double kLevelTol = 0.1 * kVdd;
inline constexpr double kPushOut = 1.1;
inline constexpr double kBoundS = 5e-12;
inline constexpr double kSettleS = 0.5e-9 + 15e3 * kLoadF;
inline constexpr double kWriteEdgeS = 50e-12;

// 20-80 % slew to the ramp's 0-100 % time
inline double ramp_time(double slew) { return slew / 0.6; }

// A pin's level at t = 0 and its ramps as (start, 0-100 % time), the level turning over at each.
struct Drive {
  bool start_high = false;
  std::vector<std::pair<double, double>> ramps;

  Drive& edge(double t50, double tt) {
    ramps.push_back({t50 - tt / 2, tt});
    return *this;
  }
};

inline Drive held(bool high) { return Drive{high, {}}; }
inline Drive starts(bool high) { return Drive{high, {}}; }

struct Transient {
  std::string id;
  std::map<std::string, Drive> drives;  // every input of the cell
  std::string out;                      // observed output
  bool out_rises = true;                // the way it must move
  std::string from;                     // the delay starts at this pin
  bool from_rises = true;
  double t_obs = 0;                     // no measure looks before this
  double t_stop = 0;
  double step = 0;
  bool whole_pulse = false;             // also the least level of a rising out after 0.95 VDD
};

struct Figures {
  bool out_rises = true;
  double end = NAN;         // out at t_stop
  double low = NAN, high = NAN;
  bool crossed = false;     // out crossed 50 % the way it must after t_obs
  double delay = NAN;       // from's 50 % to out's 50 %, both the first after t_obs
  double top_least = NAN;   // from out's first 0.95 VDD on, 0 V where it never got there

  double new_rail() const { return out_rises ? kVdd : 0; }
  bool reached() const { return crossed && std::fabs(end - new_rail()) <= kLevelTol; }
  bool captured(double reference) const { return reached() && delay <= kPushOut * reference; }
  bool whole() const { return top_least >= kVdd - kLevelTol; }
};

struct DirectCell {
  std::string name;
  std::vector<std::string> ports;
  std::string netlist;  // a subcircuit in place of the kit's; empty: the kit's
};

inline DirectCell kit_cell(const std::string& name) {
  const auto lib = spice::read_subckts(spice::kit_paths().stdcell_spice);
  return {name, lib.at(name).ports, ""};
}

// The series-gate twin at the offsets given, so the deck needs no DELVTO alter.
inline DirectCell twin_cell(const std::string& name, const spice::Shift& shift) {
  const auto lib = spice::read_subckts(spice::kit_paths().stdcell_spice);
  return {name, lib.at(name).ports, spice::twin_subckt(lib.at(name), spice::flatten_cell(lib, name), shift)};
}

// A default die's true offsets (tests/cases/dies/truth.csv), V.
inline spice::Shift die_truth(const std::string& die) {
  const auto [p_mv, n_mv] = chr::truth_of(std::string(ARCDELAY_SOURCE_DIR) + "/tests/cases/dies/truth.csv", die);
  return {p_mv * 1e-3, n_mv * 1e-3};
}

// Trial timing of "The characteriser as built", (C12) and (C13): the first edge starts at t_w.
struct Window {
  double tc = 0, t_stop = 0;
};

inline Window setup_window(double t_w, double sep, double tt_x, double tt_r) {
  const double tc = t_w + std::max(tt_r / 2, sep + tt_x / 2);
  return {tc, tc + std::max(tt_r / 2, tt_x / 2 - sep) + kSettleS};
}

inline Window hold_window(double t_w, double sep, double tt_x, double tt_r) {
  const double tc = t_w + std::max(tt_r / 2, tt_x / 2 - sep);
  return {tc, tc + std::max(tt_r / 2, sep + tt_x / 2) + kSettleS};
}

// Times go on a 1 fs grid, so that ramps meant to meet share one breakpoint.
inline std::string deck_time(double t) { return fmt::format("{:.3f}p", std::round(t * 1e15) / 1e3); }

inline std::string direct_deck(const DirectCell& cell, const Transient& t) {
  // A ramp that is a whole number of steps long has ended runs with "Timestep too small" at its
  // breakpoint, so such a bound is refused.
  for (const auto& [pin, d] : t.drives)
    for (const auto& [start, tt] : d.ramps) {
      const double q = tt / t.step, f = q - std::floor(q);
      if (f < 0.01 || f > 0.99)
        throw Error(fmt::format("{}: the {:.3f} ps ramp of {} is close to a whole number of {:.3f} ps steps", t.id,
                                tt * 1e12, pin, t.step * 1e12));
    }

  std::ostringstream d;
  d << "* " << cell.name << " direct constraint bench, transient " << t.id << "\n"
    << ".lib cornerMOSlv.lib mos_tt\n"
    << spice::cell_netlist(cell.netlist) << "\n"
    << ".temp 25\n"
    << ".option reltol=1e-4 method=gear\n"
    << "Vdd VDD 0 " << spice::num(kVdd) << "\n"
    << "Vss VSS 0 0\n";

  // Sources and loads
  for (const auto& [pin, drive] : t.drives)
    if (std::find(cell.ports.begin(), cell.ports.end(), pin) == cell.ports.end())
      throw Error(t.id + ": " + pin + " is not a port of " + cell.name);
  std::string pins;
  for (const auto& port : cell.ports) {
    pins += " " + port;
    if (port == "VDD" || port == "VSS") continue;
    auto it = t.drives.find(port);
    if (it == t.drives.end()) {
      d << "C" << lower(port) << " " << port << " 0 " << spice::num(kLoadF) << "\n";
      continue;
    }
    const Drive& drive = it->second;
    bool high = drive.start_high;
    auto level = [&] { return high ? spice::num(kVdd) : std::string("0"); };
    if (drive.ramps.empty()) {
      d << "V" << lower(port) << " " << port << " 0 " << level() << "\n";
      continue;
    }
    d << "V" << lower(port) << " " << port << " 0 pwl(0 " << level();
    double last = 0;
    for (const auto& [start, tt] : drive.ramps) {
      if (!(start > last) || !(tt > 0) || !(start + tt < t.t_stop))
        throw Error(fmt::format("{}: the ramps of {} do not follow one another inside the window", t.id, port));
      d << " " << deck_time(start) << " " << level();
      high = !high;
      d << " " << deck_time(start + tt) << " " << level();
      last = start + tt;
    }
    d << ")\n";
  }
  d << "xdut" << pins << " " << cell.name << "\n";

  // Measures
  const std::string out = "v(" + lower(t.out) + ")", half = spice::num(kVdd / 2);
  const std::string obs = deck_time(t.t_obs), stop = deck_time(t.t_stop);
  const std::string dir = t.out_rises ? "rise" : "fall";
  d << ".control\n"
    << "set num_threads=1\n"
    << "echo \"@@ point " << t.id << "\"\n"
    << "tran " << deck_time(t.step) << " " << deck_time(t.t_stop * 1.01 + 10e-12) << " 0 " << deck_time(t.step) << "\n"
    << "meas tran vend find " << out << " at=" << stop << "\n"
    << "meas tran vlow min " << out << " from=" << obs << " to=" << stop << "\n"
    << "meas tran vhigh max " << out << " from=" << obs << " to=" << stop << "\n"
    << "set crossed = 0\n"
    << "set delay = 0\n"
    << "if " << (t.out_rises ? "vhigh gt " : "vlow lt ") << half << "\n"
    << "  meas tran dd trig v(" << lower(t.from) << ") val=" << half << " td=" << obs << " "
    << (t.from_rises ? "rise" : "fall") << "=1 targ " << out << " val=" << half << " td=" << obs << " " << dir << "=1\n"
    << "  set crossed = 1\n"
    << "  set delay = \"$&dd\"\n"
    << "end\n";
  if (t.whole_pulse) {
    if (!t.out_rises) throw Error(t.id + ": the least level after 0.95 VDD needs a rising output");
    const std::string top = spice::num(kVdd - kLevelTol / 2);
    d << "set top = 0\n"
      << "if vhigh gt " << top << "\n"
      << "  meas tran ttop when " << out << "=" << top << " rise=1 td=" << obs << "\n"
      << "  meas tran vtop min " << out << " from=$&ttop to=" << stop << "\n"
      << "  set top = \"$&vtop\"\n"
      << "end\n";
  }
  d << "echo \"@ " << t.id << " end $&vend\"\n"
    << "echo \"@ " << t.id << " low $&vlow\"\n"
    << "echo \"@ " << t.id << " high $&vhigh\"\n"
    << "echo \"@ " << t.id << " crossed $crossed\"\n"
    << "echo \"@ " << t.id << " delay $delay\"\n";
  if (t.whole_pulse) d << "echo \"@ " << t.id << " top $top\"\n";
  d << ".endc\n"
    << ".end\n";
  return d.str();
}

struct DirectRun {
  std::map<std::string, Figures> figures;
  double cpu_s = 0;
  int transients = 0;

  const Figures& at(const std::string& id) const {
    auto it = figures.find(id);
    if (it == figures.end()) throw Error("no transient " + id);
    return it->second;
  }
};

inline Figures read_figures(const spice::PointResult& point, const Transient& t) {
  const auto& v = point.values;
  Figures f;
  f.out_rises = t.out_rises;
  f.end = v.at("end");
  f.low = v.at("low");
  f.high = v.at("high");
  f.crossed = v.at("crossed") == 1;
  f.delay = f.crossed ? v.at("delay") : NAN;
  if (t.whole_pulse) f.top_least = v.at("top");
  return f;
}

inline spice::Job direct_job(const DirectCell& cell, const Transient& t) {
  std::vector<std::string> names = {"end", "low", "high", "crossed", "delay"};
  if (t.whole_pulse) names.push_back("top");
  return {t.id, direct_deck(cell, t), {{t.id, names}}};
}

// One ngspice session a transient. A run that fails or misses a measure throws.
//
// ngspice now and then stops at the end of a ramp with "Timestep too small", at one step bound
// and not at its half. Such a transient runs once more at half its bound, as the characteriser
// retries a stopped point. A second stop fails the run.
inline DirectRun run_direct(const DirectCell& cell, const std::vector<Transient>& transients, const std::string& tag) {
  std::vector<spice::Job> jobs;
  for (const auto& t : transients) jobs.push_back(direct_job(cell, t));
  auto results = spice::run_jobs(jobs, test_run_options("direct", tag));

  std::vector<spice::Job> again;
  std::vector<size_t> again_of;
  for (size_t i = 0; i < results.size(); ++i) {
    const auto& r = results[i];
    if (r.points.size() == 1 && r.points[0].ok) continue;
    std::ifstream log(r.run_dir + "/ngspice.out");
    std::stringstream text;
    text << log.rdbuf();
    if (text.str().find("Timestep too small") == std::string::npos) continue;
    Transient t = transients[i];
    t.step /= 2;
    t.id += ".again";
    again.push_back(direct_job(cell, t));
    again_of.push_back(i);
  }

  DirectRun run;
  for (const auto& r : results) {
    run.cpu_s += r.cpu_seconds;
    ++run.transients;
  }
  if (!again.empty()) {
    const auto retried = spice::run_jobs(again, test_run_options("direct", tag + ".again"));
    for (size_t k = 0; k < retried.size(); ++k) {
      std::printf("  %s stopped with \"Timestep too small\" and ran again at a step bound of %.3f ps\n",
                  results[again_of[k]].id.c_str(), transients[again_of[k]].step / 2 * 1e12);
      run.cpu_s += retried[k].cpu_seconds;
      ++run.transients;
      results[again_of[k]] = retried[k];
    }
  }

  for (size_t i = 0; i < results.size(); ++i) {
    const auto& r = results[i];
    if (r.points.size() != 1 || !r.points[0].ok)
      throw Error(r.id + " in " + r.run_dir + ": " + (r.points.empty() ? "no output" : r.points[0].error));
    run.figures[transients[i].id] = read_figures(r.points[0], transients[i]);
  }
  return run;
}

// A transient's figures for the run log: the end level, the delay and its ratio to the reference,
// and where measured the least level after 0.95 VDD.
inline std::string describe(const Figures& f, const std::string& out, const std::string& from, double reference) {
  std::string s = fmt::format("{} ends at {:.4f} V", out, f.end);
  if (f.crossed) s += fmt::format(", {}->{} {:.1f} ps ({:.3f} of the reference)", from, out, f.delay * 1e12, f.delay / reference);
  else s += fmt::format(", {} never crosses 50 %", out);
  if (!std::isnan(f.top_least)) s += fmt::format(", least level after 0.95 VDD {:.4f} V", f.top_least);
  return s;
}

// A committed library's table, interpolated by OpenSTA's rule at the slews given (s), in s.
inline double table_value(const std::string& library, const liberty::ArcKey& key, const std::string& table,
                          double slew_constrained, double slew_related) {
  const std::string path = std::string(ARCDELAY_SOURCE_DIR) + "/" + library;
  const auto cells = liberty::read_library_tables(path);
  auto c = cells.find(key.cell);
  if (c == cells.end()) throw Error(path + ": no cell " + key.cell);
  auto a = c->second.arcs.find(key);
  if (a == c->second.arcs.end()) throw Error(path + ": no timing group " + key.str());
  auto t = a->second.tables.find(table);
  if (t == a->second.tables.end()) throw Error(path + ": " + key.str() + " has no " + table);
  return liberty::lookup(t->second, slew_constrained * 1e9, slew_related * 1e9) * 1e-9;
}

}  // namespace arcdelay::testing
