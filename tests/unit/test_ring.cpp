// The ring-oscillator sensor (architecture §4.1, §8.3) with ngspice 45 on the kit, at
// V_RO = 0.40 V: F with the step bound halved, T against 2·19·t_pd of one stage, the sign of
// DELVTO on F in both point orders; and, without ngspice, bad settings and failed points.
// A missing ngspice or kit fails. The SPICE runs use N_s = 2, N_c = 1, the fewest the
// settings allow; the file's ngspice CPU was 45 s (the step halving alone 29 s). Each test
// prints its figures.
#include <gtest/gtest.h>

#include "test_support.h"
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "common/error.h"
#include "sense/ring.h"
#include "spice/runner.h"

namespace fs = std::filesystem;
using namespace arcdelay;
using namespace arcdelay::sense;

namespace {

constexpr double kVro = 0.40;
constexpr double kMv = 1e-3;

struct Runs {
  std::map<std::string, spice::PointResult> points;  // by "job/point"
  std::map<std::string, double> cpu;                 // by job
  double total_cpu = 0;
};

Runs run(const std::string& tag, const std::vector<spice::Job>& jobs) {
  const auto opt = arcdelay::testing::test_run_options("ring", tag);
  Runs r;
  for (const auto& j : spice::run_jobs(jobs, opt)) {
    r.cpu[j.id] = j.cpu_seconds;
    r.total_cpu += j.cpu_seconds;
    for (const auto& p : j.points) r.points[j.id + "/" + p.id] = p;
  }
  std::printf("[ figures  ] %s: %zu jobs, ngspice CPU %.2f s\n", tag.c_str(), jobs.size(),
              r.total_cpu);
  return r;
}

RingSettings test_settings(double expected, double steps) {
  RingSettings s;
  s.vro = kVro;  // the product's cycle counts
  s.expected_period_s = expected;
  s.steps_per_period = steps;
  return s;
}

// The chain at 0.40 V, zero point: the stage delay, then the ring with the first guess as
// expected period, at the default steps a period and at twice that. Run once, shared.
struct Zero {
  StageResult stage;
  double guess = 0;
  RingSettings s1, s2;
  RingResult r1, r2;
};

const Zero& zero_runs() {
  static const Zero z = [] {
    Zero z;
    const auto st = run("stage", {stage_delay_job("stage", kVro, {})});
    z.stage = stage_result(st.points.at("stage/stage"));
    if (!z.stage.ok) throw Error(z.stage.error);
    z.guess = hand_period(z.stage.tpd_s);
    const double n = RingSettings{}.steps_per_period;
    z.s1 = test_settings(z.guess, n);
    z.s2 = test_settings(z.guess, 2 * n);
    const auto rr = run("halving", {ring_job("n1", {{"zero", {}}}, z.s1),
                                    ring_job("n2", {{"zero", {}}}, z.s2)});
    z.r1 = ring_result(rr.points.at("n1/zero"), z.s1);
    z.r2 = ring_result(rr.points.at("n2/zero"), z.s2);
    std::printf("[ figures  ] 0.40 V: ring CPU %.2f s at %g steps a period, %.2f s at %g\n",
                rr.cpu.at("n1"), n, rr.cpu.at("n2"), 2 * n);
    return z;
  }();
  return z;
}

spice::PointResult ok_point(double ta, double tb) {
  spice::PointResult p;
  p.id = "p";
  p.ok = true;
  p.values = {{"ta", ta}, {"tb", tb}};
  return p;
}

void expect_no_number(const RingResult& r) {
  EXPECT_FALSE(r.ok);
  EXPECT_TRUE(std::isnan(r.f_hz));
  EXPECT_TRUE(std::isnan(r.period_s));
  EXPECT_FALSE(r.error.empty());
}

}  // namespace

// §4.1's second simulation. Figures at 0.40 V, zero point, N_s = 3, N_c = 10 (the default
// counts; a probe outside the tests): period 240.98367 ns at 400 steps a period, 240.77636 at
// 800, 240.75785 at 1000, 240.75013 at 1200, 240.74656 at 1600, 240.74590 at 2000,
// 240.74490 at 2400. 400 vs 800 differ by 8.6e-4, 800 vs 1600 by 1.24e-4, 1000 vs 2000 by
// 5.0e-5: the default is 1000.
TEST(Ring, StepHalvingAgrees) {
  const Zero& z = zero_runs();
  ASSERT_TRUE(z.r1.ok) << z.r1.error;
  ASSERT_TRUE(z.r2.ok) << z.r2.error;
  const double rel = std::abs(z.r1.f_hz / z.r2.f_hz - 1);
  std::printf("[ figures  ] 0.40 V: F = %.7g Hz at %g steps a period, %.7g Hz at %g; "
              "relative difference %.3g\n",
              z.r1.f_hz, z.s1.steps_per_period, z.r2.f_hz, z.s2.steps_per_period, rel);
  EXPECT_LT(rel, 1e-4);  // §4.1
}

