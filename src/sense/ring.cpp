#include "sense/ring.h"

#include <cmath>
#include <limits>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "common/error.h"
#include "spice/kit.h"

namespace arcdelay::sense {

using spice::num;

namespace {

constexpr double kNaN = std::numeric_limits<double>::quiet_NaN();

// Bounds of a setting, each with the figure it comes from.
constexpr double kVroMin = 0.1;    // V, about 4 kT/q at 25 °C
constexpr double kVroMax = 1.32;   // V, the kit's nominal 1.20 V + 10 %
constexpr double kPeriodMin = 1e-12;  // s, 1/1000 of the period at 1.20 V (1.003 ns)
constexpr double kPeriodMax = 1e-3;   // s, about 1300 × the period at 0.35 V (773 ns)
constexpr double kStepsMin = 2.0 * kRingStages;  // one step a stage delay (T / 38)
constexpr int kCyclesMax = 1000;
constexpr double kStepsTotalMax = 1e7;  // steps a run; the defaults give 2.25e4
constexpr double kShiftMax = 0.1;       // V, 5 × the grid's ±20 mV (§4.4)

// The stage-delay bench (decks/stage_delay.sp): an ideal 10 ps ramp at t1, back down tgap
// later; tgap is 1 µs, long against the stage delay of 18 ns at 0.35 V.
constexpr double kStageRamp = 10e-12, kStageT1 = 1e-9, kStageGap = 1e-6;
constexpr double kStageStepBound = 2e-9;  // quiet stretches; the edges follow reltol

const std::vector<spice::Mos>& inv1_devices() {
  static const std::vector<spice::Mos> devs = [] {
    const auto kit = spice::kit_paths();
    return spice::flatten_cell(spice::read_subckts(kit.stdcell_spice), "sg13g2_inv_1");
  }();
  return devs;
}

void check_point_ids(const std::string& what, const std::vector<std::string>& ids) {
  std::set<std::string> seen;
  for (const auto& id : ids) {
    if (id.empty() || id.find_first_of(" \t\n") != std::string::npos)
      throw Error(what + ": point id '" + id + "' is empty or has a space");
    if (!seen.insert(id).second) throw Error(what + ": point id '" + id + "' given twice");
  }
}

void check_shift(const std::string& what, const spice::Shift& s) {
  for (double v : {s.dvth_p, s.dvth_n})
    if (!std::isfinite(v) || std::abs(v) > kShiftMax)
      throw Error(fmt::format("{}: shift {} V is beyond ±{} V (5 × the grid's ±20 mV)", what,
                              num(v), num(kShiftMax)));
}

void check_vro(const std::string& what, double vro) {
  if (!std::isfinite(vro) || vro < kVroMin || vro > kVroMax)
    throw Error(fmt::format("{}: vro = {} V is outside [{}, {}] V (about 4 kT/q at 25 °C; "
                            "the nominal 1.20 V + 10 %)",
                            what, num(vro), num(kVroMin), num(kVroMax)));
}

double value(const spice::PointResult& p, const std::string& name) {
  auto it = p.values.find(name);
  if (it == p.values.end()) throw Error("point " + p.id + ": no result '" + name + "'");
  return it->second;
}

}  // namespace

void check_settings(const RingSettings& s) {
  check_vro("ring settings", s.vro);
  if (s.settle_cycles < 2 || s.settle_cycles > kCyclesMax)
    throw Error(fmt::format("ring settings: settle_cycles = {} is outside [2, {}] (the 1st "
                            "rising crossing is the start from .ic, not a cycle)",
                            s.settle_cycles, kCyclesMax));
  if (s.count_cycles < 1 || s.count_cycles > kCyclesMax)
    throw Error(fmt::format("ring settings: count_cycles = {} is outside [1, {}]",
                            s.count_cycles, kCyclesMax));
  if (!std::isfinite(s.expected_period_s) || s.expected_period_s < kPeriodMin ||
      s.expected_period_s > kPeriodMax)
    throw Error(fmt::format("ring settings: expected period {} s is outside [{}, {}] s",
                            num(s.expected_period_s), num(kPeriodMin), num(kPeriodMax)));
  if (!std::isfinite(s.steps_per_period) || s.steps_per_period < kStepsMin)
    throw Error(fmt::format("ring settings: steps_per_period = {} is below {} (one step a "
                            "stage delay, T / 38)",
                            num(s.steps_per_period), num(kStepsMin)));
  const double steps = ring_window_s(s) / ring_step_bound_s(s);
  if (steps > kStepsTotalMax)
    throw Error(fmt::format("ring settings: {} steps a run is above the limit of {}",
                            num(steps), num(kStepsTotalMax)));
}

double ring_window_s(const RingSettings& s) {
  return (s.settle_cycles + s.count_cycles + 2) * s.expected_period_s * 1.5;
}

double ring_step_bound_s(const RingSettings& s) { return s.expected_period_s / s.steps_per_period; }

spice::Job ring_job(const std::string& job_id, const std::vector<RingPoint>& points,
                    const RingSettings& s) {
  check_settings(s);
  const std::string what = "ring job " + job_id;
  if (points.empty()) throw Error(what + ": no point");
  std::vector<std::string> ids;
  for (const auto& p : points) {
    ids.push_back(p.id);
    check_shift(what + ", point " + p.id, p.shift);
  }
  check_point_ids(what, ids);

  const double tmax = ring_step_bound_s(s);
  // As in char/bench.cpp: the run goes 1 % and 10 ps past the window, since ngspice 45
  // ended some runs with "timestep too small" exactly at the stop time. t_b comes about
  // N_s + N_c - 1 periods in (3 with the default counts), so the window of 9 expected
  // periods holds t_b for any period up to 2x the expected one, the bound of ring_result.
  const double tstop = ring_window_s(s) * 1.01 + 10e-12;
  const std::string half = num(s.vro / 2);
  std::ostringstream ctl;
  std::vector<spice::PointSpec> specs;
  for (const auto& p : points) {
    ctl << "echo \"@@ point " << p.id << "\"\n";
    ctl << "alterparam vro=" << num(s.vro) << "\n";
    ctl << "reset\n";
    for (int k = 0; k < kRingStages; ++k)
      for (const auto& a : spice::delvto_alters("x" + std::to_string(k), inv1_devices(), p.shift))
        ctl << a << "\n";
    ctl << "tran " << num(tmax) << " " << num(tstop) << " 0 " << num(tmax) << "\n";
    ctl << "meas tran ta when v(n0)=" << half << " rise=" << s.settle_cycles << "\n";
    ctl << "meas tran tb when v(n0)=" << half << " rise=" << s.settle_cycles + s.count_cycles
        << "\n";
    ctl << "echo \"@ " << p.id << " ta $&ta\"\n";
    ctl << "echo \"@ " << p.id << " tb $&tb\"\n";
    ctl << "destroy all\n";
    specs.push_back({p.id, {"ta", "tb"}});
  }
  const std::string deck =
      spice::render(spice::read_deck_template("ring.sp"),
                    {{"title", fmt::format("ring oscillator, {} x sg13g2_inv_1, vro = {} V (job {})",
                                           kRingStages, num(s.vro), job_id)},
                     {"vro", num(s.vro)},
                     {"points", ctl.str()}},
                    "decks/ring.sp");
  return spice::Job{job_id, deck, specs};
}

RingResult ring_result(const spice::PointResult& p, const RingSettings& s) {
  check_settings(s);
  RingResult r;
  r.f_hz = r.period_s = kNaN;
  if (!p.ok) {
    r.error = "ring point " + p.id + " failed: " + p.error;
    return r;
  }
  const double ta = value(p, "ta"), tb = value(p, "tb");
  if (!(tb > ta)) {
    r.error = fmt::format("ring point {}: tb = {} s is not after ta = {} s", p.id, num(tb), num(ta));
    return r;
  }
  const double period = (tb - ta) / s.count_cycles;
  const double ratio = period / s.expected_period_s;
  if (!(ratio >= 0.5 && ratio <= 2.0)) {
    r.error = fmt::format(
        "ring point {}: measured period {} ps is outside 0.5 to 2 × the expected {} ps (ratio "
        "{}): the step bound and the window were not the planned ones",
        p.id, num(period * 1e12), num(s.expected_period_s * 1e12), num(ratio));
    return r;
  }
  r.ok = true;
  r.period_s = period;
  r.f_hz = 1.0 / period;
  return r;
}

spice::Job stage_delay_job(const std::string& job_id, double vro, const spice::Shift& shift) {
  const std::string what = "stage delay job " + job_id;
  check_vro(what, vro);
  check_shift(what, shift);
  const std::string id = "stage", half = num(vro / 2);
  std::ostringstream ctl;
  ctl << "echo \"@@ point " << id << "\"\n";
  ctl << "alterparam vro=" << num(vro) << "\n";
  ctl << "reset\n";
  for (const std::string top : {"xdrv", "xdut", "xload"})
    for (const auto& a : spice::delvto_alters(top, inv1_devices(), shift)) ctl << a << "\n";
  // Stop 1 % past the second edge's tgap, as in char/bench.cpp.
  const double tstop = (kStageT1 + 2 * kStageGap) * 1.01;
  ctl << "tran 1e-12 " << num(tstop) << " 0 " << num(kStageStepBound) << "\n";
  // Input b of xdut falls at the first edge (y rises), rises at the second (y falls).
  ctl << "meas tran tpd_rise trig v(b) val=" << half << " fall=1 targ v(y) val=" << half
      << " rise=1\n";
  ctl << "meas tran tpd_fall trig v(b) val=" << half << " rise=1 targ v(y) val=" << half
      << " fall=1\n";
  ctl << "let tpd = (tpd_rise + tpd_fall) / 2\n";
  for (const char* n : {"tpd_rise", "tpd_fall", "tpd"})
    ctl << "echo \"@ " << id << " " << n << " $&" << n << "\"\n";
  ctl << "destroy all\n";
  const std::string deck = spice::render(
      spice::read_deck_template("stage_delay.sp"),
      {{"title", fmt::format("one ring stage, sg13g2_inv_1, vro = {} V (job {})", num(vro), job_id)},
       {"vro", num(vro)},
       {"tr", num(kStageRamp)},
       {"t1", num(kStageT1)},
       {"tgap", num(kStageGap)},
       {"points", ctl.str()}},
      "decks/stage_delay.sp");
  return spice::Job{job_id, deck, {{id, {"tpd_rise", "tpd_fall", "tpd"}}}};
}

StageResult stage_result(const spice::PointResult& p) {
  StageResult r;
  r.tpd_rise_s = r.tpd_fall_s = r.tpd_s = kNaN;
  if (!p.ok) {
    r.error = "stage delay point " + p.id + " failed: " + p.error;
    return r;
  }
  const double rise = value(p, "tpd_rise"), fall = value(p, "tpd_fall"), mean = value(p, "tpd");
  if (!(rise > 0) || !(fall > 0)) {
    r.error = fmt::format("stage delay point {}: t_pd rise {} s, fall {} s: not both positive",
                          p.id, num(rise), num(fall));
    return r;
  }
  r.ok = true;
  r.tpd_rise_s = rise;
  r.tpd_fall_s = fall;
  r.tpd_s = mean;
  return r;
}

double hand_period(double t_pd) { return 2.0 * kRingStages * t_pd; }

namespace {

StageResult run_stage(double vro, const spice::RunOptions& opt, double* cpu) {
  const auto jobs = spice::run_jobs({stage_delay_job(fmt::format("stage_{}", num(vro)), vro, {})}, opt);
  *cpu = jobs.at(0).cpu_seconds;
  return stage_result(jobs.at(0).points.at(0));
}

}  // namespace

double first_guess_period_s(double vro, const spice::RunOptions& opt) {
  double cpu = 0;
  const StageResult st = run_stage(vro, opt, &cpu);
  if (!st.ok) throw Error("first guess of the ring period at " + num(vro) + " V: " + st.error);
  return hand_period(st.tpd_s);
}

PeriodChain zero_point_period(const RingSettings& base, const spice::RunOptions& opt) {
  PeriodChain c;
  double cpu = 0;
  const StageResult st = run_stage(base.vro, opt, &cpu);
  if (!st.ok) throw Error("ring period chain at " + num(base.vro) + " V: " + st.error);
  c.t_pd_s = st.tpd_s;
  c.first_guess_s = hand_period(st.tpd_s);
  RingSettings s = base;
  s.expected_period_s = c.first_guess_s;
  const auto jobs =
      spice::run_jobs({ring_job(fmt::format("ring_zero_{}", num(base.vro)), {{"zero", {}}}, s)}, opt);
  c.ring_cpu_s = jobs.at(0).cpu_seconds;
  c.cpu_s = cpu + c.ring_cpu_s;
  c.zero = ring_result(jobs.at(0).points.at(0), s);
  return c;
}

}  // namespace arcdelay::sense
