// The held-out inversion gate (architecture §5.4) on planted copies of grid data: a point whose
// error is just over 1 mV makes the gate fail, one just under does not; a failed sensor counts
// as a miss; the worst error is taken in both orders.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <unistd.h>

#include "common/error.h"
#include "fit/gate.h"
#include "sense/grid.h"

using namespace arcdelay;

namespace {

// Smooth sensor surfaces of the size the grid shows at V_RO = 0.45 V (reports/ring-supply.md):
// F falls with both shifts, V_DR falls with p and rises with n.
double F(double p, double n) { return 11.78 - 0.0907 * p - 0.154 * n + 6e-4 * p * p + 8e-4 * n * n + 3e-4 * p * n; }
double V(double p, double n) { return 135.47 - 0.716 * p + 0.804 * n + 1e-3 * p * p - 5e-4 * n * n + 2e-4 * p * n; }

std::vector<sense::GridRow> synthetic_grid() {
  std::vector<sense::GridRow> rows;
  for (const auto& pt : sense::grid_points()) {
    sense::GridRow r;
    r.pt = pt;
    r.ring_ok = true;
    r.v_ro_v = 0.45;
    r.f_mhz = F(pt.p_mv, pt.n_mv);
    for (auto& l : r.latch) {
      l.ok = true;
      l.cens[0] = true;
      l.vdr_mv[1] = V(pt.p_mv, pt.n_mv);
      l.vdr_max_mv = l.vdr_mv[1];
      l.governing = 1;
    }
    rows.push_back(r);
  }
  return rows;
}

// Plants at held-out point `id` the sensor values of the offset (p + dp, n).
void plant(std::vector<sense::GridRow>& rows, const std::string& id, double dp) {
  for (auto& r : rows)
    if (r.pt.id() == id) {
      r.f_mhz = F(r.pt.p_mv + dp, r.pt.n_mv);
      r.latch[0].vdr_mv[1] = r.latch[0].vdr_max_mv = V(r.pt.p_mv + dp, r.pt.n_mv);
    }
}

}  // namespace

TEST(Gate, CleanDataPasses) {
  const auto g = fit::heldout_gate(synthetic_grid());
  EXPECT_TRUE(g.pass);
  EXPECT_EQ(g.points, 56);
  EXPECT_EQ(g.misses, 0);
  EXPECT_LT(g.worst_mv, 1e-6);
}

TEST(Gate, ErrorJustOverOneMillivoltFails) {
  auto rows = synthetic_grid();
  plant(rows, "p+05n-15", 1.02);
  const auto g = fit::heldout_gate(rows);
  EXPECT_FALSE(g.pass);
  EXPECT_EQ(g.misses, 1);
  EXPECT_EQ(g.worst_id, "p+05n-15");
  EXPECT_NEAR(g.worst_mv, 1.02, 1e-6);
}

TEST(Gate, ErrorJustUnderOneMillivoltPasses) {
  auto rows = synthetic_grid();
  plant(rows, "p+05n-15", 0.98);
  const auto g = fit::heldout_gate(rows);
  EXPECT_TRUE(g.pass);
  EXPECT_NEAR(g.worst_mv, 0.98, 1e-6);
}

TEST(Gate, WorstErrorInBothOrders) {
  auto a = synthetic_grid();
  plant(a, "p-15n+05", 0.5);
  plant(a, "p+15n-05", -0.7);
  auto b = synthetic_grid();
  plant(b, "p-15n+05", -0.7);
  plant(b, "p+15n-05", 0.5);
  const auto ga = fit::heldout_gate(a), gb = fit::heldout_gate(b);
  EXPECT_EQ(ga.worst_id, "p+15n-05");
  EXPECT_EQ(gb.worst_id, "p-15n+05");
  EXPECT_NEAR(ga.worst_mv, 0.7, 1e-6);
  EXPECT_NEAR(gb.worst_mv, 0.7, 1e-6);
}

TEST(Gate, FailedSensorIsAMissNotLeftOut) {
  auto rows = synthetic_grid();
  for (auto& r : rows)
    if (r.pt.id() == "p-05n+15") {
      r.latch[0].ok = false;
      r.latch[0].error = "bracket not proved";
    }
  const auto g = fit::heldout_gate(rows);
  EXPECT_FALSE(g.pass);
  EXPECT_EQ(g.points, 56);
  EXPECT_EQ(g.misses, 1);
}

