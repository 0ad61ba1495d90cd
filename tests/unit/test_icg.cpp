// Clock gates without ngspice: the enable latch's transparent level read from the
// statetable for both the statetable and the benches, the ICG criteria just inside and just past
// their limits, the side states by the Boolean difference of the statetable for every constraint,
// the largest side state in both orders, garbled statetables, the CLK->GCLK plan, and the
// committed library read back as a store (--from-lib).
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "char/characterise.h"
#include "char/constraint.h"
#include "char/icg.h"
#include "char/logic.h"
#include "common/error.h"
#include "liberty/header.h"
#include "liberty/read_tables.h"
#include "liberty/skeleton.h"
#include "liberty/writer.h"
#include "spice/kit.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::chr;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

constexpr double kVdd = 1.2;
const ConstraintSettings kS;

std::string cell_file(const std::string& c) { return std::string(ARCDELAY_SOURCE_DIR) + "/cells/" + c + ".lib"; }

std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// A skeleton read from text (a changed copy of a committed one).
liberty::Skeleton skeleton_of(const std::string& text, const std::string& tag) {
  const fs::path dir = fs::temp_directory_path() / ("arcdelay-icg-" + std::to_string(::getpid()));
  fs::create_directories(dir);
  const fs::path f = dir / (tag + ".lib");
  std::ofstream(f) << text;
  auto sk = liberty::read_skeleton(f.string());
  fs::remove(f);
  return sk;
}

std::string replaced(std::string s, const std::string& from, const std::string& to) {
  const size_t at = s.find(from);
  if (at == std::string::npos) throw Error("test: '" + from + "' not in the text");
  return s.replace(at, from.size(), to);
}

// The lgcp_1 skeleton with the statetable's CLK column turned over: its enable latch transparent
// while CLK is high, GCLK = !CLK * int_GATE, and the constraints to CLK falling.
std::string lgcp_transparent_high() {
  std::string t = read_text(cell_file("sg13g2_lgcp_1"));
  t = replaced(t, "\"L L : - : L ,\\\n             L H : - : H ,\\\n             H - : - : N \"",
               "\"H L : - : L ,\\\n             H H : - : H ,\\\n             L - : - : N \"");
  t = replaced(t, "state_function : \"CLK * int_GATE\"", "state_function : \"!CLK * int_GATE\"");
  t = replaced(t, "timing_type : setup_rising", "timing_type : setup_falling");
  t = replaced(t, "timing_type : hold_rising", "timing_type : hold_falling");
  t = replaced(t, "timing_sense : positive_unate", "timing_sense : negative_unate");
  return t;
}

const ConstraintPlan& plan_named(const std::vector<ConstraintPlan>& v, const std::string& pin, const std::string& tt) {
  for (const auto& p : v)
    if (p.pin == pin && p.key.timing_type == tt) return p;
  throw Error("test: no plan " + pin + "/" + tt);
}

// The deck of one bench of a plan, one point at the grid's first slews.
std::string deck_of(const ConstraintPlan& p, bool edge, const std::map<std::string, bool>& side,
                    const std::vector<std::string>& inputs) {
  ConstraintBench b;
  b.title = "test";
  b.cell = p.key.cell;
  b.ports = {"GCLK", "CLK", "GATE", "VDD", "VSS"};
  b.inputs = inputs;
  b.outputs = {"GCLK"};
  b.plan = p;
  b.edge_rise = edge;
  b.side = side;
  ConstraintPoint pt;
  pt.spec = plan_search(p, 0.0186e-9, 0.0186e-9, kS);
  pt.spec.id = "0_0";
  pt.tt_c = pt.tt_r = 0.0186e-9 / 0.6;
  pt.load_f = 1e-15;
  std::vector<ConstraintPoint> pts = {pt};
  return make_constraint_job("t", b, pts, kS).deck;
}

// The line of a deck that defines source `name`.
std::string source_line(const std::string& deck, const std::string& name) {
  std::smatch m;
  if (!std::regex_search(deck, m, std::regex("(^|\\n)(" + name + " [^\\n]*)"))) return "";
  return m[2];
}

}  // namespace

