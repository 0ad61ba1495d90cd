// The step-halving study's choice: the largest bound whose value stays within 0.25 ps of the value
// at half of it, just inside and just past that limit, with a failed search and a garbled ladder.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include <fmt/format.h>

#include "char/characterise.h"
#include "char/steps.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/skeleton.h"
#include "spice/kit.h"

using namespace arcdelay::chr;

namespace {

const std::vector<double> kBounds = {0.375e-12, 0.75e-12, 1.5e-12, 3e-12, 6e-12, 12e-12, 24e-12};

std::vector<double> ps(const std::vector<double>& v) {
  std::vector<double> out;
  for (double x : v) out.push_back(x * 1e-12);
  return out;
}

}  // namespace

TEST(StepStudy, TheLargestBoundWithinAQuarterPicosecondOfItsHalf) {
  // 12 ps moves 0.25 ps from 6 ps: it holds; 24 ps moves 0.26 ps from 12 ps: it does not.
  auto c = choose_step_bound(kBounds, ps({96.0, 96.0, 96.25, 96.25, 96.25, 96.5, 96.76}), 0.25e-12);
  ASSERT_TRUE(c.ok) << c.why;
  EXPECT_DOUBLE_EQ(c.bound_s, 12e-12);
  // Moving the other way counts the same.
  c = choose_step_bound(kBounds, ps({96.0, 96.0, 95.75, 95.75, 95.75, 95.5, 95.24}), 0.25e-12);
  ASSERT_TRUE(c.ok) << c.why;
  EXPECT_DOUBLE_EQ(c.bound_s, 12e-12);
  // Every bound holds.
  c = choose_step_bound(kBounds, ps({96, 96, 96, 96, 96, 96, 96}), 0.25e-12);
  EXPECT_DOUBLE_EQ(c.bound_s, 24e-12);
  // A bound below that moved too far stops the ladder, whatever holds above it.
  c = choose_step_bound(kBounds, ps({96.0, 96.0, 96.5, 96.5, 96.5, 96.5, 96.5}), 0.25e-12);
  ASSERT_TRUE(c.ok) << c.why;
  EXPECT_DOUBLE_EQ(c.bound_s, 0.75e-12);
  // Not even the second bound holds: no choice.
  c = choose_step_bound(kBounds, ps({96.0, 96.5, 96.5, 96.5, 96.5, 96.5, 96.5}), 0.25e-12);
  EXPECT_FALSE(c.ok);
  EXPECT_NE(c.why.find("at 0.75 ps the value moves 0.500 ps from that at 0.375 ps"), std::string::npos) << c.why;
}

TEST(StepStudy, AFailedSearchOrAGarbledLadderFails) {
  auto c = choose_step_bound(kBounds, ps({96.0, 96.0, 96.0, NAN, 96.0, 96.0, 96.0}), 0.25e-12);
  ASSERT_TRUE(c.ok);
  EXPECT_DOUBLE_EQ(c.bound_s, 1.5e-12);  // the ladder ends below the failed search
  c = choose_step_bound(kBounds, ps({NAN, 96.0, 96.0, 96.0, 96.0, 96.0, 96.0}), 0.25e-12);
  EXPECT_FALSE(c.ok);
  EXPECT_NE(c.why.find("the search failed at 0.375 ps"), std::string::npos) << c.why;
  c = choose_step_bound({0.375e-12, 0.75e-12, 1.6e-12}, ps({96, 96, 96}), 0.25e-12);
  EXPECT_FALSE(c.ok);
  EXPECT_NE(c.why.find("is not twice"), std::string::npos) << c.why;
  EXPECT_FALSE(choose_step_bound(kBounds, ps({96, 96}), 0.25e-12).ok);
  EXPECT_FALSE(choose_step_bound({0.375e-12}, ps({96}), 0.25e-12).ok);
}