// §8.3: T against 2·19·t_pd. Figures (0.40 V, zero point): t_pd 5.54959 ns (rise 5.79725,
// fall 5.30193), 2·19·t_pd = 210.884 ns, ring T = 240.75 ns: the ring is 14.2 % slower (at
// 0.35 V 12.0 %, at 1.20 V 5.2 %), since the stage's driver sees an ideal 10 ps ramp and
// switches faster than a ring stage. Bound 20 %: above the 14.2 %, and a factor of 2 either
// way is far outside it.
TEST(Ring, HandPeriodFromOneStage) {
  const Zero& z = zero_runs();
  ASSERT_TRUE(z.stage.ok) << z.stage.error;
  ASSERT_TRUE(z.r1.ok) << z.r1.error;
  const double ratio = z.r1.period_s / z.guess;
  std::printf("[ figures  ] 0.40 V: t_pd %.6g s (rise %.6g, fall %.6g), 2*19*t_pd %.6g s, "
              "ring T %.7g s, T / (2*19*t_pd) = %.4f\n",
              z.stage.tpd_s, z.stage.tpd_rise_s, z.stage.tpd_fall_s, z.guess, z.r1.period_s, ratio);
  EXPECT_LT(std::abs(ratio - 1), 0.20);
}

// Ordering test (§8.4) on the sign of DELVTO: +20 mV on both types lowers F, -20 mV raises
// it, with the points given in both orders in two jobs; +5 mV on either type alone lowers
// F. The expected period is the zero point's (the chain of ring.h). 100 steps a period to
// save CPU (50 cost the same: the step control of reltol then sets the step): F(0,0) came
// out 3.0 % below the 1000-step figure, the same error at each point to first order; the
// effects measured were -38 % and +57 % (±20 mV), -4.0 % (+5, 0) and -7.4 % (0, +5).
TEST(Ring, ShiftSlowsTheRing) {
  const Zero& z = zero_runs();
  ASSERT_TRUE(z.r1.ok) << z.r1.error;
  const RingSettings s = test_settings(z.r1.period_s, 100);
  const spice::Shift up{20 * kMv, 20 * kMv}, down{-20 * kMv, -20 * kMv};
  const auto r = run("shift", {ring_job("a",
                                        {{"zero", {}},
                                         {"up", up},
                                         {"down", down},
                                         {"p5", {5 * kMv, 0}},
                                         {"n5", {0, 5 * kMv}}},
                                        s),
                               ring_job("b", {{"down", down}, {"up", up}}, s)});
  std::map<std::string, double> f;
  for (const auto& [key, p] : r.points) {
    const RingResult rr = ring_result(p, s);
    ASSERT_TRUE(rr.ok) << rr.error;
    f[key] = rr.f_hz;
  }
  std::printf("[ figures  ] 0.40 V, 100 steps a period: F(0,0) %.6g Hz; job a: (+20,+20) %.6g, "
              "(-20,-20) %.6g, (+5,0) %.6g, (0,+5) %.6g; job b: (-20,-20) %.6g, (+20,+20) %.6g\n",
              f["a/zero"], f["a/up"], f["a/down"], f["a/p5"], f["a/n5"], f["b/down"], f["b/up"]);
  for (const std::string j : {"a", "b"}) {
    EXPECT_LT(f[j + "/up"], f["a/zero"]) << "job " << j;
    EXPECT_GT(f[j + "/down"], f["a/zero"]) << "job " << j;
  }
  EXPECT_LT(f["a/p5"], f["a/zero"]);
  EXPECT_LT(f["a/n5"], f["a/zero"]);
  // Same deck, same point: the order of the points does not change a result.
  EXPECT_NEAR(f["a/up"] / f["b/up"], 1, 1e-5);
  EXPECT_NEAR(f["a/down"] / f["b/down"], 1, 1e-5);
}

// Each of the 38 devices of the ring gets its own alter, with the sign of its type.
TEST(Ring, JobAltersEveryDevice) {
  RingSettings s;
  s.vro = kVro;
  s.expected_period_s = 240e-9;
  const auto job = ring_job("j", {{"p", {0.02, -0.015}}}, s);
  int n = 0, p = 0;
  for (size_t i = 0; (i = job.deck.find("alter @n.x", i)) != std::string::npos; ++i) {
    const size_t e = job.deck.find('\n', i);
    const std::string line = job.deck.substr(i, e - i);
    if (line.find("nsg13_lv_nmos[delvto] = -0.015") != std::string::npos) ++n;
    if (line.find("nsg13_lv_pmos[delvto] = 0.02") != std::string::npos) ++p;
  }
  EXPECT_EQ(n, kRingStages);
  EXPECT_EQ(p, kRingStages);
  EXPECT_NE(job.deck.find("@n.x18.xp0.nsg13_lv_pmos[delvto]"), std::string::npos);
  EXPECT_NE(job.deck.find("rise=2\n"), std::string::npos);  // t_a: N_s = 2
  EXPECT_NE(job.deck.find("rise=4\n"), std::string::npos);  // t_b: N_s + N_c = 4
  ASSERT_EQ(job.points.size(), 1u);
  EXPECT_EQ(job.points[0].names, (std::vector<std::string>{"ta", "tb"}));
  // Window (2 + 2 + 2) · 1.5 periods, step bound T / steps_per_period.
  EXPECT_DOUBLE_EQ(ring_window_s(s), 9.0 * 240e-9);
  EXPECT_DOUBLE_EQ(ring_step_bound_s(s), 240e-9 / s.steps_per_period);
}

