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