// The one fact: the statetable says the latch is transparent while CLK is low; the benches read
// it from there (CLK starts low and closes the latch rising), and a statetable turned over turns
// the benches over with it.
TEST(IcgLevel, TheStatetableStatesTheLevelForItselfAndForTheBenches) {
  const auto sk = liberty::read_skeleton(cell_file("sg13g2_lgcp_1"));
  const IcgInfo g = icg_of(sk);
  ASSERT_TRUE(g.present);
  EXPECT_FALSE(g.transparent_high);
  EXPECT_EQ(g.clock, "CLK");
  EXPECT_EQ(g.node, "int_GATE");
  EXPECT_EQ(g.latch_inputs, (std::vector<std::string>{"GATE"}));
  // The statetable: CLK low takes GATE, CLK high holds.
  for (bool cur : {false, true})
    for (bool gate : {false, true}) {
      EXPECT_EQ(statetable_next(g.table, {{"CLK", false}, {"GATE", gate}}, cur), gate);
      EXPECT_EQ(statetable_next(g.table, {{"CLK", true}, {"GATE", gate}}, cur), cur);
    }
  // The benches: the setup bench's clock starts at the transparent level and rises at tc.
  const auto plans = plan_constraints(sk);
  const auto& su = plan_named(plans, "GATE", "setup_rising");
  EXPECT_EQ(su.enable, "CLK");
  EXPECT_FALSE(su.enable_high);
  const std::string d = deck_of(su, true, {}, {"CLK", "GATE"});
  EXPECT_EQ(source_line(d, "Vclk"), "Vclk CLK 0 pwl(0 0 {nint((tc-ttr/2)*1e15)*1e-15} 0 {nint((tc+ttr/2)*1e15)*1e-15} {vdd})");
  // The low pulse opens the latch: CLK starts low, closes at tA, pulses low at tc.
  const auto& mpw = plan_named(plans, "CLK", "min_pulse_width");
  const std::string dl = deck_of(mpw, false, {{"GATE", true}}, {"CLK", "GATE"});
  EXPECT_EQ(source_line(dl, "Vclka").rfind("Vclka CLK_a 0 pwl(0 0 2e-10 0 2.5e-10 {vdd} {nint((tc-ttc/2)*1e15)*1e-15} {vdd} {nint((tc+ttc/2)*1e15)*1e-15} 0)", 0), 0u)
      << source_line(dl, "Vclka");

  // Turned over: transparent while CLK is high; the benches' clock starts high and falls.
  const auto skh = skeleton_of(lgcp_transparent_high(), "lgcp_high");
  const IcgInfo gh = icg_of(skh);
  EXPECT_TRUE(gh.transparent_high);
  const auto ph = plan_constraints(skh);
  const auto& suh = plan_named(ph, "GATE", "setup_falling");
  EXPECT_TRUE(suh.enable_high);
  EXPECT_EQ(source_line(deck_of(suh, true, {}, {"CLK", "GATE"}), "Vclk"),
            "Vclk CLK 0 pwl(0 {vdd} {nint((tc-ttr/2)*1e15)*1e-15} {vdd} {nint((tc+ttr/2)*1e15)*1e-15} 0)");
  // And the constraints written to CLK rising are refused against it, naming the level.
  std::string wrong = replaced(lgcp_transparent_high(), "timing_type : setup_falling", "timing_type : setup_rising");
  const std::string e = arcdelay::testing::error_of([&] { plan_constraints(skeleton_of(wrong, "lgcp_wrong")); });
  EXPECT_NE(e.find("not on the closing edge of the enable latch, which the statetable makes transparent while CLK is high"),
            std::string::npos) << e;
}

TEST(IcgLevel, SlgcpTakesGateOrSceWhileClkIsLow) {
  const IcgInfo g = icg_of(liberty::read_skeleton(cell_file("sg13g2_slgcp_1")));
  EXPECT_FALSE(g.transparent_high);
  EXPECT_EQ(g.test, "SCE");
  EXPECT_EQ(g.style, "latch_posedge_precontrol");
  for (bool ga : {false, true})
    for (bool sce : {false, true}) EXPECT_EQ(g.taken({{"GATE", ga}, {"SCE", sce}}), ga || sce);
  EXPECT_TRUE(g.out_value(true, true));
  EXPECT_FALSE(g.out_value(false, true));
  EXPECT_FALSE(g.out_value(true, false));
}

