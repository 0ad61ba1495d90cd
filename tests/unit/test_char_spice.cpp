// Constraint bench and capacitance against ngspice: one setup point of dlhq_1 at typ searched
// inside one session, two ramps that start together, and dllrq_1's D capacitance as written
// against a fixed driver.
#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <fstream>
#include <iterator>

#include <fmt/format.h>

#include "char/capcheck.h"
#include "char/characterise.h"
#include "char/constraint.h"
#include "liberty/header.h"
#include "liberty/skeleton.h"
#include "spice/kit.h"

using namespace arcdelay;
using namespace arcdelay::chr;

// One point of sg13g2_dlhq_1's D setup_falling (rise_constraint) at the grid's first slews,
// typ, zero offsets: the bracket is proved, the value lies in it, the search takes at most
// 12 steps, and its trials are ordered.
TEST(ConstraintSpice, OneSetupPointOfDlhqLiesInItsProvedBracket) {
  const std::string cell = "sg13g2_dlhq_1";
  const auto sk = liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + cell + ".lib");
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  const auto plans = plan_constraints(sk);
  ASSERT_EQ(plans.at(0).key.timing_type, "setup_falling");
  const ConstraintSettings s;
  ConstraintBench b;
  b.title = "test setup point";
  b.cell = cell;
  b.ports = lib.at(cell).ports;
  b.inputs = {"D", "GATE"};
  b.outputs = {"Q"};
  b.devices = spice::flatten_cell(lib, cell);
  b.plan = plans[0];
  b.edge_rise = true;
  b.side = plans[0].side_states.at(0);
  const double slew = 0.0186e-9;
  ConstraintPoint pt;
  pt.spec = plan_search(b.plan, slew, slew, s);
  pt.spec.id = "0_0";
  pt.tt_c = pt.tt_r = slew / 0.6;
  pt.load_f = 1e-15;
  std::vector<ConstraintPoint> pts = {pt};
  const auto job = make_constraint_job("setup-point", b, pts, s);
  const auto res = spice::run_jobs({job}, arcdelay::testing::test_run_options("constraint", "setup"));
  ASSERT_EQ(res.at(0).points.size(), 1u);
  const auto& pr = res[0].points[0];
  ASSERT_TRUE(pr.ok) << pr.error;
  std::vector<TrialRecord> trials;
  SearchSpec spec = pts[0].spec;
  ASSERT_EQ(read_search(pr.values, &spec, &trials), "");
  const auto r = decide_search(spec, trials, 1.2, s);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_LE(r.steps, 12);
  EXPECT_LE(r.transients, 14);
  EXPECT_GT(r.value_s, spec.sep(spec.k_min));
  EXPECT_LE(r.value_s, spec.sep(spec.k_max));
  EXPECT_TRUE(r.resolved) << r.width_s;
  EXPECT_GT(r.ref_delay_s, 0);
  std::printf("dlhq_1 D setup_falling rise at (0.0186, 0.0186) ns: %.3f ps, bracket %.3f ... %.3f ps, "
              "final width %.3f ps, %d transients, D->Q reference %.3f ps, ngspice CPU %.1f s\n",
              r.value_s * 1e12, spec.sep(spec.k_min) * 1e12, spec.sep(spec.k_max) * 1e12, r.width_s * 1e12, r.transients,
              r.ref_delay_s * 1e12, res[0].cpu_seconds);
}

// The trial of sg13g2_sdfbbp_1 D setup_rising at die_a that stopped with "Timestep too small":
// T_c = 93.33 ps, T_r = 283.33 ps and sep = 380 x 0.25 ps = (T_r - T_c)/2, so both ramps start at
// tc - T_r/2 in exact arithmetic, with tc as the deck prints it (6 digits). Two inverters stand for
// the cell. With the times as written (no 1 fs grid) the run fails: the first case shows the
// failure is the deck's, the second that pwl_source's times run.
TEST(ConstraintSpice, RampsThatStartTogetherRunOnTheFemtosecondGrid) {
  const auto kit = spice::kit_paths();
  auto deck = [](bool grid) {
    const std::vector<std::pair<std::string, std::string>> clk = {{"{tc-ttr/2}", "0"}, {"{tc+ttr/2}", "{vdd}"}},
                                                           d = {{"{tc-sep-ttc/2}", "0"}, {"{tc-sep+ttc/2}", "{vdd}"}};
    auto raw = [](const std::string& n, const std::vector<std::pair<std::string, std::string>>& pts) {
      std::string s = "V" + n + " " + n + " 0 pwl(0 0";
      for (const auto& [t, l] : pts) s += " " + t + " " + l;
      return s + ")\n";
    };
    return fmt::format(
        "* two ramps that start together\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n.temp 25\n"
        ".option reltol=1e-4 method=gear\n.param vdd=1.2\n"
        ".param ttc=9.33333333e-11 ttr=2.83333333e-10 tc=1.24167e-09 ds=2.5e-13 k=380\n.param sep={{k*ds}}\n"
        "Vdd VDD 0 {{vdd}}\nVss VSS 0 0\n{}{}x1 y1 clk VDD VSS sg13g2_inv_1\nx2 y2 d VDD VSS sg13g2_inv_1\n"
        ".control\nset num_threads=1\necho \"@@ point p\"\ntran 3e-12 2e-9 0 3e-12\n"
        "meas tran dy trig v(clk) val=0.6 rise=1 targ v(y1) val=0.6 fall=1\necho \"@ p dy $&dy\"\n.endc\n.end\n",
        grid ? pwl_source("clk", "clk", "0", false, clk) : raw("clk", clk),
        grid ? pwl_source("d", "d", "0", false, d) : raw("d", d));
  };
  const std::vector<spice::PointSpec> spec = {{"p", {"dy"}}};
  const auto res = spice::run_jobs({{"raw", deck(false), spec}, {"grid", deck(true), spec}},
                                   arcdelay::testing::test_run_options("constraint", "ramps"));
  ASSERT_EQ(res.size(), 2u);
  ASSERT_EQ(res[0].points.size(), 1u);
  EXPECT_FALSE(res[0].points[0].ok);
  std::ifstream raw_out(res[0].run_dir + "/ngspice.out");
  const std::string raw_text((std::istreambuf_iterator<char>(raw_out)), std::istreambuf_iterator<char>());
  EXPECT_NE(raw_text.find("Timestep too small"), std::string::npos) << res[0].points[0].error;
  ASSERT_EQ(res[1].points.size(), 1u);
  ASSERT_TRUE(res[1].points[0].ok) << res[1].points[0].error;
  EXPECT_GT(res[1].points[0].values.at("dy"), 5e-12);
  EXPECT_LT(res[1].points[0].values.at("dy"), 200e-12);
}

