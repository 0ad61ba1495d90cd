#include "char/capcheck.h"

#include <algorithm>
#include <cmath>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"
#include "spice/deck.h"
#include "spice/kit.h"

namespace arcdelay::chr {

using spice::num;

double interpolate_cap(const std::vector<double>& c, const std::vector<double>& d, double t) {
  if (c.size() != d.size() || c.size() < 2) return NAN;
  for (size_t k = 1; k < c.size(); ++k) {
    if (!(d[k] > d[k - 1]) || !(c[k] > c[k - 1])) return NAN;
    if (t >= d[k - 1] && t <= d[k]) return c[k - 1] + (c[k] - c[k - 1]) * (t - d[k - 1]) / (d[k] - d[k - 1]);
  }
  return NAN;
}

CapCompare compare_pin_capacitance(const std::string& cell, const std::string& pin,
                                   const std::map<std::string, bool>& side,
                                   const CapCompareSettings& s, const spice::RunOptions& ro) {
  CapCompare out;
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  auto it = lib.find(cell);
  if (it == lib.end()) throw Error(kit.stdcell_spice + ": no subcircuit " + cell);
  const double vdd = 1.2;
  std::vector<double> sweep = s.sweep_f;
  if (sweep.empty())
    for (int k = 0; k <= 8; ++k) sweep.push_back(1e-15 + 0.5e-15 * k);
  // The far rail comes at c vdd / i0 (3 ns for 5 fF at 2 uA); through 20 kOhm the 50 % point
  // comes within 70 ps of the ramp.
  const double t0 = 0.1e-9, t1 = t0 + 0.7e-9;
  const double tstop = std::max(t1 + 0.7e-9, t0 + 1.1 * sweep.back() * vdd / s.i0_a), tmax = 1e-12;
  std::string pins_a, pins_d, pins_e, sides, loads;
  bool found = false;
  for (const auto& p : it->second.ports) {
    std::string na = p, nd = p, ne = p;
    if (p == pin) {
      na = "pin_a";
      nd = "pin_d";
      ne = "pin_e";
      found = true;
    } else if (side.count(p)) {
      sides += fmt::format("V{} {} 0 {}\n", lower(p), p, side.at(p) ? "{vdd}" : "0");
    } else if (p != "VDD" && p != "VSS") {
      na = "a_" + p;  // an output: one load each
      nd = "d_" + p;
      ne = "e_" + p;
      for (const char* x : {"a", "d", "e"}) loads += fmt::format("C{0}_{1} {0}_{1} 0 {{cl}}\n", x, p);
    }
    pins_a += (pins_a.empty() ? "" : " ") + na;
    pins_d += (pins_d.empty() ? "" : " ") + nd;
    pins_e += (pins_e.empty() ? "" : " ") + ne;
  }
  if (!found) throw Error(cell + " has no port " + pin);
  for (const auto& [p, v] : side)
    if (std::find(it->second.ports.begin(), it->second.ports.end(), p) == it->second.ports.end())
      throw Error(cell + " has no port " + p + " (side state)");
  const std::vector<std::string> names = {"tpr", "tpf", "tbr", "tbf", "tdr", "tdf",
                                          "tcr", "tcf", "vd0", "ve0"};
  std::ostringstream ctl;
  std::vector<spice::PointSpec> specs;
  const std::string vh = num(vdd / 2);
  for (size_t k = 0; k < sweep.size(); ++k) {
    const std::string id = fmt::format("c{}", k);
    ctl << "echo \"@@ point " << id << "\"\n"
        << "alterparam c=" << num(sweep[k]) << "\n"
        << "reset\n"
        << "tran " << num(tmax) << " " << num(tstop) << " 0 " << num(tmax) << "\n"
        << "meas tran tpr trig v(vin) val=" << vh << " rise=1 targ v(pin_a) val=" << vh << " rise=1\n"
        << "meas tran tpf trig v(vin) val=" << vh << " fall=1 targ v(pin_a) val=" << vh << " fall=1\n"
        << "meas tran tbr trig v(vin) val=" << vh << " rise=1 targ v(cb) val=" << vh << " rise=1\n"
        << "meas tran tbf trig v(vin) val=" << vh << " fall=1 targ v(cb) val=" << vh << " fall=1\n"
        << "meas tran tdr trig at=" << num(t0) << " targ v(pin_d) val=" << num(vdd) << " rise=1\n"
        << "meas tran tcr trig at=" << num(t0) << " targ v(cd) val=" << num(vdd) << " rise=1\n"
        << "meas tran tdf trig at=" << num(t0) << " targ v(pin_e) val=0 fall=1\n"
        << "meas tran tcf trig at=" << num(t0) << " targ v(ce) val=0 fall=1\n"
        << "meas tran vd0 find v(pin_d) at=" << num(t0) << "\n"
        << "meas tran ve0 find v(pin_e) at=" << num(t0) << "\n";
    for (const auto& n : names) ctl << "echo \"@ " << id << " " << n << " $&" << n << "\"\n";
    ctl << "destroy all\n";
    specs.push_back({id, names});
  }
  const std::string deck = spice::render(
      spice::read_deck_template("cap_compare.sp"),
      {{"title", fmt::format("{} pin {}: a fixed current and a ramp through {} ohm against a swept capacitor",
                             cell, pin, num(s.r_ohm))},
       {"vdd", num(vdd)},
       {"r", num(s.r_ohm)},
       {"ttd", num(s.ttd_s)},
       {"t0", num(t0)},
       {"t1", num(t1)},
       {"cl", num(s.cl_f)},
       {"sides", sides},
       {"pins_a", pins_a},
       {"pins_d", pins_d},
       {"pins_e", pins_e},
       {"i0", num(s.i0_a)},
       {"cell", cell},
       {"loads", loads},
       {"points", ctl.str()}},
      "decks/cap_compare.sp");
  const auto res = spice::run_jobs({spice::Job{"capcompare." + cell + "." + pin, deck, specs}}, ro);
  const auto& jr = res.at(0);
  out.cpu_s = jr.cpu_seconds;
  out.transients = static_cast<int>(jr.points.size());
  std::vector<double> tbr, tbf, tcr, tcf;
  for (size_t k = 0; k < jr.points.size(); ++k) {
    const auto& p = jr.points[k];
    if (!p.ok) {
      out.error = p.error;
      return out;
    }
    tbr.push_back(p.values.at("tbr"));
    tbf.push_back(p.values.at("tbf"));
    tcr.push_back(p.values.at("tcr"));
    tcf.push_back(p.values.at("tcf"));
    const double vd0 = p.values.at("vd0"), ve0 = p.values.at("ve0");
    if (std::fabs(vd0) > 0.01 || std::fabs(ve0 - vdd) > 0.01) {
      out.error = fmt::format("{}: the current-driven pins start at {:.4f} / {:.4f} V, not within 10 mV of their rails",
                              p.id, vd0, ve0);
      return out;
    }
    if (k == 0) {
      out.t_cur_rise_s = p.values.at("tdr");
      out.t_cur_fall_s = p.values.at("tdf");
      out.t_pin_rise_s = p.values.at("tpr");
      out.t_pin_fall_s = p.values.at("tpf");
    }
  }
  out.c_current_rise_f = interpolate_cap(sweep, tcr, out.t_cur_rise_s);
  out.c_current_fall_f = interpolate_cap(sweep, tcf, out.t_cur_fall_s);
  if (std::isnan(out.c_current_rise_f) || std::isnan(out.c_current_fall_f)) {
    out.error = fmt::format("the pin's full-swing times {:.3f} / {:.3f} ps lie outside the swept capacitors' {:.3f} ... {:.3f} ps",
                            out.t_cur_rise_s * 1e12, out.t_cur_fall_s * 1e12, tcr.front() * 1e12, tcr.back() * 1e12);
    return out;
  }
  out.c_delay_rise_f = interpolate_cap(sweep, tbr, out.t_pin_rise_s);
  out.c_delay_fall_f = interpolate_cap(sweep, tbf, out.t_pin_fall_s);
  if (std::isnan(out.c_delay_rise_f) || std::isnan(out.c_delay_fall_f)) {
    out.error = fmt::format("the pin's delays {:.3f} / {:.3f} ps lie outside the swept capacitors' {:.3f} ... {:.3f} ps",
                            out.t_pin_rise_s * 1e12, out.t_pin_fall_s * 1e12, tbr.front() * 1e12, tbr.back() * 1e12);
    return out;
  }
  out.ok = true;
  return out;
}

}  // namespace arcdelay::chr