TEST(IcgCriterion, GclkPulseDelayJustInsideAndJustPastTenPercent) {
  const double ref = 70e-12;  // 1.1 x 70 ps = 77 ps
  EXPECT_TRUE(trial_passes(Criterion::GclkPulse, true, 76.99e-12, 1.2, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkPulse, true, 77.01e-12, 1.2, ref, kVdd, kS));
  // GCLK must end at the supply: within 0.12 V.
  EXPECT_TRUE(trial_passes(Criterion::GclkPulse, true, 50e-12, 1.0801, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkPulse, true, 50e-12, 1.0799, ref, kVdd, kS));
  // Its rail is the supply whatever q_rises says.
  EXPECT_FALSE(trial_passes(Criterion::GclkPulse, false, 50e-12, 0.0, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkPulse, true, 1.0, 1.2, ref, kVdd, kS));  // never crossed 50 %
}

TEST(IcgCriterion, GclkLowStaysWithinTenPercentOfVss) {
  EXPECT_TRUE(trial_passes(Criterion::GclkLow, true, 0.1199, 0.0, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkLow, true, 0.1201, 0.0, 0, kVdd, kS));
  EXPECT_TRUE(trial_passes(Criterion::GclkLow, false, 0.1199, 0.0, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkLow, false, 0.1201, 0.0, 0, kVdd, kS));
}

TEST(IcgCriterion, GclkWholeNeitherCutShortNorGlitchedNorPushedOut) {
  const double ref = 70e-12;  // 1.1 x 70 ps = 77 ps
  EXPECT_TRUE(trial_passes(Criterion::GclkWhole, true, 76.99e-12, 1.2, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkWhole, true, 77.01e-12, 1.2, ref, kVdd, kS));
  EXPECT_TRUE(trial_passes(Criterion::GclkWhole, true, 50e-12, 1.0801, ref, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkWhole, true, 50e-12, 1.0799, ref, kVdd, kS));
  // The deck's 1 s: the pulse was cut short, glitched or never reached 95 %.
  EXPECT_FALSE(trial_passes(Criterion::GclkWhole, true, 1.0, 1.2, ref, kVdd, kS));
  EXPECT_FALSE(trial_measure(Criterion::GclkWhole, true, 1.0, 1.2, ref, kVdd, kS).usable);
  const TrialMeasure y = trial_measure(Criterion::GclkWhole, true, 77.7e-12, 1.2, ref, kVdd, kS);
  EXPECT_TRUE(y.usable);
  EXPECT_EQ(y.y, 1000);  // 77.7 / 70 - 1.1 = 0.01
  EXPECT_TRUE(is_capture(Criterion::GclkWhole));

  // The bench: lgcp_1 GATE hold_rising fall_constraint, GATE falling after CLK rises. GCLK's
  // rise is timed from CLK only where the pulse is whole, and the reference lies where the GATE
  // edge starts 300 ps after the clock edge ends (at the grid's first slews the rule's clean end).
  const auto plans = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_lgcp_1")));
  const auto& hold = plan_named(plans, "GATE", "hold_rising");
  const std::string d = deck_of(hold, false, {}, {"CLK", "GATE"});
  const size_t whole = d.find("if qn ge 1.08\n    meas tran dqm trig v(clk) val=0.6 td=0 rise=1 targ v(gclk) val=0.6 td=0 rise=1");
  EXPECT_NE(whole, std::string::npos) << d;
  EXPECT_NE(d.find("le 1.1 * $dref"), std::string::npos);
  EXPECT_NE(d.find("* Unseeded, the first clean end is the reference."), std::string::npos);
  EXPECT_EQ(plan_search(hold, 0.0186e-9, 0.0186e-9, kS).k_ref, 2048);
  EXPECT_EQ(plan_search(hold, 2.5074e-9, 2.5074e-9, kS).k_ref, 17916);
  EXPECT_EQ(plan_search(hold, 2.5074e-9, 0.0186e-9, kS).k_ref, 9620);  // 2089.5 + 15.5 + 300 ps
}

TEST(IcgCriterion, GclkPassesReachesTheSupply) {
  EXPECT_TRUE(trial_passes(Criterion::GclkPasses, true, 1.0801, 0.0, 0, kVdd, kS));
  EXPECT_FALSE(trial_passes(Criterion::GclkPasses, true, 1.0799, 0.0, 0, kVdd, kS));
}