TEST(StepStudy, OnePointOfEveryClass) {
  const auto cases = step_study_cases(2, 1);
  std::set<std::string> classes;
  for (const auto& c : cases) {
    EXPECT_TRUE(classes.insert(c.cls).second) << c.cls;
    EXPECT_EQ(c.i, 2);
    EXPECT_EQ(c.j, c.cls.find("pulse") != std::string::npos ? 0 : 1) << c.cls;
    const bool async = c.cls.find("recovery") != std::string::npos || c.cls.find("removal") != std::string::npos;
    const std::string history = async                      ? "op"
                                : c.cls == "flip-flop/hold"  ? "keep"
                                : c.cls == "flip-flop/setup" ? "held"
                                                             : "";
    EXPECT_EQ(c.history, history) << c.cls;
  }
  EXPECT_EQ(classes.size(), 13u);
  const auto b = step_study_bounds();
  ASSERT_EQ(b.size(), 7u);
  EXPECT_DOUBLE_EQ(b.front(), 0.375e-12);
  EXPECT_DOUBLE_EQ(b.back(), 24e-12);
}

// Every case names a group, table, side state and history the cell's plan holds: each is one job
// of one point, at the corner points the study runs.
TEST(StepStudy, EveryCaseIsOnePointOfItsCell) {
  const auto kit = arcdelay::spice::kit_paths();
  const auto hdr = arcdelay::liberty::read_header(kit.typ_liberty);
  const auto lib = arcdelay::spice::read_subckts(kit.stdcell_spice);
  const ConstraintSettings s;
  for (const auto& [i, j] : std::vector<std::pair<int, int>>{{0, 0}, {3, 3}, {3, 0}})
    for (const auto& c : step_study_cases(i, j)) {
      const auto sk = arcdelay::liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + c.cell + ".lib");
      CharOptions o;
      o.arcs = {c.arc};
      o.constraint_table[c.arc] = c.table;
      o.cpoints = {{c.i, c.j}};
      o.side_states = {c.side};
      o.histories = {c.history};
      o.constraint_step_s = 3e-12;
      const auto jobs = constraint_jobs(sk, hdr, lib.at(c.cell).ports, arcdelay::spice::flatten_cell(lib, c.cell),
                                        plan_constraints(sk), o, s);
      ASSERT_EQ(jobs.size(), 1u) << c.cls << " at (" << i << ", " << j << ")";
      ASSERT_EQ(jobs[0].pts.size(), 1u) << c.cls;
      EXPECT_EQ(jobs[0].table, c.table);
      EXPECT_EQ(jobs[0].side, c.side);
      EXPECT_EQ(jobs[0].history, c.history);
      const auto& pt = jobs[0].pts[0];
      const double tmax = tmax_off_grid(3e-12, {pt.tt_c, pt.tt_r, 50e-12, 400e-12});
      EXPECT_NE(jobs[0].job.deck.find(fmt::format("step bound {:.4f} ps", tmax * 1e12)), std::string::npos) << c.cls;
    }
}

