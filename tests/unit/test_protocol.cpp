// Tests of the output protocol parser (architecture §3.2): strict, a failed point has no value.
#include <gtest/gtest.h>

#include "common/error.h"
#include "spice/protocol.h"

using namespace arcdelay::spice;

namespace {
const std::vector<PointSpec> kTwo = {{"0", {"tpr", "tpf"}}, {"1", {"tpr", "tpf"}}};
}

TEST(Protocol, ParsesTwoPoints) {
  const std::string out =
      "@@ point 0\n@ 0 tpr 1.5e-11\n@ 0 tpf 2E-11\n@@ point 1\n@ 1 tpr 3e-11\n@ 1 tpf 4e-11\n";
  const auto r = parse_output(out, 0, kTwo, "run");
  ASSERT_EQ(r.size(), 2u);
  EXPECT_TRUE(r[0].ok);
  EXPECT_TRUE(r[1].ok);
  EXPECT_DOUBLE_EQ(r[0].values.at("tpf"), 2e-11);
  EXPECT_DOUBLE_EQ(r[1].values.at("tpr"), 3e-11);
}

TEST(Protocol, MissingNameFailsOnlyThatPoint) {
  const std::string out = "@@ point 0\n@ 0 tpr 1e-11\n@@ point 1\n@ 1 tpr 3e-11\n@ 1 tpf 4e-11\n";
  const auto r = parse_output(out, 0, kTwo, "run");
  EXPECT_FALSE(r[0].ok);
  EXPECT_TRUE(r[0].values.empty());
  EXPECT_NE(r[0].error.find("'tpf' missing"), std::string::npos);
  EXPECT_TRUE(r[1].ok);
}

TEST(Protocol, RepeatedNameFails) {
  const std::string out = "@@ point 0\n@ 0 tpr 1e-11\n@ 0 tpr 1e-11\n@ 0 tpf 1e-11\n";
  const auto r = parse_output(out, 0, {kTwo[0]}, "run");
  EXPECT_FALSE(r[0].ok);
  EXPECT_NE(r[0].error.find("printed twice"), std::string::npos);
}

TEST(Protocol, NonNumberAndEmptyValueFail) {
  for (const std::string bad : {"@ 0 tpf 1.2.3", "@ 0 tpf nan", "@ 0 tpf ", "@ 0 tpf 1e-11x"}) {
    const std::string out = "@@ point 0\n@ 0 tpr 1e-11\n" + bad + "\n";
    const auto r = parse_output(out, 0, {kTwo[0]}, "run");
    EXPECT_FALSE(r[0].ok) << bad;
    EXPECT_NE(r[0].error.find("line 3"), std::string::npos) << r[0].error;
  }
}

TEST(Protocol, NgspiceErrorLineFailsItsPointWithTheLineQuoted) {
  const std::string out =
      "@@ point 0\nError: measure  tpr  trig(TRIG) : out of interval\n"
      " meas tran tpr trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 failed!\n"
      "@ 0 tpr 1e-11\n@ 0 tpf 1e-11\n@@ point 1\n@ 1 tpr 3e-11\n@ 1 tpf 4e-11\n";
  const auto r = parse_output(out, 0, kTwo, "run");
  EXPECT_FALSE(r[0].ok);
  EXPECT_NE(r[0].error.find("out of interval"), std::string::npos);
  EXPECT_TRUE(r[1].ok);
}

TEST(Protocol, ErrorBeforeFirstPointFailsAll) {
  const std::string out = "Error: no such device or model name n.x9.xn0\n@@ point 0\n@ 0 tpr 1\n@ 0 tpf 1\n";
  const auto r = parse_output(out, 0, {kTwo[0]}, "run");
  EXPECT_FALSE(r[0].ok);
}

TEST(Protocol, TimestepTooSmallAndDoAnalysesFail) {
  for (const std::string e : {"doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                              "Warning: timestep too small"}) {
    const std::string out = "@@ point 0\n" + e + "\n@ 0 tpr 1\n@ 0 tpf 1\n";
    EXPECT_FALSE(parse_output(out, 0, {kTwo[0]}, "run")[0].ok) << e;
  }
}

TEST(Protocol, NonZeroExitFailsEveryPoint) {
  const std::string out = "@@ point 0\n@ 0 tpr 1\n@ 0 tpf 1\n";
  const auto r = parse_output(out, 1, {kTwo[0]}, "run");
  EXPECT_FALSE(r[0].ok);
  EXPECT_NE(r[0].error.find("status 1"), std::string::npos);
}

TEST(Protocol, ResultOutsideItsSegmentAndUnknownNamesFail) {
  const std::string out = "@@ point 0\n@ 0 tpr 1\n@ 1 tpf 1\n@ 0 tpf 1\n@ 0 extra 2\n";
  const auto r = parse_output(out, 0, kTwo, "run");
  EXPECT_FALSE(r[0].ok);  // unexpected name
  EXPECT_FALSE(r[1].ok);  // its result came inside point 0's segment, and it never started
}

TEST(Protocol, PointNeverStartedFails) {
  const auto r = parse_output("", 0, {kTwo[0]}, "run");
  EXPECT_FALSE(r[0].ok);
  EXPECT_NE(r[0].error.find("no output"), std::string::npos);
}

TEST(Protocol, BadPointIdsAreRejected) {
  EXPECT_THROW(parse_output("", 0, {{"a b", {"x"}}}, "run"), arcdelay::Error);
  EXPECT_THROW(parse_output("", 0, {{"a", {"x"}}, {"a", {"x"}}}, "run"), arcdelay::Error);
}

TEST(Protocol, DroppedElementFails) {
  const std::string out =
      "@@ point 0\nWarning: r1 a b 1k is not a valid resistor instance line, ignored!\n@ 0 tpr 1\n@ 0 tpf 1\n";
  EXPECT_FALSE(parse_output(out, 0, {kTwo[0]}, "run")[0].ok);
}
