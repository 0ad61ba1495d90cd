// Table lookup (src/liberty/lookup.h, eq. L1) against hand values on a 3 × 3 table whose
// corners all differ, on unequal axes: off the grid in both axes, in the first and the last
// interval, outside the grid (linear extrapolation), and with the axes exchanged.
#include <gtest/gtest.h>

#include <cmath>

#include "common/error.h"
#include "liberty/lookup.h"

using namespace arcdelay;
using namespace arcdelay::liberty;

namespace {

// index_1 = {0, 1, 3}, index_2 = {0, 2, 5}; no two corners of any cell are equal.
Table hand_table() {
  return Table{"T3x3", {0, 1, 3}, {0, 2, 5}, {{1, 2, 4}, {3, 7, 8}, {5, 6, 13}}};
}

}  // namespace

TEST(Lookup, GridPointsAreTheTableValues) {
  const Table t = hand_table();
  for (size_t i = 0; i < 3; ++i)
    for (size_t j = 0; j < 3; ++j) EXPECT_DOUBLE_EQ(lookup(t, t.index_1[i], t.index_2[j]), t.values[i][j]);
}

TEST(Lookup, HandValuesOffTheGridInBothAxes) {
  const Table t = hand_table();
  // First interval of both axes, (0.5, 1): t = u = 1/2, corners 1, 2, 3, 7: 13/4.
  EXPECT_DOUBLE_EQ(lookup(t, 0.5, 1.0), 3.25);
  // Last interval of both axes, (2.5, 4.4): t = 3/4, u = 4/5, corners 7, 8, 6, 13:
  // 0.05·7 + 0.2·8 + 0.15·6 + 0.6·13 = 10.65.
  EXPECT_NEAR(lookup(t, 2.5, 4.4), 10.65, 1e-12);
  // Last interval of index_1, first of index_2, (2, 0.5): t = 1/2, u = 1/4, corners 3, 7, 5, 6:
  // 0.375·3 + 0.125·7 + 0.375·5 + 0.125·6 = 4.625.
  EXPECT_NEAR(lookup(t, 2.0, 0.5), 4.625, 1e-12);
}

TEST(Lookup, ExchangedAxesGiveAnotherValue) {
  const Table t = hand_table();
  // (0.5, 2.5) against (2.5, 0.5): a lookup that swapped index_1 and index_2 would agree.
  // (0.5, 2.5): interval (0, 1) of index_1, t = 1/2; (1, 2) of index_2, u = 1/6; corners 2, 4, 7, 8:
  // (5/12)·2 + (1/12)·4 + (5/12)·7 + (1/12)·8 = 57/12 = 4.75.
  EXPECT_NEAR(lookup(t, 0.5, 2.5), 4.75, 1e-12);
  // (2.5, 0.5): t = 3/4 in (1, 2), u = 1/4 in (0, 1); corners 3, 7, 5, 6:
  // (3/16)·3 + (1/16)·7 + (9/16)·5 + (3/16)·6 = 79/16.
  EXPECT_NEAR(lookup(t, 2.5, 0.5), 79.0 / 16, 1e-12);
}

TEST(Lookup, OutsideTheGridExtrapolatesFromTheEndIntervals) {
  const Table t = hand_table();
  // (4, 6): t = 3/2 and u = 4/3 in the last intervals, corners 7, 8, 6, 13:
  // (1/6)·7 − (2/3)·8 − (1/2)·6 + 2·13 = 113/6.
  EXPECT_NEAR(lookup(t, 4.0, 6.0), 113.0 / 6, 1e-12);
  // (−1, −1): t = −1, u = −1/2 in the first intervals, corners 1, 2, 3, 7: 3·1 − 1·2 − 1.5·3 + 0.5·7 = 0.
  EXPECT_NEAR(lookup(t, -1.0, -1.0), 0.0, 1e-12);
}

TEST(Lookup, OneDimensionalAndGarbledTables) {
  const Table one{"T1", {0.1, 0.5, 1.5}, {}, {{10, 30, 20}}};
  EXPECT_NEAR(lookup(one, 1.0), 25.0, 1e-12);   // last interval, halfway
  EXPECT_NEAR(lookup(one, 2.0), 15.0, 1e-12);   // beyond the last point
  EXPECT_NEAR(lookup(one, 0.3), 20.0, 1e-12);   // first interval, halfway
  Table bad = hand_table();
  bad.values[1].pop_back();
  EXPECT_THROW(lookup(bad, 1, 1), Error);
  bad = hand_table();
  bad.index_2 = {0, 5, 2};
  EXPECT_THROW(lookup(bad, 1, 1), Error);
  EXPECT_THROW(lookup(hand_table(), NAN, 1), Error);
  EXPECT_THROW(interval({}, 1.0), Error);
}

namespace {

// The kit's 7 slews and its 7 loads with two added, unequal points (0.0043 and 0.0122 pF): a
// 7 x 9 table with v[i][j] = 10 i + j² + i j / 2, no two entries equal.
Table added_points_table() {
  Table t{"TIMING_DELAY_7x7ds1",
          {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074},
          {0.001, 0.0043, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3},
          {}};
  for (size_t i = 0; i < 7; ++i) {
    t.values.emplace_back();
    for (size_t j = 0; j < 9; ++j) t.values[i].push_back(10.0 * i + j * j + 0.5 * i * j);
  }
  return t;
}

}  // namespace

TEST(Lookup, HandValuesOnAGridWithAddedPoints) {
  const Table t = added_points_table();
  // Inside the added interval (0.0043, 0.0122) at u = 1/4, x2 = 0.006275, and halfway in
  // (0.0966, 0.174), x1 = 0.1353: corners 11.5, 15, 22, 26;
  // 0.375·11.5 + 0.125·15 + 0.375·22 + 0.125·26 = 17.6875.
  EXPECT_NEAR(lookup(t, 0.1353, 0.006275), 17.6875, 1e-9);
  // Last interval of both axes, t = 3/4 (x1 = 2.1963), u = 1/2 (x2 = 0.24): corners 116.5, 134,
  // 130, 148; 0.125·116.5 + 0.125·134 + 0.375·130 + 0.375·148 = 135.5625.
  EXPECT_NEAR(lookup(t, 2.1963, 0.24), 135.5625, 1e-9);
  // Last slew interval at t = 1/4 (x1 = 1.5741), first load interval halfway (x2 = 0.00265):
  // corners 50, 53.5, 60, 64; 0.375·50 + 0.375·53.5 + 0.125·60 + 0.125·64 = 54.3125.
  EXPECT_NEAR(lookup(t, 1.5741, 0.00265), 54.3125, 1e-9);
  // On an added point the lookup is the entry: (0.174, 0.0122) is v[2][2] = 26.
  EXPECT_NEAR(lookup(t, 0.174, 0.0122), 26.0, 1e-12);
}