TEST(IcgCriterion, GclkPulseTakesItsReferenceFromTheCleanEnd) {
  // Unseeded at the grid's first slews the first clean end is the reference: judged against a
  // placeholder of 1 s, then its CLK->GCLK delay is the reference.
  SearchSpec sp;
  sp.id = "0_0";
  sp.crit = Criterion::GclkPulse;
  sp.q_rises = true;
  sp.k_lo = sp.k_min = 0;
  sp.k_hi = sp.k_max = sp.k_ref = 2;
  sp.deck_phase = 3;
  auto trial = [&](long k, double d, double end, double ref) {
    const TrialMeasure y = trial_measure(sp.crit, true, d, end, ref, kVdd, kS);
    return TrialRecord{k, trial_passes(sp.crit, true, d, end, ref, kVdd, kS) ? 1 : 0, d, end, y.y, y.usable ? 1 : 0};
  };
  std::vector<TrialRecord> t = {trial(2, 70e-12, 1.2, 1.0), trial(0, 1.0, 0.0, 70e-12), trial(1, 76.9e-12, 1.2, 70e-12)};
  auto r = decide_search(sp, t, kVdd, kS);
  ASSERT_TRUE(r.ok) << r.error;
  EXPECT_DOUBLE_EQ(r.ref_delay_s, 70e-12);
  t[2].m = 77.1e-12;  // past 1.1 x: the deck's clean verdict no longer agrees
  EXPECT_FALSE(decide_search(sp, t, kVdd, kS).ok);
  sp.deck_phase = -1;
  t = {trial(2, 1.0, 0.0, 1.0)};  // GCLK never crossed 50 % at the clean end: no reference
  r = decide_search(sp, t, kVdd, kS);
  EXPECT_FALSE(r.ok);
  EXPECT_NE(r.error.find("the reference, is disturbed"), std::string::npos) << r.error;
  // Where the clock's delay starts at the related edge, the reference lies where the constrained
  // edge ends 300 ps before the clock edge starts: at (2.5074, 2.5074) ns, 4479 ps.
  const auto plans = plan_constraints(liberty::read_skeleton(std::string(ARCDELAY_SOURCE_DIR) + "/cells/sg13g2_lgcp_1.lib"));
  for (const auto& p : plans)
    if (p.kind == "setup") {
      EXPECT_EQ(plan_search(p, 0.0186e-9, 0.0186e-9, kS).k_ref, 2048);
      EXPECT_EQ(plan_search(p, 2.5074e-9, 2.5074e-9, kS).k_ref, 17916);
    }
}

// §6.3 on the statetable, for every constraint of both clock gates: each planned side state lets
// the pin change int_GATE's next value, and every state the when admits is planned. The criteria
// follow the edge.
TEST(IcgPlan, EveryConstraintIsMeasuredWhereItsPinChangesTheLatchsNextValue) {
  for (const char* cell : {"sg13g2_lgcp_1", "sg13g2_slgcp_1"}) {
    const auto sk = liberty::read_skeleton(cell_file(cell));
    const IcgInfo g = icg_of(sk);
    const auto plans = plan_constraints(sk);
    ASSERT_EQ(plans.size(), std::string(cell) == "sg13g2_lgcp_1" ? 3u : 5u) << cell;
    for (const auto& p : plans) {
      SCOPED_TRACE(p.key.str());
      EXPECT_TRUE(p.icg);
      EXPECT_EQ(p.related, "CLK");
      if (p.kind == "pulse") continue;
      std::vector<std::string> side;
      for (const auto& i : g.latch_inputs)
        if (i != p.pin) side.push_back(i);
      std::vector<std::map<std::string, bool>> admitted;
      for (const auto& a : all_assignments(side))
        if (p.key.when.empty() || Expr::parse(p.key.when, "test").eval(a)) admitted.push_back(a);
      EXPECT_EQ(p.side_states, admitted);
      for (const auto& a : p.side_states) {
        auto v0 = a, v1 = a;
        v0[p.pin] = false;
        v1[p.pin] = true;
        EXPECT_NE(g.taken(v0), g.taken(v1));
      }
      EXPECT_EQ(p.edges, (std::vector<bool>{true, false}));
      const auto& a = p.side_states.front();
      if (p.kind == "setup") {
        EXPECT_EQ(p.crit(true, a), Criterion::GclkPulse);
        EXPECT_EQ(p.crit(false, a), Criterion::GclkLow);
      } else {
        EXPECT_EQ(p.kind, "hold");
        EXPECT_EQ(p.crit(true, a), Criterion::GclkLow);
        EXPECT_EQ(p.crit(false, a), Criterion::GclkWhole);
      }
    }
    // CLK's pulses: high only where the latch holds 1, low in every state.
    const auto& mpw = plan_named(plans, "CLK", "min_pulse_width");
    EXPECT_EQ(mpw.edges, (std::vector<bool>{true, false}));
    const auto all = all_assignments(g.latch_inputs);
    EXPECT_EQ(mpw.sides(false), all);
    for (const auto& a : all) {
      const bool in_high = std::find(mpw.sides(true).begin(), mpw.sides(true).end(), a) != mpw.sides(true).end();
      EXPECT_EQ(in_high, g.taken(a));
    }
    EXPECT_EQ(mpw.crit(true, mpw.sides(true).front()), Criterion::GclkPasses);
    EXPECT_EQ(mpw.crit(false, mpw.sides(false).front()), Criterion::Pulse);
  }
  // slgcp_1 by name: GATE when !SCE measures SCE = 0 only; SCE when !GATE, GATE = 0 only.
  const auto plans = plan_constraints(liberty::read_skeleton(cell_file("sg13g2_slgcp_1")));
  EXPECT_EQ(plan_named(plans, "GATE", "setup_rising").side_states,
            (std::vector<std::map<std::string, bool>>{{{"SCE", false}}}));
  EXPECT_EQ(plan_named(plans, "SCE", "hold_rising").side_states,
            (std::vector<std::map<std::string, bool>>{{{"GATE", false}}}));
}