TEST(Ring, BadSettingsFail) {
  RingSettings good;
  good.vro = kVro;
  good.expected_period_s = 240e-9;
  EXPECT_NO_THROW(check_settings(good));
  const double nan = std::numeric_limits<double>::quiet_NaN();
  auto bad = [&](auto edit) {
    RingSettings s = good;
    edit(s);
    return s;
  };
  const std::vector<RingSettings> cases = {
      bad([](RingSettings& s) { s.vro = 0; }),
      bad([](RingSettings& s) { s.vro = -0.4; }),
      bad([&](RingSettings& s) { s.vro = nan; }),
      bad([](RingSettings& s) { s.vro = 12; }),  // mV taken for V
      bad([](RingSettings& s) { s.expected_period_s = 0; }),
      bad([](RingSettings& s) { s.expected_period_s = -240e-9; }),
      bad([](RingSettings& s) { s.expected_period_s = 240; }),  // ns taken for s
      bad([&](RingSettings& s) { s.expected_period_s = nan; }),
      bad([](RingSettings& s) { s.steps_per_period = 0; }),
      bad([](RingSettings& s) { s.steps_per_period = 37; }),  // under one step a stage delay
      bad([](RingSettings& s) { s.steps_per_period = 1e9; }),  // too many steps a run
      bad([](RingSettings& s) { s.settle_cycles = 1; }),
      bad([](RingSettings& s) { s.settle_cycles = -3; }),
      bad([](RingSettings& s) { s.count_cycles = 0; }),
      bad([](RingSettings& s) { s.count_cycles = 100000; }),
  };
  for (size_t k = 0; k < cases.size(); ++k) {
    EXPECT_THROW(check_settings(cases[k]), Error) << "case " << k;
    EXPECT_THROW(ring_job("j", {{"p", {}}}, cases[k]), Error) << "case " << k;
  }
  EXPECT_THROW(ring_job("j", {}, good), Error);
  EXPECT_THROW(ring_job("j", {{"p", {}}, {"p", {}}}, good), Error);
  EXPECT_THROW(ring_job("j", {{"a b", {}}}, good), Error);
  EXPECT_THROW(ring_job("j", {{"p", {20, 0}}}, good), Error);  // mV taken for V
  EXPECT_THROW(stage_delay_job("j", 0, {}), Error);
  EXPECT_THROW(stage_delay_job("j", kVro, {0, -5}), Error);
}

TEST(Ring, FailedPointHasNoNumber) {
  RingSettings s;
  s.vro = kVro;
  s.count_cycles = 10;
  s.expected_period_s = 100e-9;  // (tb - ta) of 1 µs is the expected period
  spice::PointResult failed;
  failed.id = "p";
  failed.error = "run: point p: ngspice error at 'Error: measure  tb  when(WHEN) : out of interval'";
  const RingResult rf = ring_result(failed, s);
  expect_no_number(rf);
  EXPECT_NE(rf.error.find("out of interval"), std::string::npos) << rf.error;
  expect_no_number(ring_result(ok_point(1e-6, 1e-6), s));      // tb = ta
  expect_no_number(ring_result(ok_point(2e-6, 1e-6), s));      // tb < ta
  const double ta = 1e-6;
  // Periods of 0.49, 0.51, 1.99, 2.01 × expected: just outside and just inside each bound.
  const RingResult lo_out = ring_result(ok_point(ta, ta + 0.49e-6), s);
  const RingResult lo_in = ring_result(ok_point(ta, ta + 0.51e-6), s);
  const RingResult hi_in = ring_result(ok_point(ta, ta + 1.99e-6), s);
  const RingResult hi_out = ring_result(ok_point(ta, ta + 2.01e-6), s);
  expect_no_number(lo_out);
  expect_no_number(hi_out);
  EXPECT_NE(lo_out.error.find("49000 ps"), std::string::npos) << lo_out.error;
  EXPECT_NE(lo_out.error.find("100000 ps"), std::string::npos) << lo_out.error;
  ASSERT_TRUE(lo_in.ok) << lo_in.error;
  ASSERT_TRUE(hi_in.ok) << hi_in.error;
  EXPECT_NEAR(lo_in.period_s / 0.51e-7, 1, 1e-12);
  EXPECT_NEAR(hi_in.f_hz * 1.99e-7, 1, 1e-12);
}
