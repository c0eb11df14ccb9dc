// Scores of the surrogate study and its choice of plan
#include <cmath>
#include <iostream>
#include <limits>
#include <vector>

#include <gtest/gtest.h>

#include "study.h"
#include "util/error.h"

using namespace omleak;

namespace {

StudyScore score_of(double ratio, const std::string& state, std::vector<double> errors) {
  StudyScore score;
  score.worst_ratio = ratio;
  score.clean_ratio = ratio / 2;
  score.worst_state = state;
  score.errors_pct = std::move(errors);
  score.worst_pct = 0;
  for (double error : score.errors_pct) score.worst_pct = std::max(score.worst_pct, error);
  score.corner_pct["tt_150C_1v80"] = ratio;
  return score;
}

}  // namespace

TEST(StudyScore, WorstOfTwoInEitherOrder) {
  StudyScore low = score_of(0.3, "low", {0.1, 0.2}), high = score_of(0.7, "high", {0.4});
  for (bool swapped : {false, true}) {
    StudyScore total;
    total.add(swapped ? high : low);
    total.add(swapped ? low : high);
    EXPECT_DOUBLE_EQ(total.worst_ratio, 0.7);
    EXPECT_DOUBLE_EQ(total.clean_ratio, 0.35);
    EXPECT_EQ(total.worst_state, "high");
    EXPECT_DOUBLE_EQ(total.worst_pct, 0.4);
    EXPECT_DOUBLE_EQ(total.corner_pct.at("tt_150C_1v80"), 0.7);
    EXPECT_EQ(total.errors_pct.size(), 3u);
  }
}

TEST(StudyScore, MedianOfOddAndEvenCounts) {
  EXPECT_DOUBLE_EQ(score_of(0, "", {}).median_pct(), 0);
  EXPECT_DOUBLE_EQ(score_of(0, "", {3, 1, 2}).median_pct(), 2);
  EXPECT_DOUBLE_EQ(score_of(0, "", {4, 1, 3, 2}).median_pct(), 2.5);
}

TEST(StudyPlan, CheapestWithinTheBound) {
  std::vector<PlanCost> plans{{"lean but missing", 100, 1.0001, true},
                              {"just inside", 150, 1.0, true},
                              {"cheap but incomplete", 90, 0.2, false},
                              {"dear", 300, 0.1, true}};
  EXPECT_EQ(cheapest_plan(plans), 1);

  // Take the fewer points in either order
  std::vector<PlanCost> pair{{"first", 120, 0.5, true}, {"second", 110, 0.9, true}};
  EXPECT_EQ(cheapest_plan(pair), 1);
  std::swap(pair[0], pair[1]);
  EXPECT_EQ(cheapest_plan(pair), 0);

  EXPECT_EQ(cheapest_plan({{"over", 10, 1.5, true}}), -1);
  EXPECT_EQ(cheapest_plan({}), -1);
  EXPECT_THROW(cheapest_plan({{"garbled", 10, std::numeric_limits<double>::quiet_NaN(), true}}), Error);
  std::cout << "cheapest plan picked among " << plans.size() << " plans" << std::endl;
}