TEST(IcgPlan, AWhenThatAdmitsAStateWhereThePinDoesNothingFails) {
  const std::string t = read_text(cell_file("sg13g2_slgcp_1"));
  // GATE's setup when "SCE": with SCE = 1 the latch takes 1 whatever GATE does.
  std::string e = arcdelay::testing::error_of(
      [&] { plan_constraints(skeleton_of(replaced(t, "when : \"!SCE\"", "when : \"SCE\""), "slgcp_sce")); });
  EXPECT_NE(e.find("admits SCE=1, where GATE does not change int_GATE's next value"), std::string::npos) << e;
  // No when at all admits SCE = 1 too.
  e = arcdelay::testing::error_of([&] {
    plan_constraints(skeleton_of(replaced(t, "      when : \"!SCE\";\n", ""), "slgcp_nowhen"));
  });
  EXPECT_NE(e.find("admits SCE=1"), std::string::npos) << e;
  // A when naming the constrained pin itself.
  e = arcdelay::testing::error_of(
      [&] { plan_constraints(skeleton_of(replaced(t, "when : \"!GATE\"", "when : \"!SCE\""), "slgcp_self")); });
  EXPECT_NE(e.find("names SCE, not a side input"), std::string::npos) << e;
}

namespace {

liberty::Header ns_header() {
  liberty::Header h;
  h.time_unit = "1ns";
  h.capacitive_load_unit_value = 1;
  h.capacitive_load_unit_name = "pf";
  return h;
}

// A store of slgcp_1's CLK low pulse (fall_constraint, mpw 2 points) in two side states, the
// points of side b first with `reversed`.
json pulse_store(bool reversed) {
  auto v = [](int i, const std::string& side) {
    // GATE=0,SCE=0 larger at row 0, GATE=1,SCE=0 larger at row 1.
    if (i == 0) return side == "GATE=0,SCE=0" ? 90e-12 : 80e-12;
    return side == "GATE=0,SCE=0" ? 1.9e-9 : 2.1e-9;
  };
  json pts = json::array();
  std::vector<std::string> sides = {"GATE=0,SCE=0", "GATE=1,SCE=0"};
  if (reversed) std::swap(sides[0], sides[1]);
  for (const auto& s : sides)
    for (int i = 0; i < 2; ++i)
      pts.push_back({{"table", "fall_constraint"}, {"i", i}, {"j", 0}, {"side", s}, {"ok", true},
                     {"value_s", v(i, s)}, {"resolved", true}});
  json con = {{"key", {{"cell", "sg13g2_slgcp_1"}, {"pin", "CLK"}, {"related_pin", "CLK"},
                       {"timing_type", "min_pulse_width"}, {"when", ""}}},
              {"kind", "pulse"}, {"template", "mpw2"}, {"index_1_ns", {0.0186, 2.5074}},
              {"index_2_ns", json::array()}, {"tables", {"fall_constraint"}}, {"points", pts}};
  return {{"cell", "sg13g2_slgcp_1"}, {"vdd", 1.2}, {"index_1_ns", {0.01}}, {"index_2_pf", {0.001}},
          {"template", "T"}, {"arcs", json::object()}, {"caps", json::object()},
          {"constraints", {{"sg13g2_slgcp_1/CLK/CLK/min_pulse_width", con}}}};
}

}  // namespace