// A planted copy of the committed grid: the real data, with one held-out row moved by the
// fitted surfaces' own values 1.05 mV away in p. The gate names that point.
TEST(Gate, PlantedCopyOfTheCommittedGridFails) {
  const std::string committed = std::string(ARCDELAY_SOURCE_DIR) + "/reports/sensor-grid.csv";
  auto rows = sense::read_grid_csv(committed);
  const auto pf = fit::fit_pair(rows, "dfrbp2", false);
  const auto before = fit::heldout_gate(rows);
  for (auto& r : rows)
    if (r.pt.id() == "p+05n-15") {
      const double p = r.pt.p_mv + 1.05, n = r.pt.n_mv;
      r.f_mhz = pf.f.s.eval(p, n);
      r.latch[0].vdr_max_mv = pf.v.s.eval(p, n);
    }
  const auto after = fit::heldout_gate(rows);
  EXPECT_FALSE(after.pass);
  bool named = false;
  for (const auto& i : after.inversions)
    if (i.id == "p+05n-15") {
      named = i.miss;
      EXPECT_NEAR(i.err_p, 1.05, 1e-6);
    }
  EXPECT_TRUE(named);
  EXPECT_EQ(after.misses, before.misses + 1);
}

namespace {

// A die of the default pair at the offset (p, n) of the synthetic surfaces.
fit::Die synthetic_die(double p, double n) {
  fit::Die d;
  d.path = "synthetic.toml";
  d.v_ro = 0.45;
  d.ring_cell = "sg13g2_inv_1";
  d.stages = 19;
  d.f_mhz = F(p, n);
  d.latch = "dfrbp2";
  d.vdr_mv = V(p, n);
  d.governing = 1;
  return d;
}

std::string check_error(const fit::Die& d, const std::vector<sense::GridRow>& rows) {
  try {
    fit::check_die(d, rows);
  } catch (const Error& e) {
    return e.what();
  }
  return "";
}

}  // namespace

// One set of die checks (architecture §5.5): each check just past its limit fails, naming the
// file; a die that passes them all locates to its offset.
TEST(CheckDie, EachCheckFailsJustPastItsLimit) {
  const auto rows = synthetic_grid();
  const auto good = synthetic_die(7.3, -12.1);
  EXPECT_EQ(check_error(good, rows), "");
  const auto sol = fit::locate_die(fit::check_die(good, rows), good);
  ASSERT_TRUE(sol.ok) << sol.error;
  EXPECT_NEAR(sol.p, 7.3, 1e-4);
  EXPECT_NEAR(sol.n, -12.1, 1e-4);

  auto d = good;
  d.v_ro = 0.45 + 2e-9;  // just past the supply's 1e-9 V
  EXPECT_NE(check_error(d, rows).find("V_RO"), std::string::npos);
  d = good;
  d.governing = 0;
  EXPECT_NE(check_error(d, rows).find("governed by stored 0"), std::string::npos);
  d = good;
  d.f_mhz = F(-20, -20) * 1.0001;  // just above the grid's largest F
  EXPECT_NE(check_error(d, rows).find("outside the grid's range"), std::string::npos);
  d = good;
  d.f_mhz = F(-20, -20);  // the largest F itself is inside
  d.vdr_mv = V(-20, -20);
  EXPECT_EQ(check_error(d, rows), "");
  EXPECT_NE(check_error(d = [&] { auto x = good; x.v_ro = 0.40; return x; }(), rows).find("synthetic.toml:"),
            std::string::npos);  // the message names the file
}

// A pair whose held-out gate misses one point is not calibrated: the die is refused, naming
// the pair and its result; the same grid just under the bound passes.
TEST(CheckDie, UncalibratedPairIsRefusedNamingItsHeldOutResult) {
  auto rows = synthetic_grid();
  plant(rows, "p+05n-15", 1.02);
  const auto e = check_error(synthetic_die(7.3, -12.1), rows);
  EXPECT_NE(e.find("synthetic.toml"), std::string::npos) << e;
  EXPECT_NE(e.find("dfrbp2 and ring is not calibrated"), std::string::npos) << e;
  EXPECT_NE(e.find("misses 1 of 56 points, largest error 1.020 mV at p+05n-15"), std::string::npos) << e;
  rows = synthetic_grid();
  plant(rows, "p+05n-15", 0.98);
  EXPECT_EQ(check_error(synthetic_die(7.3, -12.1), rows), "");
}
