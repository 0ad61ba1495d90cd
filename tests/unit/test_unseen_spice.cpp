// The twin netlist in a constraint bench: sg13g2_dlhq_1 D setup_falling (rise_constraint) at the
// grid's first slews, searched on a narrow bracket of the characteriser's own 0.25 ps lattice.
#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>

#include "char/constraint.h"
#include "liberty/skeleton.h"
#include "spice/deck.h"
#include "spice/kit.h"

using namespace arcdelay;
using namespace arcdelay::chr;

namespace {

const std::string kCell = "sg13g2_dlhq_1";

// The search between 80 and 112 ps (k = 320 ... 448), its clean end the reference.
ConstraintPoint narrow_point(const ConstraintPlan& plan) {
  ConstraintPoint pt;
  pt.spec = plan_search(plan, 0.0186e-9, 0.0186e-9, ConstraintSettings{});
  pt.spec.id = "0_0";
  pt.spec.k_min = pt.spec.k_lo = 320;
  pt.spec.k_max = pt.spec.k_hi = pt.spec.k_ref = 448;
  return pt;
}

struct SetupBench {
  std::map<std::string, spice::Subckt> lib = spice::read_subckts(spice::kit_paths().stdcell_spice);
  std::vector<spice::Mos> devices = spice::flatten_cell(lib, kCell);
  ConstraintPlan plan =
      plan_constraints(liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + kCell + ".lib")).at(0);

  // The kit's cell with DELVTO at `kit_shift`, or the twin at `twin_shift` with no alter.
  spice::Job job(const std::string& id, bool twin, const spice::Shift& shift) const {
    ConstraintBench b;
    b.title = "twin test " + id;
    b.cell = kCell;
    b.ports = lib.at(kCell).ports;
    b.inputs = {"D", "GATE"};
    b.outputs = {"Q"};
    b.devices = devices;
    b.plan = plan;
    b.edge_rise = true;
    b.side = plan.side_states.at(0);
    if (twin) b.netlist = spice::twin_subckt(lib.at(kCell), devices, shift);
    else b.shift = shift;
    // The typ library holds 96.0 ps here; 80 to 112 ps on the characteriser's 0.25 ps grid.
    ConstraintPoint pt = narrow_point(plan);
    pt.tt_c = pt.tt_r = 0.0186e-9 / 0.6;
    pt.load_f = 1e-15;
    std::vector<ConstraintPoint> pts = {pt};
    auto j = make_constraint_job(id, b, pts, ConstraintSettings{});
    points[id] = pts[0].spec;
    return j;
  }

  double value(const std::vector<spice::JobResult>& runs, const std::string& id) const {
    for (const auto& r : runs)
      if (r.id == id) {
        const auto& pr = r.points.at(0);
        EXPECT_TRUE(pr.ok) << id << ": " << pr.error;
        if (!pr.ok) return NAN;
        SearchSpec spec = points.at(id);
        std::vector<TrialRecord> trials;
        EXPECT_EQ(read_search(pr.values, &spec, &trials), "");
        const auto s = decide_search(spec, trials, 1.2, ConstraintSettings{});
        EXPECT_TRUE(s.ok) << id << ": " << s.error;
        return s.ok ? s.value_s : NAN;
      }
    ADD_FAILURE() << "no run " << id;
    return NAN;
  }

  mutable std::map<std::string, SearchSpec> points;
};

}  // namespace

// Measured: 96.500 ps both ways.
TEST(UnseenSpice, TwinAtZeroOffsetsAgreesWithTheKitCell) {
  const SetupBench s;
  const auto runs = spice::run_jobs({s.job("kit", false, {}), s.job("twin", true, {})},
                                    arcdelay::testing::test_run_options("unseen", "zero"));
  const double kit = s.value(runs, "kit"), twin = s.value(runs, "twin");
  std::printf("[ figures  ] dlhq_1 setup at (0.0186, 0.0186) ns: kit cell %.3f ps, twin at zero %.3f ps\n",
              kit * 1e12, twin * 1e12);
  EXPECT_LE(std::fabs(kit - twin), 0.25e-12);
}

// Measured: 96.500 ps at zero offsets, 98.250 ps at (+20, -20) mV both by DELVTO and on the twin.
// The offsets differ in sign, so a DELVTO writer that swapped them would miss here too.
TEST(UnseenSpice, TwinAtAnOffsetMovesTheValueAsDelvtoDoes) {
  const SetupBench s;
  const spice::Shift shift{0.020, -0.020};
  const auto runs = spice::run_jobs({s.job("zero", false, {}), s.job("delvto", false, shift), s.job("twin", true, shift)},
                                    arcdelay::testing::test_run_options("unseen", "offset"));
  const double zero = s.value(runs, "zero"), delvto = s.value(runs, "delvto"), twin = s.value(runs, "twin");
  std::printf("[ figures  ] dlhq_1 setup at (0.0186, 0.0186) ns: zero offsets %.3f ps; at (+20, -20) mV "
              "DELVTO %.3f ps, twin %.3f ps\n", zero * 1e12, delvto * 1e12, twin * 1e12);
  EXPECT_GT(std::fabs(delvto - zero), 1e-12);
  EXPECT_GT((delvto - zero) * (twin - zero), 0);
  EXPECT_LE(std::fabs(delvto - twin), 0.5e-12);
}

TEST(TwinBench, HasNoAlterAndRefusesAShift) {
  const SetupBench s;
  const auto twin = s.job("twin", true, {0.020, -0.020});
  EXPECT_EQ(twin.deck.find(".include sg13g2_stdcell.spice"), std::string::npos);
  EXPECT_EQ(twin.deck.find("delvto"), std::string::npos);
  EXPECT_NE(twin.deck.find("Vtw_"), std::string::npos);
  const auto kit = s.job("kit", false, {0.020, -0.020});
  EXPECT_NE(kit.deck.find(".include sg13g2_stdcell.spice"), std::string::npos);
  EXPECT_NE(kit.deck.find("[delvto] = 0.02"), std::string::npos);

  ConstraintBench b;
  b.cell = kCell;
  b.ports = s.lib.at(kCell).ports;
  b.inputs = {"D", "GATE"};
  b.outputs = {"Q"};
  b.devices = s.devices;
  b.plan = s.plan;
  b.side = s.plan.side_states.at(0);
  b.netlist = spice::twin_subckt(s.lib.at(kCell), s.devices, {});
  b.shift = {0.020, 0};
  ConstraintPoint pt = narrow_point(s.plan);
  pt.tt_c = pt.tt_r = 0.031e-9;
  pt.load_f = 1e-15;
  std::vector<ConstraintPoint> pts = {pt};
  EXPECT_NE(arcdelay::testing::error_of([&] { make_constraint_job("x", b, pts, ConstraintSettings{}); })
                .find("takes no DELVTO shift"),
            std::string::npos);
}
