// Calibration ratios, medians and rank order
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include "calibrate/detail.h"
#include "util/error.h"

using namespace omleak;
using namespace omleak::calibrate;

TEST(CalibrateRatios, MedianOfOddAndEvenCounts) {
  EXPECT_DOUBLE_EQ(median({3, 1, 2}), 2);
  EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5);
  EXPECT_THROW(median({}), Error);
  EXPECT_THROW(median({1, std::nan("")}), Error);
}

TEST(CalibrateRatios, WorstIsFarthestFromOneOnALogScale) {
  // |ln 0.4| = 0.92 lies between |ln 2.4| = 0.88 and |ln 2.6| = 0.96
  EXPECT_EQ(worst_ratio({0.4, 2.4}), 0u);
  EXPECT_EQ(worst_ratio({2.4, 0.4}), 1u);
  EXPECT_EQ(worst_ratio({2.6, 0.4}), 0u);
  EXPECT_EQ(worst_ratio({0.4, 2.6}), 1u);
  EXPECT_EQ(worst_ratio({1.0}), 0u);
}

TEST(CalibrateRatios, WorstOfBadRatiosFails) {
  EXPECT_THROW(worst_ratio({}), Error);
  EXPECT_THROW(worst_ratio({1.0, 0.0}), Error);
  EXPECT_THROW(worst_ratio({-1.0}), Error);
  EXPECT_THROW(worst_ratio({std::numeric_limits<double>::infinity()}), Error);
}

TEST(CalibrateRatios, PairCountsOnlyJustPastFivePercent) {
  // 100 against 105.1 is 4.85% of the larger and 100 against 105.3 is 5.03%
  PairCount under = misranked_pairs({105.1, 100}, {100, 200}, 0.05);
  EXPECT_EQ(under.counted, 0u);
  PairCount past = misranked_pairs({105.3, 100}, {100, 200}, 0.05);
  EXPECT_EQ(past.counted, 1u);
  EXPECT_EQ(past.misranked, 1u);

  // The own side must also differ
  PairCount own_close = misranked_pairs({100, 200}, {105.1, 100}, 0.05);
  EXPECT_EQ(own_close.counted, 0u);
}

TEST(CalibrateRatios, PairOrderCountsInBothOrders) {
  PairCount same = misranked_pairs({1, 2, 4}, {10, 20, 40}, 0.05);
  EXPECT_EQ(same.counted, 3u);
  EXPECT_EQ(same.misranked, 0u);
  PairCount swapped = misranked_pairs({2, 1, 4}, {10, 20, 40}, 0.05);
  EXPECT_EQ(swapped.misranked, 1u);
  ASSERT_EQ(swapped.examples.size(), 1u);
  EXPECT_EQ(swapped.examples[0], (std::pair<size_t, size_t>{0, 1}));
  PairCount reversed = misranked_pairs({10, 20, 40}, {2, 1, 4}, 0.05);
  EXPECT_EQ(reversed.misranked, 1u);
}

TEST(CalibrateRatios, PairCountOfBadInputFails) {
  EXPECT_THROW(misranked_pairs({1, 2}, {1}, 0.05), Error);
  EXPECT_THROW(misranked_pairs({1, 0}, {1, 2}, 0.05), Error);
  EXPECT_THROW(misranked_pairs({1, 2}, {1, std::nan("")}, 0.05), Error);
}
