// Surfaces, Newton solve and die files (architecture §5, §8.3), without ngspice: exact recovery
// of a synthetic eq. (3) surface, the branch-wise max in both orders, a hand-solved Newton pair
// and each way the solve must fail, and garbled die files. A failure must carry no number: the
// tests check that p, n and the residuals are NaN then.
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "common/error.h"
#include "fit/die.h"
#include "fit/newton.h"
#include "fit/surface.h"
#include "sense/grid.h"

namespace fs = std::filesystem;
using namespace arcdelay;
using namespace arcdelay::fit;

namespace {

// k1..k9 of eq. (3), all unequal and non-zero, of the sizes a V_DR surface has (mV, mV/mV ...).
const std::array<double, 9> kK = {1.2e-3, -9.0e-4, 2.0e-7, -3.0e-5, 4.0e-5,
                                  2.1e-3, -0.78,   0.83,   135.3};

Surface surf(std::array<double, 9> a) {
  Surface s;
  s.a = a;
  return s;
}

// Samples of s on the grid of §4.4, split into the fit set and the held-out set.
void grid_samples(const Surface& s, std::vector<Sample>* fit, std::vector<Sample>* held) {
  for (const auto& g : sense::grid_points()) {
    Sample x{double(g.p_mv), double(g.n_mv), s.eval(g.p_mv, g.n_mv), g.id()};
    (g.fit ? fit : held)->push_back(x);
  }
}

void expect_no_number(const Solution& s) {
  EXPECT_FALSE(s.ok);
  EXPECT_FALSE(s.error.empty());
  EXPECT_TRUE(std::isnan(s.p));
  EXPECT_TRUE(std::isnan(s.n));
  EXPECT_TRUE(std::isnan(s.res_v_mv));
  EXPECT_TRUE(std::isnan(s.res_f));
  EXPECT_TRUE(std::isnan(s.outside_mv));
  EXPECT_TRUE(s.corner_roots.empty());
}

template <class F>
std::string error_of(F f) {
  try {
    f();
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

// ---------------------------------------------------------------------------------------------
// Fit

TEST(Fit, RecoversKnownCoefficientsOnTheFitGrid) {
  const Surface truth = surf(kK);
  std::vector<Sample> fit, held;
  grid_samples(truth, &fit, &held);
  ASSERT_EQ(fit.size(), 25u);
  ASSERT_EQ(held.size(), 56u);

  const FitReport r = fit_surface(fit);
  EXPECT_EQ(r.rank, 9);
  EXPECT_EQ(r.n_fit, 25);
  for (int i = 0; i < 9; ++i)
    EXPECT_NEAR(r.s.a[i], kK[i], 1e-9 * std::fabs(kK[i])) << "k" << i + 1;
  EXPECT_LT(r.rms_fit, 1e-10);
  EXPECT_LT(r.max_fit, 1e-10);

  double rms = NAN, mx = NAN;
  std::string id;
  residuals(r.s, held, &rms, &mx, &id);
  EXPECT_LT(rms, 1e-10);
  EXPECT_LT(mx, 1e-10);
  std::printf("fit: rank %d, fit rms %.2e max %.2e; held-out rms %.2e max %.2e (%s)\n", r.rank,
              r.rms_fit, r.max_fit, rms, mx, id.c_str());
}

TEST(Fit, GradientMatchesCentralDifferences) {
  // Each coefficient alone (so a wrong term cannot hide behind another), then all of kK.
  std::vector<Surface> cases;
  for (int i = 0; i < 9; ++i) {
    std::array<double, 9> a{};
    a[i] = 1 + i;
    cases.push_back(surf(a));
  }
  cases.push_back(surf(kK));
  const double h = 1e-3;
  for (const auto& s : cases)
    for (const auto& [p, n] : std::vector<std::pair<double, double>>{{3, -7}, {-12, 5}, {17, 19}}) {
      const auto g = s.grad(p, n);
      const double dp = (s.eval(p + h, n) - s.eval(p - h, n)) / (2 * h);
      const double dn = (s.eval(p, n + h) - s.eval(p, n - h)) / (2 * h);
      EXPECT_NEAR(g[0], dp, 1e-6 * (1 + std::fabs(dp))) << "at (" << p << ", " << n << ")";
      EXPECT_NEAR(g[1], dn, 1e-6 * (1 + std::fabs(dn))) << "at (" << p << ", " << n << ")";
    }
}

TEST(Fit, LargestResidualNamesItsSample) {
  std::vector<Sample> fit, held;
  grid_samples(surf(kK), &fit, &held);
  for (auto& x : fit)
    if (x.id == "p+10n-20") x.value += 0.5;
  const FitReport r = fit_surface(fit);
  EXPECT_EQ(r.max_fit_id, "p+10n-20");
  EXPECT_GT(r.max_fit, 0.1);
}

TEST(Fit, FewerThanNineSamplesFails) {
  std::vector<Sample> fit, held;
  grid_samples(surf(kK), &fit, &held);
  fit.resize(8);
  const std::string e = error_of([&] { fit_surface(fit); });
  EXPECT_NE(e.find("8 samples"), std::string::npos) << e;
}

TEST(Fit, RankDeficientSetFailsNamingTheRank) {
  // The nine grid points with n = 0: only p², p and 1 are seen.
  std::vector<Sample> line;
  for (const auto& g : sense::grid_points())
    if (g.n_mv == 0) line.push_back({double(g.p_mv), 0.0, surf(kK).eval(g.p_mv, 0), g.id()});
  ASSERT_EQ(line.size(), 9u);
  const std::string e = error_of([&] { fit_surface(line); });
  EXPECT_NE(e.find("rank 3 of 9"), std::string::npos) << e;
}

TEST(Fit, NonFiniteSampleFailsNamingIt) {
  std::vector<Sample> fit, held;
  grid_samples(surf(kK), &fit, &held);
  fit[3].value = NAN;
  const std::string e = error_of([&] { fit_surface(fit); });
  EXPECT_NE(e.find(fit[3].id), std::string::npos) << e;
}

TEST(Fit, BranchMaxPicksTheLargerInBothOrders) {
  // V̂_DR,0 = 50 + 2 p, V̂_DR,1 = 60 − p, fitted from grid samples.
  const Surface b0 = surf({0, 0, 0, 0, 0, 0, 2, 0, 50});
  const Surface b1 = surf({0, 0, 0, 0, 0, 0, -1, 0, 60});
  std::vector<Sample> f0, f1, held;
  grid_samples(b0, &f0, &held);
  grid_samples(b1, &f1, &held);
  const BranchFit bf = fit_branches(f0, f1);
  ASSERT_TRUE(bf.b.has0 && bf.b.has1);
  // p = 10: branch 0 larger (70 against 50); p = −15: branch 1 larger (75 against 20).
  EXPECT_NEAR(bf.b.eval(10, 3, 0), 70, 1e-9);
  EXPECT_NEAR(bf.b.eval(10, 3, 1), 50, 1e-9);
  EXPECT_NEAR(bf.b.eval_max(10, 3), 70, 1e-9);
  EXPECT_NEAR(bf.b.eval(-15, 3, 0), 20, 1e-9);
  EXPECT_NEAR(bf.b.eval(-15, 3, 1), 75, 1e-9);
  EXPECT_NEAR(bf.b.eval_max(-15, 3), 75, 1e-9);
}

TEST(Fit, BranchCensoredEverywhereIsLeftOutOfTheMax) {
  std::vector<Sample> f0, held;
  grid_samples(surf({0, 0, 0, 0, 0, 0, 2, 0, 50}), &f0, &held);
  const BranchFit bf = fit_branches(f0, {});
  EXPECT_TRUE(bf.b.has0);
  EXPECT_FALSE(bf.b.has1);
  EXPECT_EQ(bf.f1.n_fit, 0);
  EXPECT_NEAR(bf.b.eval_max(-15, 0), 20, 1e-9);
  EXPECT_NE(error_of([&] { bf.b.eval(0, 0, 1); }).find("V_DR,1 has no surface"),
            std::string::npos);
  EXPECT_FALSE(error_of([&] { fit_branches({}, {}); }).empty());
  // A branch bracketed at fewer than 9 points fails, naming the branch.
  std::vector<Sample> few(f0.begin(), f0.begin() + 5);
  EXPECT_NE(error_of([&] { fit_branches(f0, few); }).find("branch V_DR,1"), std::string::npos);
}

// ---------------------------------------------------------------------------------------------
// Newton

// V̂ = 100 − 0.7 p + 0.8 n;  F̂ = 10 − 0.1 p − 0.15 n + 0.002 p² + 0.001 p n;  V* = 95, F* = 10.3.
// By hand: V̂ = V* gives p = 50/7 + (8/7) n. Into F̂ = F*:
//   (23/6125) n² − (11/49) n − 447/490 = 0,
//   n = [11/49 ± √((11/49)² + 4 (23/6125)(447/490))] / (2 · 23/6125)
//     = −3.819596830 (p = 2.777603623)  or  63.602205526 (p = 79.831092029, far outside).
const Surface kV = surf({0, 0, 0, 0, 0, 0, -0.7, 0.8, 100});
const Surface kF = surf({0.002, 0, 0, 0, 0, 0.001, -0.1, -0.15, 10});

TEST(Newton, RecoversAHandSolvedPair) {
  const double sf = recommended_s_f(kF);
  EXPECT_NEAR(sf, std::hypot(0.1, 0.15), 1e-15);
  const Solution s = solve(kV, kF, 95, 10.3, sf);
  ASSERT_TRUE(s.ok) << s.error;
  EXPECT_NEAR(s.p, 2.777603623, 1e-6);
  EXPECT_NEAR(s.n, -3.819596830, 1e-6);
  EXPECT_LE(s.iterations, 50);
  EXPECT_LT(std::fabs(s.res_v_mv), 1e-9);
  EXPECT_LT(std::fabs(s.res_f), 1e-9);
  EXPECT_FALSE(s.at_edge);
  EXPECT_EQ(s.outside_mv, 0);
  EXPECT_TRUE(s.note.empty());
  ASSERT_EQ(s.corner_roots.size(), 4u);
  for (const auto& c : s.corner_roots) EXPECT_LT(std::hypot(c[0] - s.p, c[1] - s.n), 0.01);
  // The steps do not depend on s_F.
  const Solution s1 = solve(kV, kF, 95, 10.3, 1.0);
  ASSERT_TRUE(s1.ok) << s1.error;
  EXPECT_NEAR(s1.p, s.p, 1e-9);
  EXPECT_NEAR(s1.n, s.n, 1e-9);
  std::printf("hand pair: (%.9f, %.9f) in %d iterations\n", s.p, s.n, s.iterations);
}

TEST(Newton, ParallelGradientsFailAsSingular) {
  const Surface v = surf({0, 0, 0, 0, 0, 0, -0.7, -0.7, 100});
  const Surface f = surf({0, 0, 0, 0, 0, 0, -0.1, -0.1, 10});
  const Solution s = solve(v, f, 95, 9.5, 0.1);
  expect_no_number(s);
  EXPECT_NE(s.error.find("singular"), std::string::npos) << s.error;
}

// Linear pair V̂ = 100 − 0.7 p + 0.8 n, F̂ = 10 − 0.1 p − 0.15 n with the root at (p, n).
Solution linear_root(double p, double n) {
  const Surface v = surf({0, 0, 0, 0, 0, 0, -0.7, 0.8, 100});
  const Surface f = surf({0, 0, 0, 0, 0, 0, -0.1, -0.15, 10});
  return solve(v, f, v.eval(p, n), f.eval(p, n), recommended_s_f(f));
}

TEST(Newton, RootUpToTwoMillivoltsOutsideIsAtEdge) {
  const Solution s = linear_root(21.9, 5);
  ASSERT_TRUE(s.ok) << s.error;
  EXPECT_NEAR(s.p, 21.9, 1e-6);
  EXPECT_NEAR(s.n, 5, 1e-6);
  EXPECT_TRUE(s.at_edge);
  EXPECT_NEAR(s.outside_mv, 1.9, 1e-6);
  EXPECT_EQ(s.note, "at edge, outside by 1.9 mV");

  const Solution low = linear_root(3, -21.9);
  ASSERT_TRUE(low.ok) << low.error;
  EXPECT_EQ(low.note, "at edge, outside by 1.9 mV");
}

TEST(Newton, RootMoreThanTwoMillivoltsOutsideFails) {
  const Solution s = linear_root(22.1, 5);
  expect_no_number(s);
  EXPECT_NE(s.error.find("2.1 mV outside"), std::string::npos) << s.error;
}

TEST(Newton, TwoRootsInsideTheSquareAreAmbiguous) {
  // V̂ = 100 + 0.05 p² + 0.8 n (minimum in p at p = 0), F̂ = 10 − 0.02 p − 0.15 n; V* = 105,
  // F* = 10: n = −(2/15) p and 0.05 p² − (0.32/3) p − 5 = 0, p = 11.12 or −8.99 (n = −1.48, 1.20).
  const Surface v = surf({0.05, 0, 0, 0, 0, 0, 0, 0.8, 100});
  const Surface f = surf({0, 0, 0, 0, 0, 0, -0.02, -0.15, 10});
  const Solution s = solve(v, f, 105, 10, recommended_s_f(f));
  expect_no_number(s);
  EXPECT_NE(s.error.find("ambiguous"), std::string::npos) << s.error;
  std::printf("%s\n", s.error.c_str());
}

TEST(Newton, CornerStartThatFailsCountsAsAmbiguous) {
  // V̂ = 0.05 (p + 20)² + 0.8 n + 80, F̂ = 10 − 0.15 n; root (5, 2): V* = 112.85, F* = 9.7.
  // From the corners with p = −20, ∂V̂/∂p = 0 and ∂F̂/∂p = 0: J is singular there.
  const Surface v = surf({0.05, 0, 0, 0, 0, 0, 2, 0.8, 100});
  const Surface f = surf({0, 0, 0, 0, 0, 0, 0, -0.15, 10});
  const Solution s = solve(v, f, 112.85, 9.7, recommended_s_f(f));
  expect_no_number(s);
  EXPECT_NE(s.error.find("ambiguous"), std::string::npos) << s.error;
  EXPECT_NE(s.error.find("corner (-20, -20) did not reach the root: singular"),
            std::string::npos)
      << s.error;
}

TEST(Newton, NoConvergenceInFiftyIterationsFails) {
  // V̂ = p² − 6 p + 10 = (p − 3)² + 1 > V* = 0 everywhere: no root. On u = p − 3 Newton's map is
  // u → (u² − 1)/(2u), i.e. cot θ → cot 2θ, which never settles. F̂ = 10 − 0.15 n, F* = 10.
  const Surface v = surf({1, 0, 0, 0, 0, 0, -6, 0, 10});
  const Surface f = surf({0, 0, 0, 0, 0, 0, 0, -0.15, 10});
  const Solution s = solve(v, f, 0, 10, 0.15);
  expect_no_number(s);
  EXPECT_EQ(s.iterations, 50);
  EXPECT_NE(s.error.find("did not converge in 50 iterations"), std::string::npos) << s.error;
}

TEST(Newton, BranchWiseSolvesOnTheGoverningBranch) {
  // Branch 1 is kV; branch 0 is kV shifted down 40 mV, so on branch 0 the same V* = 95 is met
  // elsewhere.
  BranchSurface b;
  b.s1 = kV;
  b.s0 = kV;
  b.s0.a[8] -= 40;
  b.has0 = b.has1 = true;
  const double sf = recommended_s_f(kF);
  const Solution s1 = solve(b, 1, kF, 95, 10.3, sf);
  ASSERT_TRUE(s1.ok) << s1.error;
  EXPECT_NEAR(s1.p, 2.777603623, 1e-6);
  EXPECT_NEAR(s1.n, -3.819596830, 1e-6);
  const Solution s0 = solve(b, 0, kF, 95, 10.3, sf);
  EXPECT_TRUE(!s0.ok || std::hypot(s0.p - s1.p, s0.n - s1.n) > 1);

  b.has0 = false;
  const Solution none = solve(b, 0, kF, 95, 10.3, sf);
  expect_no_number(none);
  EXPECT_NE(none.error.find("no surface"), std::string::npos) << none.error;
}

TEST(Newton, BadScaleIsAnError) {
  EXPECT_FALSE(error_of([] { solve(kV, kF, 95, 10.3, 0); }).empty());
  EXPECT_FALSE(error_of([] { solve(kV, kF, 95, 10.3, NAN); }).empty());
  EXPECT_FALSE(error_of([] { recommended_s_f(surf({0, 0, 0, 0, 0, 0, 0, 0, 10})); }).empty());
}

// ---------------------------------------------------------------------------------------------
// Die

const char* kGoodDie = R"(# a die: measured sensor values
v_ro = 0.45            # ring supply, V
[ring]
cell = "sg13g2_inv_1"
stages = 19
f_mhz = 11.7789
[retention]
latch = "dfrbp2"       # dfrbp2 (master latch of sg13g2_dfrbp_2) or dlhq1
vdr_mv = 135.474
governing = 1          # the stored value that set V_DR: required (0 or 1)
)";

std::string bad_dir() { return std::string(ARCDELAY_SOURCE_DIR) + "/tests/cases/dies/bad"; }

std::string write_temp(const std::string& name, const std::string& text) {
  const fs::path d = fs::temp_directory_path() / ("arcdelay_fit_" + std::to_string(getpid()));
  fs::create_directories(d);
  const fs::path p = d / name;
  std::ofstream(p) << text;
  return p.string();
}

TEST(Die, GoodFileReads) {
  const std::string path = write_temp("good.toml", kGoodDie);
  const Die d = read_die(path);
  EXPECT_EQ(d.path, path);
  EXPECT_EQ(d.v_ro, 0.45);
  EXPECT_EQ(d.ring_cell, "sg13g2_inv_1");
  EXPECT_EQ(d.stages, 19);
  EXPECT_EQ(d.f_mhz, 11.7789);
  EXPECT_EQ(d.latch, "dfrbp2");
  EXPECT_EQ(d.vdr_mv, 135.474);
  EXPECT_EQ(d.governing, 1);
  fs::remove_all(fs::path(path).parent_path());
}

TEST(Die, EveryGarbledCaseFailsNamingFileAndLine) {
  // file -> (line, part of the message); line 0: no line is named.
  const std::map<std::string, std::pair<int, std::string>> expect = {
      {"missing_governing.toml", {7, "missing key [retention] governing"}},
      {"governing_2.toml", {10, "governing = 2 must be 0 or 1"}},
      {"governing_float.toml", {10, "governing must be an integer"}},
      {"stages_18.toml", {5, "stages = 18"}},
      {"string_number.toml", {6, "f_mhz must be a number"}},
      {"syntax_error.toml", {3, "TOML syntax"}},
      {"unknown_latch.toml", {8, "unknown retention sensor 'nokit_latch'"}},
      {"unknown_ring_cell.toml", {4, "cell \"nokit_inv_1\""}},
      {"negative_vdr.toml", {9, "vdr_mv = -135.474 must be positive"}},
      {"unknown_key.toml", {6, "unknown key [ring] f_MHz"}},
  };
  int seen = 0;
  for (const auto& e : fs::directory_iterator(bad_dir())) {
    const std::string path = e.path().string();
    const std::string name = e.path().filename().string();
    const std::string msg = error_of([&] { read_die(path); });
    ASSERT_FALSE(msg.empty()) << name << " was read";
    EXPECT_EQ(msg.rfind(path + ":", 0), 0u) << msg;
    auto it = expect.find(name);
    ASSERT_NE(it, expect.end()) << "no expectation for " << name;
    const auto& [line, part] = it->second;
    EXPECT_EQ(msg.rfind(path + ":" + std::to_string(line) + ": ", 0), 0u) << msg;
    EXPECT_NE(msg.find(part), std::string::npos) << msg;
    std::printf("%s\n", msg.c_str());
    ++seen;
  }
  EXPECT_EQ(seen, static_cast<int>(expect.size()));
}

TEST(Die, MissingFileFails) {
  const std::string path = bad_dir() + "/no_such_die.toml";
  EXPECT_EQ(error_of([&] { read_die(path); }).rfind(path + ": ", 0), 0u);
}

TEST(Die, ValueOutsideTheGridRangeFails) {
  const std::string path = write_temp("range.toml", kGoodDie);
  const Die d = read_die(path);
  EXPECT_NO_THROW(check_in_range(d, 10.0, 14.0, 100.0, 170.0));
  const std::string ef = error_of([&] { check_in_range(d, 12.0, 14.0, 100.0, 170.0); });
  EXPECT_EQ(ef.rfind(path + ": ", 0), 0u) << ef;
  EXPECT_NE(ef.find("F = 11.7789 MHz lies outside"), std::string::npos) << ef;
  const std::string ev = error_of([&] { check_in_range(d, 10.0, 14.0, 100.0, 130.0); });
  EXPECT_NE(ev.find("V_DR = 135.474 mV"), std::string::npos) << ev;
  fs::remove_all(fs::path(path).parent_path());
}

}  // namespace
