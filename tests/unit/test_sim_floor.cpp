// gmin floor study choice
#include <gtest/gtest.h>

#include <cmath>

#include "sim/floor.h"
#include "util/error.h"

using namespace omleak;

namespace {

const double femto = 1e-15;
const std::vector<double> gmins{1e-12, 1e-13, 1e-14, 1e-15, 1e-16, 1e-17};

// A reading that falls by `drop` fW per decade down to `steps` decades, then stays flat
FloorReading falling(const std::string& label, double base_fw, std::vector<double> drops_fw) {
  FloorReading reading{label, {}};
  double value = base_fw;
  for (size_t k = 0; k < gmins.size(); ++k) {
    reading.power_w.push_back(value * femto);
    if (k < drops_fw.size()) value -= drops_fw[k];
  }
  return reading;
}

}  // namespace

TEST(Floor, MoveJustPastTheLimitMovesTheChoiceDown) {
  // Moves over the next two decades: step 1 sees 0.0501 + 0.0501 = 0.1002 fW
  auto past = falling("past", 20, {5, 0.0501, 0.0501, 0, 0});
  FloorChoice choice = choose_gmin(gmins, {past}, 0.1 * femto);
  EXPECT_EQ(choice.index, 2u);
  EXPECT_DOUBLE_EQ(choice.gmin, 1e-14);
}

TEST(Floor, MoveJustInsideTheLimitHolds) {
  auto inside = falling("inside", 20, {5, 0.0499, 0.0499, 0, 0});
  FloorChoice choice = choose_gmin(gmins, {inside}, 0.1 * femto);
  EXPECT_EQ(choice.index, 1u);
  EXPECT_NEAR(choice.worst_move_w[1], 0.0998 * femto, 1e-21);
}

TEST(Floor, WorstStateInEitherOrder) {
  auto small = falling("small", 20, {1, 0.01, 0, 0, 0});
  auto large = falling("large", 30, {3, 0.02, 0, 0, 0});
  FloorChoice first = choose_gmin(gmins, {small, large}, 0.1 * femto);
  FloorChoice second = choose_gmin(gmins, {large, small}, 0.1 * femto);
  EXPECT_EQ(first.worst_label[0], "large");
  EXPECT_EQ(second.worst_label[0], "large");
  EXPECT_NEAR(first.worst_move_w[0], 3.02 * femto, 1e-21);
  EXPECT_EQ(first.index, second.index);
}

TEST(Floor, WanderIsTheSpreadBelowTheChoice) {
  auto wandering = falling("wandering", 20, {5, 0.03, -0.05, 0.04, 0});
  auto flat = falling("flat", 20, {5, 0, 0, 0, 0});
  FloorChoice first = choose_gmin(gmins, {flat, wandering}, 0.1 * femto);
  FloorChoice second = choose_gmin(gmins, {wandering, flat}, 0.1 * femto);
  ASSERT_EQ(first.index, 1u);
  EXPECT_NEAR(first.wander_w, 0.05 * femto, 1e-21);
  EXPECT_EQ(first.wander_label, "wandering");
  EXPECT_EQ(second.wander_label, "wandering");
}

TEST(Floor, MoveCountsAsFarAsBothSidesMove) {
  // The source side wanders by 0.5 fW at step 1 while the sink side moves 0.0999 fW: it holds
  auto wanders = falling("wanders", 20, {5, 0.5, -0.5, 0, 0});
  wanders.sink_w = falling("", 20, {5, 0.0999, 0, 0, 0}).power_w;
  FloorChoice holds = choose_gmin(gmins, {wanders}, 0.1 * femto);
  EXPECT_EQ(holds.index, 1u);
  EXPECT_NEAR(holds.worst_move_w[1], 0.0999 * femto, 1e-21);

  // A move of 0.1001 fW on both sides does not hold, in either order of the sides' sizes
  auto both = falling("both", 20, {5, 0.1001, 0, 0, 0});
  both.sink_w = falling("", 20, {5, 0.3, 0, 0, 0}).power_w;
  EXPECT_EQ(choose_gmin(gmins, {both}, 0.1 * femto).index, 2u);
  std::swap(both.power_w, both.sink_w);
  EXPECT_EQ(choose_gmin(gmins, {both}, 0.1 * femto).index, 2u);

  // Without a sink side the source side alone counts
  wanders.sink_w.clear();
  EXPECT_EQ(choose_gmin(gmins, {wanders}, 0.1 * femto).index, 3u);
}

TEST(Floor, GarbledSinkSideFails) {
  auto reading = falling("short", 20, {});
  reading.sink_w = {1e-15, 1e-15};
  EXPECT_THROW(choose_gmin(gmins, {reading}, 0.1 * femto), Error);
  reading.sink_w = reading.power_w;
  reading.sink_w[2] = std::nan("");
  EXPECT_THROW(choose_gmin(gmins, {reading}, 0.1 * femto), Error);
}

TEST(Floor, NoHoldingGminFails) {
  auto never = falling("never", 100, {5, 5, 5, 5, 5});
  EXPECT_THROW(choose_gmin(gmins, {never}, 0.1 * femto), Error);
}

TEST(Floor, GarbledReadingsFail) {
  auto short_reading = falling("short", 20, {});
  short_reading.power_w.pop_back();
  EXPECT_THROW(choose_gmin(gmins, {short_reading}, 0.1 * femto), Error);
  auto nan_reading = falling("nan", 20, {});
  nan_reading.power_w[3] = std::nan("");
  EXPECT_THROW(choose_gmin(gmins, {nan_reading}, 0.1 * femto), Error);
  EXPECT_THROW(choose_gmin({1e-12, 1e-13}, {}, 0.1 * femto), Error);
  EXPECT_THROW(choose_gmin({1e-13, 1e-12, 1e-14}, {falling("x", 1, {})}, 0.1 * femto), Error);
  EXPECT_THROW(choose_gmin(gmins, {}, 0.1 * femto), Error);
}