TEST(IcgStore, LargestSideStateIsWrittenInBothOrders) {
  for (bool reversed : {false, true}) {
    std::vector<std::string> missing;
    const auto cd = cell_data_from_store(pulse_store(reversed), ns_header(), &missing);
    ASSERT_TRUE(missing.empty()) << missing.front();
    const auto& t = cd.arcs.begin()->second.tables.at("fall_constraint");
    EXPECT_NEAR(t.values[0][0], 0.090, 1e-12) << "reversed " << reversed;
    EXPECT_NEAR(t.values[0][1], 2.100, 1e-12) << "reversed " << reversed;
  }
}

TEST(IcgStatetable, GarbledTablesFail) {
  const std::string head = "statetable (\"CLK GATE\", \"int_GATE\") {\n  table : \"";
  auto err = [&](const std::string& rows) {
    return arcdelay::testing::error_of([&] { parse_statetable(head + rows + "\";\n}\n", "t.lib"); });
  };
  EXPECT_EQ(err("L L : - : L, L H : - : H, H - : - : N"), "");
  EXPECT_NE(err("L L : - : L, L H : - , H - : - : N").find("row 2 \" L H : - \" is not three fields"), std::string::npos);
  EXPECT_NE(err("L L L : - : L, L H : - : H, H - : - : N").find("has 3 input words for 2 inputs"), std::string::npos);
  EXPECT_NE(err("L L : - : L, L H : - : X, H - : - : N").find("next word 'X' is not L, H or N"), std::string::npos);
  EXPECT_NE(err("L R : - : L, L H : - : H, H - : - : N").find("input word 'R' is not L, H or -"), std::string::npos);
  EXPECT_NE(err("").find("its table has no row"), std::string::npos);
  EXPECT_NE(arcdelay::testing::error_of([&] { parse_statetable("statetable (\"CLK GATE\", \"A B\") { table : \"L L : - - : L L\"; }", "t.lib"); })
                .find("names 2 nodes"), std::string::npos);
  EXPECT_NE(arcdelay::testing::error_of([&] { parse_statetable("statetable (\"CLK GATE\", \"int_GATE\") { }", "t.lib"); })
                .find("has no table"), std::string::npos);
  EXPECT_NE(arcdelay::testing::error_of([&] { parse_statetable("statetable (\"CLK CLK\", \"int_GATE\") { table : \"L L : - : L\"; }", "t.lib"); })
                .find("names CLK twice"), std::string::npos);
  EXPECT_NE(arcdelay::testing::error_of([&] { parse_statetable("latch (IQ, IQN) { enable : \"G\"; }", "t.lib"); })
                .find("the group is latch"), std::string::npos);
  // Rows that leave a state out, or that disagree.
  const Statetable part = parse_statetable(head + "L L : - : L, H - : - : N\";\n}\n", "t.lib");
  EXPECT_NE(arcdelay::testing::error_of([&] { statetable_next(part, {{"CLK", false}, {"GATE", true}}, false); })
                .find("no row matches CLK=0 GATE=1 int_GATE=0"), std::string::npos);
  const Statetable two = parse_statetable(head + "L - : - : L, L H : - : H, H - : - : N\";\n}\n", "t.lib");
  EXPECT_NE(arcdelay::testing::error_of([&] { statetable_next(two, {{"CLK", false}, {"GATE", true}}, false); })
                .find("rows 1 and 2 disagree"), std::string::npos);
}

