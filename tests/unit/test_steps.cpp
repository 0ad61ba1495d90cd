// The step-halving study's choice: the largest bound whose value stays within 0.25 ps of the value
// at half of it, just inside and just past that limit, with a failed search and a garbled ladder.
#include <gtest/gtest.h>

#include <cmath>
#include <set>

#include "char/steps.h"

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
    EXPECT_EQ(c.history, async ? "op" : "") << c.cls;
  }
  EXPECT_EQ(classes.size(), 13u);
  const auto b = step_study_bounds();
  ASSERT_EQ(b.size(), 7u);
  EXPECT_DOUBLE_EQ(b.front(), 0.375e-12);
  EXPECT_DOUBLE_EQ(b.back(), 24e-12);
}