TEST(CapCompare, InterpolationIsLinearAndRefusesOutsideTheSweep) {
  const std::vector<double> c = {1e-15, 2e-15, 4e-15}, d = {10e-12, 20e-12, 30e-12};
  EXPECT_NEAR(interpolate_cap(c, d, 15e-12), 1.5e-15, 1e-24);
  EXPECT_NEAR(interpolate_cap(c, d, 25e-12), 3e-15, 1e-24);
  EXPECT_TRUE(std::isnan(interpolate_cap(c, d, 9.9e-12)));
  EXPECT_TRUE(std::isnan(interpolate_cap(c, d, 30.1e-12)));
  EXPECT_TRUE(std::isnan(interpolate_cap(c, {10e-12, 9e-12, 30e-12}, 15e-12)));  // not ascending
}

// dllrq_1's D as the characteriser writes it (its capacitance benches alone, the value read
// from its store by the table builder) against the time a constant current takes to move the
// pin over the full swing (the same quantity by another kind of run): within 10 %, which
// catches a factor of 2 either way (a swapped edge, a charge counted twice or half, a swing
// halved). The store takes the largest over four side states, which differ by under 0.1 % for
// this pin, so one side state of the fixed driver stands for it. The 50 % delay through a
// resistor sees only the lower half of the swing, where the gate's capacitance is smaller: it
// lies below the written value, and above half of it.
TEST(CapCompare, DllrqDChargeOverSwingAgreesWithAFixedDriver) {
  const std::string cell = "sg13g2_dllrq_1";
  auto sk = liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + cell + ".lib");
  for (auto& p : sk.pins) p.timings.clear();
  const auto hdr = liberty::read_header(liberty::kit_typical_library());
  const auto ro = arcdelay::testing::test_run_options("capcompare", "dllrq");
  CharOptions opt;
  opt.workers = ro.workers;
  opt.build_dir = ro.run_root;
  opt.constraints = false;
  opt.progress = false;
  std::vector<std::string> missing;
  const auto cd = cell_data_from_store(characterise_cell(sk, hdr, spice::kit_paths(), opt), hdr, &missing);
  ASSERT_TRUE(missing.empty()) << missing.front();
  const double written_f = cd.pin_cap_pf.at("D") * 1e-12;

  const auto r = compare_pin_capacitance(cell, "D", {{"GATE_N", false}, {"RESET_B", true}}, CapCompareSettings{}, ro);
  ASSERT_TRUE(r.ok) << r.error;
  const double ir = r.c_current_rise_f / written_f, ifa = r.c_current_fall_f / written_f;
  const double rr = r.c_delay_rise_f / written_f, rf = r.c_delay_fall_f / written_f;
  std::printf("dllrq_1 D: written %.4f fF; (GATE_N = 0, RESET_B = 1) "
              "2 uA to the far rail %.2f / %.2f ps = %.4f / %.4f fF (ratio %.3f / %.3f); "
              "20 kOhm to 50 %% %.3f / %.3f ps = %.4f / %.4f fF (ratio %.3f / %.3f); "
              "%d transients, ngspice CPU %.1f s\n",
              written_f * 1e15, r.t_cur_rise_s * 1e12, r.t_cur_fall_s * 1e12, r.c_current_rise_f * 1e15,
              r.c_current_fall_f * 1e15, ir, ifa, r.t_pin_rise_s * 1e12, r.t_pin_fall_s * 1e12,
              r.c_delay_rise_f * 1e15, r.c_delay_fall_f * 1e15, rr, rf, r.transients, r.cpu_s);
  EXPECT_GT(ir, 0.9);
  EXPECT_LT(ir, 1.1);
  EXPECT_GT(ifa, 0.9);
  EXPECT_LT(ifa, 1.1);
  EXPECT_GT(rr, 0.5);
  EXPECT_LT(rr, 1.0);
  EXPECT_GT(rf, 0.5);
  EXPECT_LT(rf, 1.0);
}
