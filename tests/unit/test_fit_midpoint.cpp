// Midpoint checks of a surrogate
#include <gtest/gtest.h>

#include <cmath>

#include "fit/fit.h"
#include "util/error.h"

using namespace omleak;

namespace {

// ln P linear in 1/T and VDD, which the spline reproduces exactly
double truth(double temp, double vdd) { return std::exp(-20.0 - 3000.0 / (temp + 273.15) + 2.5 * vdd); }

Surrogate line_surrogate() {
  SampleGrid grid{{-40, 0, 50, 125}, {1.3, 1.6, 1.9}};
  Eigen::MatrixXd power(4, 3);
  for (int i = 0; i < 4; ++i)
    for (int j = 0; j < 3; ++j) power(i, j) = truth(grid.temps[i], grid.vdds[j]);
  return Surrogate(grid, power);
}

// A direct value whose surrogate error is `share` of a 5% bound
MidpointCheck check_at(double temp, double vdd, double share) {
  Point point{temp, vdd, PointKind::midpoint, 0};
  double predicted = truth(temp, vdd);
  double direct = predicted / (1.0 + 0.05 * share);
  return {point, direct, 0.05 * direct};
}

}  // namespace

TEST(Midpoint, JustPastTheBoundMisses) {
  MidpointMiss miss = worst_midpoint(line_surrogate(), {check_at(20, 1.45, 1.01)});
  EXPECT_NEAR(miss.ratio, 1.01, 1e-6);
  EXPECT_TRUE(miss.misses());
}

TEST(Midpoint, JustInsideTheBoundPasses) {
  MidpointMiss miss = worst_midpoint(line_surrogate(), {check_at(20, 1.45, 0.99)});
  EXPECT_NEAR(miss.ratio, 0.99, 1e-6);
  EXPECT_FALSE(miss.misses());
}

TEST(Midpoint, HalfTheBoundIsReportedAsSuch) {
  MidpointMiss above = worst_midpoint(line_surrogate(), {check_at(20, 1.45, 0.51)});
  MidpointMiss below = worst_midpoint(line_surrogate(), {check_at(20, 1.45, 0.49)});
  EXPECT_GT(above.ratio, 0.5);
  EXPECT_LT(below.ratio, 0.5);
}

TEST(Midpoint, WorstIsFoundInEitherOrder) {
  auto small = check_at(-20, 1.45, 0.2), large = check_at(90, 1.75, 0.8);
  MidpointMiss first = worst_midpoint(line_surrogate(), {small, large});
  MidpointMiss second = worst_midpoint(line_surrogate(), {large, small});
  EXPECT_NEAR(first.ratio, 0.8, 1e-6);
  EXPECT_NEAR(second.ratio, 0.8, 1e-6);
  EXPECT_EQ(first.point.temp, 90);
  EXPECT_EQ(second.point.temp, 90);
  EXPECT_NEAR(first.error_pct, 4.0, 1e-4);
}

TEST(Midpoint, NoCheckGivesNoMiss) {
  MidpointMiss miss = worst_midpoint(line_surrogate(), {});
  EXPECT_EQ(miss.ratio, 0);
  EXPECT_FALSE(miss.misses());
}

TEST(Midpoint, GarbledCheckFails) {
  auto bad = check_at(20, 1.45, 0.5);
  bad.direct_w = std::nan("");
  EXPECT_THROW(worst_midpoint(line_surrogate(), {bad}), Error);
  auto zero_bound = check_at(20, 1.45, 0.5);
  zero_bound.allowed_w = 0;
  EXPECT_THROW(worst_midpoint(line_surrogate(), {zero_bound}), Error);
}