TEST(IcgStatetable, AClockGateWhoseTableOrPinsDoNotFitFails) {
  const std::string t = read_text(cell_file("sg13g2_lgcp_1"));
  auto err = [&](const std::string& text) { return arcdelay::testing::error_of([&] { icg_of(skeleton_of(text, "bad")); }); };
  // A table that takes GATE at both levels is no latch.
  EXPECT_NE(err(replaced(t, "H - : - : N ", "H L : - : L ,\\\n             H H : - : H ")).find("does not describe a latch on CLK"),
            std::string::npos);
  // A table with a state left out.
  EXPECT_NE(err(replaced(t, "L H : - : H ,\\\n", "")).find("no row matches"), std::string::npos);
  // The level turned over without GCLK's function: GCLK would pass CLK while the latch is open.
  EXPECT_NE(err(replaced(t, "\"L L : - : L ,\\\n             L H : - : H ,\\\n             H - : - : N \"",
                         "\"H L : - : L ,\\\n             H H : - : H ,\\\n             L - : - : N \""))
                .find("is not 0 while the latch is transparent"), std::string::npos);
  EXPECT_NE(err(replaced(t, "    clock_gate_clock_pin : true;\n", "")).find("0 pins carry clock_gate_clock_pin"),
            std::string::npos);
  EXPECT_NE(err(replaced(t, "    state_function : \"CLK * int_GATE\";\n", "")).find("has no state_function"),
            std::string::npos);
  EXPECT_NE(err(replaced(t, "internal_node : \"int_GATE\"", "internal_node : \"nokit\"")).find("is not an internal pin"),
            std::string::npos);
  EXPECT_NE(err(replaced(t, "statetable (\"CLK GATE\"", "statetable (\"CLKX GATE\"")).find("is not a statetable input"),
            std::string::npos);
  // A cell without clock_gating_integrated_cell is no clock gate.
  EXPECT_FALSE(icg_of(liberty::read_skeleton(cell_file("sg13g2_dlhq_1"))).present);
}

// CLK->GCLK: measured with the latch holding 1. The rise where the latch takes 1; the fall in every
// state of the latch inputs, which move there while CLK is high.
TEST(IcgArcs, ClkToGclkIsMeasuredWithTheLatchHoldingOne) {
  const auto pl = plan_arcs(liberty::read_skeleton(cell_file("sg13g2_lgcp_1")));
  ASSERT_EQ(pl.size(), 1u);
  EXPECT_EQ(pl[0].kind, "gate");
  EXPECT_EQ(pl[0].clock_pin, "CLK");
  EXPECT_TRUE(pl[0].clock_first_rise);
  EXPECT_FALSE(pl[0].inverting);
  using S = std::vector<std::map<std::string, bool>>;
  EXPECT_EQ(pl[0].side_states, (S{{{"GATE", false}}, {{"GATE", true}}}));
  EXPECT_EQ(pl[0].first_states, (S{{{"GATE", true}}, {{"GATE", true}}}));
  const auto ps = plan_arcs(liberty::read_skeleton(cell_file("sg13g2_slgcp_1")));
  ASSERT_EQ(ps.size(), 1u);
  ASSERT_EQ(ps[0].side_states.size(), 4u);
  EXPECT_EQ(ps[0].first_states[0], (std::map<std::string, bool>{{"GATE", false}, {"SCE", true}}));
  for (size_t s = 1; s < 4; ++s) EXPECT_EQ(ps[0].first_states[s], ps[0].side_states[s]);
  // A negative_unate GCLK arc contradicts the level.
  const std::string t = replaced(read_text(cell_file("sg13g2_lgcp_1")), "timing_sense : positive_unate",
                                 "timing_sense : negative_unate");
  const std::string e = arcdelay::testing::error_of([&] { plan_arcs(skeleton_of(t, "lgcp_neg")); });
  EXPECT_NE(e.find("raises GCLK: positive_unate"), std::string::npos) << e;
}