// Every constraint of the committed skeletons has its class's bound from the study.
TEST(StepStudy, EveryConstraintOfTheSkeletonsHasItsClassBound) {
  std::map<std::string, double> seen;
  for (const char* cell : {"sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_lgcp_1", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1"})
    for (const auto& p : plan_constraints(
             arcdelay::liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + cell + ".lib")))
      seen[bench_family(p) + "/" + p.kind] = class_step_bound(p);
  EXPECT_EQ(seen.size(), 13u);
  EXPECT_DOUBLE_EQ(seen.at("flip-flop/recovery"), 1.5e-12);
  EXPECT_DOUBLE_EQ(seen.at("latch/setup"), 3e-12);
  EXPECT_DOUBLE_EQ(seen.at("clock gate/pulse"), 24e-12);
}

// A point stopped by "Timestep too small" is planned again alone, at half its step bound: the
// class bound when its job had none, else the job's. Other errors are not retried, and a point
// the job does not hold fails.
TEST(ConstraintRetry, AStoppedPointIsPlannedAloneAtHalfItsStepBound) {
  EXPECT_TRUE(stopped_by_timestep(
      "run/x: point 1_2: ngspice error at line 1852 'doAnalyses: TRAN:  Timestep too small; time = 1.1e-09'"));
  EXPECT_TRUE(stopped_by_timestep("TIMESTEP TOO SMALL"));
  EXPECT_FALSE(stopped_by_timestep("run/x: point 1_2: ngspice error at line 9 'Error: measure qe find(AT) : out of interval'"));
  EXPECT_FALSE(stopped_by_timestep("run/x: point 1_2: no result"));
  EXPECT_FALSE(stopped_by_timestep(""));

  const auto kit = arcdelay::spice::kit_paths();
  const auto hdr = arcdelay::liberty::read_header(kit.typ_liberty);
  const auto lib = arcdelay::spice::read_subckts(kit.stdcell_spice);
  const std::string cell = "sg13g2_dllrq_1";
  const auto sk = arcdelay::liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + cell + ".lib");
  const auto plans = plan_constraints(sk);
  const auto plan = std::find_if(plans.begin(), plans.end(), [](const ConstraintPlan& p) { return p.kind == "recovery"; });
  ASSERT_NE(plan, plans.end());
  const ConstraintSettings s;
  CharOptions o;
  o.arcs = {plan->key.str()};
  o.rows.push_back(1);
  const auto ports = lib.at(cell).ports;
  const auto devices = arcdelay::spice::flatten_cell(lib, cell);
  const auto jobs = constraint_jobs(sk, hdr, ports, devices, {*plan}, o, s);
  ASSERT_GE(jobs.size(), 2u);
  const auto& cj = jobs.back();  // the last side state, the write history
  ASSERT_GE(cj.pts.size(), 3u);
  EXPECT_EQ(cj.history, "write");

  const auto r = retry_options(o, cj, 2, *plan);
  EXPECT_DOUBLE_EQ(r.constraint_step_s, class_step_bound(*plan) / 2);
  const auto again = constraint_jobs(sk, hdr, ports, devices, {*plan}, r, s);
  ASSERT_EQ(again.size(), 1u);
  ASSERT_EQ(again[0].pts.size(), 1u);
  EXPECT_EQ(again[0].pts[0].spec.id, cj.pts[2].spec.id);
  EXPECT_EQ(again[0].ij[0], cj.ij[2]);
  EXPECT_EQ(again[0].table, cj.table);
  EXPECT_EQ(again[0].side, cj.side);
  EXPECT_EQ(again[0].history, cj.history);
  EXPECT_DOUBLE_EQ(again[0].pts[0].step_s, class_step_bound(*plan) / 2);
  EXPECT_FALSE(again[0].pts[0].spec.seeded);

  // A job that had its own bound is halved from it.
  CharOptions o2 = o;
  o2.constraint_step_s = 2e-12;
  const auto jobs2 = constraint_jobs(sk, hdr, ports, devices, {*plan}, o2, s);
  EXPECT_DOUBLE_EQ(retry_options(o2, jobs2.back(), 0, *plan).constraint_step_s, 1e-12);
  EXPECT_THROW(retry_options(o, cj, cj.pts.size(), *plan), arcdelay::Error);
}

// With --arc, a part missing from the store counts as not built only where it was asked for: an
// arc ("ARC: why") and a constraint group ("ARC TABLE ... (constraint left out)") alike.
TEST(CharacteriseRecord, AMissingPartCountsWhereItWasAsked) {
  const std::string group = "sg13g2_sdfbbp_1/D/CLK/setup_rising/!SCE&RESET_B&SET_B";
  const std::string failed = group + " rise_constraint point (index_1[1], index_2[2]): ngspice error (constraint left out)";
  EXPECT_TRUE(missing_part_asked(failed, {group}));
  EXPECT_TRUE(missing_part_asked(failed, {}));
  EXPECT_FALSE(missing_part_asked(failed, {"sg13g2_sdfbbp_1/D/CLK/hold_rising/!SCE&RESET_B&SET_B"}));
  EXPECT_FALSE(missing_part_asked(failed, {"sg13g2_sdfbbp_1/D/CLK/setup_rising"}));
  EXPECT_TRUE(missing_part_asked("sg13g2_inv_1/Y/A/combinational: no table", {"sg13g2_inv_1/Y/A/combinational"}));
  EXPECT_FALSE(missing_part_asked("sg13g2_inv_1/Y/A/combinational: no table", {"sg13g2_dlhq_1/Q/D/combinational"}));
  EXPECT_TRUE(missing_part_asked("sg13g2_inv_1/A/capacitance: no point", {"sg13g2_dlhq_1/Q/D/combinational"}));
}
