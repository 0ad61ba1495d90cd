#include "char/bench.h"

#include <algorithm>
#include <cctype>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "common/text.h"

namespace arcdelay::chr {

using spice::num;

namespace {

std::string pname(const std::string& pin, int k) { return fmt::format("t{}_{}", lower(pin), k); }
std::string ttname(const std::string& pin, int k) { return fmt::format("tt{}_{}", lower(pin), k); }
std::string clname(const std::string& pin) { return "cl_" + lower(pin); }

}  // namespace

spice::Job make_job(const std::string& job_id, const Bench& b,
                    const std::vector<BenchPoint>& points) {
  if (points.empty()) throw Error("bench " + b.title + ": job " + job_id + " has no point");
  std::ostringstream params, sources, loads, ctl;
  const auto& p0 = points.front();
  // Default parameter values are those of the first point; every point sets them again.
  for (const auto& d : b.drives) {
    auto it = p0.edges.find(d.pin);
    for (int k = 0; k < d.edges; ++k) {
      if (it == p0.edges.end() || static_cast<int>(it->second.size()) != d.edges)
        throw Error("bench " + b.title + ": point " + p0.id + " lacks edges of " + d.pin);
      params << fmt::format(".param {}={} {}={}\n", pname(d.pin, k), num(it->second[k].first),
                            ttname(d.pin, k), num(it->second[k].second));
    }
    // PWL: level L0 until t_0, ramp to L1 over tt_0, hold until t_1, ...
    const std::string lo = "0", hi = "{vdd}";
    bool level = d.start_high;
    sources << "V" << lower(d.pin) << " " << d.pin << " 0 pwl(0 " << (level ? hi : lo);
    for (int k = 0; k < d.edges; ++k) {
      sources << " {" << pname(d.pin, k) << "} " << (level ? hi : lo);
      level = !level;
      sources << " {" << pname(d.pin, k) << "+" << ttname(d.pin, k) << "} " << (level ? hi : lo);
    }
    sources << ")\n";
  }
  for (const auto& o : b.outputs) {
    auto it = p0.loads_f.find(o);
    if (it == p0.loads_f.end()) throw Error("bench " + b.title + ": no load on " + o);
    params << fmt::format(".param {}={}\n", clname(o), num(it->second));
    loads << "C" << lower(o) << " " << o << " 0 {" << clname(o) << "}\n";
  }
  std::string pins;
  for (const auto& p : b.ports) pins += (pins.empty() ? "" : " ") + p;
  const auto alters = spice::bench_alters("xdut", b.devices, b.shift, b.netlist);
  std::vector<spice::PointSpec> specs;
  for (const auto& pt : points) {
    ctl << "echo \"@@ point " << pt.id << "\"\n";
    for (const auto& d : b.drives) {
      auto it = pt.edges.find(d.pin);
      if (d.edges > 0 && (it == pt.edges.end() || static_cast<int>(it->second.size()) != d.edges))
        throw Error("bench " + b.title + ": point " + pt.id + " has the wrong edges on " + d.pin);
      double last = 0;
      for (int k = 0; k < d.edges; ++k) {
        const auto [t, tt] = it->second[k];
        if (!(t > last) || !(tt > 0))
          throw Error("bench " + b.title + ": point " + pt.id + ": edges of " + d.pin +
                      " do not follow one another");
        last = t + tt;
        ctl << "alterparam " << pname(d.pin, k) << "=" << num(t) << "\n";
        ctl << "alterparam " << ttname(d.pin, k) << "=" << num(tt) << "\n";
      }
      if (last >= pt.tstop)
        throw Error("bench " + b.title + ": point " + pt.id + ": window ends before the last edge");
    }
    for (const auto& o : b.outputs) {
      auto it = pt.loads_f.find(o);
      if (it == pt.loads_f.end()) throw Error("bench " + b.title + ": point " + pt.id + ": no load");
      ctl << "alterparam " << clname(o) << "=" << num(it->second) << "\n";
    }
    ctl << "reset\n";
    for (const auto& a : alters) ctl << a << "\n";
    // The run goes 1 % and 10 ps past the window (all measurements lie inside it): with the
    // stop time at the window's end, ngspice 45 ended some points with "timestep too small"
    // on a last step of about 1e-23 s.
    ctl << "tran " << num(pt.tmax) << " " << num(pt.tstop * 1.01 + 10e-12) << " 0 "
        << num(pt.tmax) << "\n";
    for (const auto& m : pt.meas) ctl << m << "\n";
    for (const auto& n : pt.names) ctl << "echo \"@ " << pt.id << " " << n << " $&" << n << "\"\n";
    ctl << "destroy all\n";
    specs.push_back({pt.id, pt.names});
  }
  const std::string deck = spice::render(
      spice::read_deck_template("cell_tran.sp"),
      {{"title", b.title + " (job " + job_id + ")"},
       {"vdd", num(b.vdd)},
       {"params", params.str()},
       {"sources", sources.str()},
       {"pins", pins},
       {"cell", b.cell},
       {"netlist", spice::cell_netlist(b.netlist)},
       {"loads", loads.str()},
       {"points", ctl.str()}},
      "decks/cell_tran.sp");
  return spice::Job{job_id, deck, specs};
}

double step_bound(double tt, double load_f) {
  return std::clamp(std::min(tt, 10e-12 + 5e3 * load_f) / 20, 0.5e-12, 10e-12);
}

std::string meas_delay(const std::string& name, const std::string& in, bool in_rise,
                       const std::string& out, bool out_rise, double td, double vdd) {
  return fmt::format("meas tran {} trig v({}) val={} td={} {}=1 targ v({}) val={} td={} {}=1",
                     name, lower(in), num(vdd / 2), num(td), in_rise ? "rise" : "fall",
                     lower(out), num(vdd / 2), num(td), out_rise ? "rise" : "fall");
}

std::string meas_slew(const std::string& name, const std::string& out, bool out_rise, double td,
                      double vdd, double lo_pct, double hi_pct) {
  const double lo = vdd * lo_pct / 100, hi = vdd * hi_pct / 100;
  if (out_rise)
    return fmt::format("meas tran {} trig v({}) val={} td={} rise=1 targ v({}) val={} td={} rise=1",
                       name, lower(out), num(lo), num(td), lower(out), num(hi), num(td));
  return fmt::format("meas tran {} trig v({}) val={} td={} fall=1 targ v({}) val={} td={} fall=1",
                     name, lower(out), num(hi), num(td), lower(out), num(lo), num(td));
}

std::string meas_at(const std::string& name, const std::string& node, double t) {
  return fmt::format("meas tran {} find v({}) at={}", name, lower(node), num(t));
}

std::string meas_charge(const std::string& name, const std::string& pin, double t0, double t1) {
  return fmt::format("meas tran {} integ i(v{}) from={} to={}", name, lower(pin), num(t0), num(t1));
}

}  // namespace arcdelay::chr