TEST(FloorCheck, SolvesDownToTwoDecadesBelowTheConfiguredGmin) {
  std::vector<double> study;
  for (int exponent = -12; exponent >= -24; --exponent) study.push_back(std::pow(10.0, exponent));
  auto needed = gmins_for_check(study, 1e-18);
  ASSERT_EQ(needed.size(), 9u);
  EXPECT_DOUBLE_EQ(needed.front(), 1e-12);
  EXPECT_DOUBLE_EQ(needed.back(), 1e-20);
  EXPECT_EQ(gmins_for_check(study, 1e-12).size(), 3u);
  EXPECT_EQ(gmins_for_check(study, 1e-22).size(), 13u);

  // A gmin off the steps, or without two steps below it, cannot be checked
  EXPECT_THROW(gmins_for_check(study, 3e-18), Error);
  EXPECT_THROW(gmins_for_check(study, 1e-23), Error);
  EXPECT_THROW(gmins_for_check(study, 1e-24), Error);
  EXPECT_THROW(gmins_for_check({}, 1e-18), Error);
}

TEST(FloorCheck, CheckLadderGivesTheStudysChoice) {
  // The full study chooses step 2; the check's ladder ends two steps below it and agrees
  auto reading = falling("state", 20, {5, 0.0501, 0.0501, 0, 0});
  auto full = choose_gmin(gmins, {reading}, 0.1 * femto);
  ASSERT_EQ(full.index, 2u);
  std::vector<double> needed = gmins_for_check(gmins, gmins[2]);
  ASSERT_EQ(needed.size(), 5u);
  FloorReading cut = reading;
  cut.power_w.resize(needed.size());
  auto checked = evaluate_floor(needed, {cut}, 0.1 * femto);
  ASSERT_TRUE(checked.found);
  EXPECT_EQ(checked.index, 2u);
  EXPECT_DOUBLE_EQ(checked.gmin, full.gmin);
}

TEST(FloorCheck, ConfiguredGminThatDoesNotHoldIsFoundNowhere) {
  // The move at the configured step 1 is 0.1002 fW: no step of the check's ladder holds
  auto reading = falling("state", 20, {5, 0.0501, 0.0501, 0, 0});
  std::vector<double> needed = gmins_for_check(gmins, gmins[1]);
  reading.power_w.resize(needed.size());
  auto checked = evaluate_floor(needed, {reading}, 0.1 * femto);
  EXPECT_FALSE(checked.found);
  ASSERT_EQ(checked.worst_move_w.size(), 2u);
  EXPECT_NEAR(checked.worst_move_w[1], 0.1002 * femto, 1e-21);
  EXPECT_THROW(choose_gmin(needed, {reading}, 0.1 * femto), Error);
}

TEST(FloorGroups, WanderAndSmallestPerClassInEitherOrder) {
  // Readings flat from step 2 on but for a small wander
  auto flat = [](const std::string& label, const std::string& group, double value_fw, double wander_fw) {
    FloorReading reading{label, {}, group};
    for (size_t k = 0; k < gmins.size(); ++k)
      reading.power_w.push_back((k < 2 ? value_fw + 100 : value_fw + (k % 2 ? wander_fw : 0)) * femto);
    return reading;
  };
  std::vector<FloorReading> readings = {flat("a1", "single", 20, 0.05), flat("b1", "multi", 40, 0.3),
                                        flat("a2", "single", 13, 0.2), flat("b2", "multi", 45, 0.1)};
  auto groups = floor_by_group(readings, 2);
  ASSERT_EQ(groups.size(), 2u);
  EXPECT_EQ(groups[0].group, "single");
  EXPECT_NEAR(groups[0].wander_w, 0.2 * femto, 1e-6 * femto);
  EXPECT_EQ(groups[0].wander_label, "a2");
  EXPECT_NEAR(groups[0].smallest_w, 13 * femto, 1e-6 * femto);
  EXPECT_EQ(groups[0].smallest_label, "a2");
  EXPECT_EQ(groups[1].group, "multi");
  EXPECT_NEAR(groups[1].wander_w, 0.3 * femto, 1e-6 * femto);
  EXPECT_EQ(groups[1].wander_label, "b1");
  EXPECT_NEAR(groups[1].smallest_w, 40 * femto, 1e-6 * femto);
  EXPECT_EQ(groups[1].smallest_label, "b1");

  // Above the chosen step the large values do not count
  EXPECT_NEAR(floor_by_group(readings, 1)[0].wander_w, 100 * femto, 1e-6 * femto);
}

TEST(FloorGroups, GarbledReadingsFail) {
  FloorReading good{"a", std::vector<double>(gmins.size(), 1e-15), "single"};
  FloorReading short_one{"b", {1e-15, 1e-15}, "single"};
  FloorReading not_finite = good;
  not_finite.power_w[3] = std::nan("");
  EXPECT_THROW(floor_by_group({}, 0), Error);
  EXPECT_THROW(floor_by_group({good, short_one}, 0), Error);
  EXPECT_THROW(floor_by_group({good, not_finite}, 0), Error);
  EXPECT_THROW(floor_by_group({good}, gmins.size() - 1), Error);
}