// The committed library as a store (§6.6): exact keys; a changed when takes the one group of its
// pin, related_pin and timing_type; the leading comment is read back line by line.
TEST(IcgFromLib, TablesAreFittedToTheSkeletonAndTheCommentStands) {
  liberty::CellData lib;
  lib.cell = "sg13g2_slgcp_1";
  lib.area_um2 = 20;
  lib.pin_cap_pf = {{"CLK", 0.002}};
  auto arc = [&](const std::string& pin, const std::string& tt, const std::string& when) {
    liberty::ArcTables a;
    a.key = {lib.cell, pin, "CLK", tt, when};
    a.tables["rise_constraint"] = liberty::Table{"C", {1}, {1}, {{pin == "GATE" ? 0.1 : 0.2}}};
    lib.arcs[a.key] = a;
  };
  arc("GATE", "setup_rising", "SCE");  // an old when
  arc("SCE", "setup_rising", "!GATE");
  arc("SCE", "hold_rising", "!GATE");
  arc("GCLK", "combinational", "");    // not in the skeleton below
  liberty::Skeleton sk;
  sk.cell = lib.cell;
  liberty::SkeletonPin g{"GATE", "input", "", {}, {}}, s{"SCE", "input", "", {}, {}};
  g.timings.push_back({{lib.cell, "GATE", "CLK", "setup_rising", "!SCE"}, "", 1});
  s.timings.push_back({{lib.cell, "SCE", "CLK", "setup_rising", "!GATE"}, "", 2});
  s.timings.push_back({{lib.cell, "SCE", "CLK", "hold_rising", "!GATE"}, "", 3});
  sk.pins = {g, s};
  std::vector<std::string> dropped;
  const auto fit = liberty::fit_to_skeleton(lib, sk, &dropped);
  ASSERT_EQ(fit.arcs.size(), 3u);
  const liberty::ArcKey gk{lib.cell, "GATE", "CLK", "setup_rising", "!SCE"};
  ASSERT_TRUE(fit.arcs.count(gk));
  EXPECT_EQ(fit.arcs.at(gk).key.when, "!SCE");
  EXPECT_DOUBLE_EQ(fit.arcs.at(gk).tables.at("rise_constraint").values[0][0], 0.1);
  EXPECT_EQ(fit.area_um2, 20);
  ASSERT_EQ(dropped.size(), 1u);
  EXPECT_NE(dropped[0].find("GCLK/CLK/combinational"), std::string::npos) << dropped[0];
  // Two groups of one pin, related_pin and timing_type in the library: no guess.
  arc("GATE", "setup_rising", "SCE&!SCE");
  EXPECT_EQ(liberty::fit_to_skeleton(lib, sk, nullptr).arcs.count(gk), 0u);

  const fs::path f = fs::temp_directory_path() / ("arcdelay-icg-comment-" + std::to_string(::getpid()) + ".lib");
  std::ofstream(f) << "/*\n Generated by a test.\n\n Second line.\n*/\nlibrary (x) {\n}\n";
  EXPECT_EQ(liberty::library_comment(f.string()), (std::vector<std::string>{"Generated by a test.", "", "Second line."}));
  EXPECT_EQ(liberty::library_name(f.string()), "x");
  std::ofstream(f) << "/*\n never ends\nlibrary (x) {\n}\n";
  EXPECT_THROW(liberty::library_comment(f.string()), Error);
  fs::remove(f);
}

// The committed typ library, rewritten from itself with the committed skeletons by the writer,
// comes out byte for byte (what `make relib` does on a clean tree), and leaves out exactly the
// timing groups that signoff/pending lists under project:leftout:typ/.
TEST(IcgFromLib, TheCommittedTypLibraryRewritesToItself) {
  const std::string path = std::string(ARCDELAY_SOURCE_DIR) + "/liberty/typ/arcdelay_typ.lib";
  const auto hdr = liberty::read_header(spice::kit_paths().typ_liberty);
  const auto lib = liberty::read_library_tables(path);
  std::vector<std::string> cells;
  for (const auto& [c, d] : lib) cells.push_back(c);
  const auto sks = liberty::read_skeletons(std::string(ARCDELAY_SOURCE_DIR) + "/cells", cells);
  std::map<std::string, liberty::CellData> data;
  for (const auto& sk : sks) data[sk.cell] = liberty::fit_to_skeleton(lib.at(sk.cell), sk, nullptr);
  // In the library's own cell order.
  std::vector<liberty::Skeleton> ordered;
  const std::string text = read_text(path);
  std::vector<std::pair<size_t, liberty::Skeleton>> at;
  for (const auto& sk : sks) at.push_back({text.find("  cell (" + sk.cell + ")"), sk});
  std::sort(at.begin(), at.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  for (const auto& [p, sk] : at) ordered.push_back(sk);
  std::vector<std::string> left_out;
  const std::string again = liberty::write_library(hdr, liberty::library_name(path), liberty::library_comment(path),
                                                   ordered, data, &left_out);
  // Only the timing groups that signoff/pending lists as left out at typ are left out.
  std::set<std::string> listed, out;
  std::ifstream pending(std::string(ARCDELAY_SOURCE_DIR) + "/signoff/pending");
  ASSERT_TRUE(pending.good());
  const std::string key = "project:leftout:typ/";
  for (std::string line; std::getline(pending, line);)
    if (line.rfind(key, 0) == 0) listed.insert(line.substr(key.size(), line.find_first_of(" \t") - key.size()));
  for (const auto& m : left_out) out.insert(m.substr(0, m.find(": ")));
  EXPECT_EQ(out, listed);
  EXPECT_EQ(again, text);
}
