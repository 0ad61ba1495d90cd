// Retention sensor against ngspice (architecture §4.2, §8.3; design review O4): the storage
// nodes' polarity after writing through the pins, and the DC fold against the transient
// V_DR,v at the zero point, for both latches.
#include <gtest/gtest.h>

#include "test_support.h"

#include <cmath>
#include <cstdio>
#include <sstream>

#include <fmt/format.h>

#include "sense/retention.h"
#include "spice/deck.h"
#include "spice/kit.h"

using namespace arcdelay;
using namespace arcdelay::sense;

namespace {

// A short job on decks/retention.sp: write d at 1.20 V (the supply stays at 1.20 V) and read
// both storage nodes once the clock has closed the latch and D has gone low.
spice::Job polarity_job(const LatchSensor& l) {
  const auto kit = spice::kit_paths();
  const auto lib = spice::read_subckts(kit.stdcell_spice);
  std::string pins;
  for (const auto& p : lib.at(l.cell).ports) {
    auto it = l.tie.find(p);
    pins += (pins.empty() ? "" : " ") + (it == l.tie.end() ? p : it->second);
  }
  std::ostringstream ctl;
  std::vector<spice::PointSpec> specs;
  for (int d : {0, 1}) {
    const std::string id = fmt::format("d{}", d);
    ctl << "echo \"@@ point " << id << "\"\n"
        << "alterparam dcm=0\nalterparam dv=" << d << "\nalterparam vret=1.2\nreset\n"
        << "tran 0.1n 60n 0 0.1n\n"
        << "meas tran vd find v(xdut." << l.node_d << ") at=50n\n"
        << "meas tran vc find v(xdut." << l.node_c << ") at=50n\n"
        << "echo \"@ " << id << " vd $&vd\"\necho \"@ " << id << " vc $&vc\"\ndestroy all\n";
    specs.push_back({id, {"vd", "vc"}});
  }
  const std::string deck = spice::render(
      spice::read_deck_template("retention.sp"),
      {{"title", "storage-node polarity of " + l.cell}, {"t_ramp", "1m"}, {"t_hold", "1m"},
       {"clock", l.clock}, {"pins", pins}, {"cell", l.cell}, {"node_d", l.node_d},
       {"node_c", l.node_c}, {"points", ctl.str()}},
      "decks/retention.sp");
  return {"polarity-" + l.name, deck, specs};
}

}  // namespace

// Design review O4: the node listed first holds D. Writing 1 leaves it at VDD and its
// complement at VSS, writing 0 the reverse, in both latches.
TEST(RetentionSpice, StorageNodePolarity) {
  const auto res = spice::run_jobs({polarity_job(dfrbp2_master()), polarity_job(dlhq1())},
                                   arcdelay::testing::test_run_options("retention", "polarity"));
  for (const auto& j : res) {
    ASSERT_EQ(j.points.size(), 2u);
    for (int d = 0; d < 2; ++d) {
      const auto& p = j.points[d];
      ASSERT_TRUE(p.ok) << p.error;
      const double vd = p.values.at("vd"), vc = p.values.at("vc");
      std::printf("[ figures  ] %s: written %d, node holding D %.4f V, complement %.4f V\n",
                  j.id.c_str(), d, vd, vc);
      EXPECT_NEAR(vd, d ? 1.2 : 0.0, 0.12) << j.id;
      EXPECT_NEAR(vc, d ? 0.0 : 1.2, 0.12) << j.id;
    }
  }
}

// §4.2's second simulation: at the zero point, the DC fold of each value that folds lies
// within 0.5 mV of its transient V_DR,v. A value that does not fold is censored (design review
// O1, L1): its one search trial at V_floor passed, and a second trial at 0.30 V, between V_floor
// and 1.20 V, must also keep it (first review of landed work, R7: without that trial the
// censored result followed from the search's success alone).
TEST(RetentionSpice, FoldAgreesWithTransientAtZeroPoint) {
  RetentionSettings s;
  const auto res = spice::run_jobs(
      {retention_job("zero-dfrbp2", dfrbp2_master(), {}, s), retention_job("zero-dlhq1", dlhq1(), {}, s)},
      arcdelay::testing::test_run_options("retention", "zero"));
  double cpu = 0;
  int folding = 0;
  std::vector<spice::Job> second;  // one trial at 0.30 V of each value without a fold
  const double v_mid = 0.30;
  for (const auto& j : res) {
    cpu += j.cpu_seconds;
    ASSERT_EQ(j.points.size(), 2u);
    for (int v = 0; v < 2; ++v) {
      const auto r = value_result(j.points[v], s);
      ASSERT_TRUE(r.ok) << j.id << " stored " << v << ": " << r.error;
      if (r.folds) {
        ++folding;
        std::printf("[ figures  ] %s stored %d: DC fold %.4f mV, transient V_DR %.4f mV, %zu transients\n",
                    j.id.c_str(), v, r.fold_v * 1e3, r.vdr_v * 1e3, r.trials.size());
        ASSERT_FALSE(r.censored) << j.id << " stored " << v;
        EXPECT_LE(std::fabs(r.fold_v - r.vdr_v), 0.5e-3) << j.id << " stored " << v;
      } else {
        std::printf("[ figures  ] %s stored %d: no DC fold; transient %s\n", j.id.c_str(), v,
                    r.censored ? "survives at V_floor" : "bracketed");
        EXPECT_TRUE(r.censored) << j.id << " stored " << v;
        ASSERT_EQ(r.trials.size(), 1u) << j.id << " stored " << v;
        EXPECT_TRUE(r.trials[0].pass && std::fabs(r.trials[0].v - s.floor_v) < 1e-9) << j.id << " stored " << v;
        second.push_back(trial_job(fmt::format("{}-v{}-mid", j.id, v), j.id == "zero-dfrbp2" ? dfrbp2_master() : dlhq1(),
                                   {}, v, v_mid, s));
      }
    }
  }
  // Stored 1 folds in both latches at the zero point (the 0.5 rule aside: the project's design
  // review table, finding S1); stored 0 does not, in either.
  EXPECT_EQ(folding, 2);
  ASSERT_EQ(second.size(), 2u);
  const auto mid = spice::run_jobs(second, arcdelay::testing::test_run_options("retention", "zero-mid"));
  for (const auto& j : mid) {
    cpu += j.cpu_seconds;
    ASSERT_EQ(j.points.size(), 1u);
    ASSERT_TRUE(j.points[0].ok) << j.id << ": " << j.points[0].error;
    std::printf("[ figures  ] %s: trial at %.2f V %s\n", j.id.c_str(), v_mid,
                j.points[0].values.at("tp_0") == 1 ? "survives" : "is lost");
    EXPECT_EQ(j.points[0].values.at("tp_0"), 1) << j.id << ": a censored value is lost at " << v_mid << " V";
    EXPECT_DOUBLE_EQ(j.points[0].values.at("tv_0"), v_mid) << j.id;
  }
  std::printf("[ figures  ] zero point, both latches: ngspice CPU %.1f s\n", cpu);
}
