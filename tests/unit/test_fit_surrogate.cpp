// Surrogate tests
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "fit/fit.h"
#include "util/error.h"

using omleak::Error;
using omleak::SampleGrid;
using omleak::Surrogate;

namespace {

// Make ln P linear in 1/T and VDD with unequal coefficients
double synthetic_power(double temp, double vdd) {
  return std::exp(-18.0 - 4200.0 / (temp + 273.15) + 2.7 * vdd);
}

SampleGrid typical_grid() {
  omleak::SamplePlan plan;
  omleak::Corner corner;
  corner.name = "tt_025C_1v80";
  corner.process = "tt";
  corner.temp = 25;
  corner.section = "tt";
  std::vector<omleak::Corner> corners;
  for (double vdd : {1.30, 1.80, 1.95}) {
    corner.vdd = vdd;
    corners.push_back(corner);
  }
  return omleak::plan_samples(plan, corners);
}

Eigen::MatrixXd sampled_power(const SampleGrid& grid) {
  Eigen::MatrixXd power(grid.temps.size(), grid.vdds.size());
  for (std::size_t i = 0; i < grid.temps.size(); ++i)
    for (std::size_t j = 0; j < grid.vdds.size(); ++j)
      power(i, j) = synthetic_power(grid.temps[i], grid.vdds[j]);
  return power;
}

std::string message_of(const SampleGrid& grid, const Eigen::MatrixXd& power) {
  try {
    Surrogate surrogate(grid, power);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(Surrogate, ReproducesSamples) {
  const SampleGrid grid = typical_grid();
  const Surrogate surrogate(grid, sampled_power(grid));
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) {
      const double expected = synthetic_power(temp, vdd);
      EXPECT_NEAR(surrogate.predict(temp, vdd), expected, 1e-9 * expected) << temp << " " << vdd;
    }
}

TEST(Surrogate, PredictsMidpoints) {
  const SampleGrid grid = typical_grid();
  const Surrogate surrogate(grid, sampled_power(grid));
  const std::vector<omleak::Point> points = omleak::midpoints(grid);
  ASSERT_FALSE(points.empty());
  for (const omleak::Point& point : points) {
    const double expected = synthetic_power(point.temp, point.vdd);
    EXPECT_NEAR(surrogate.predict(point.temp, point.vdd), expected, 1e-9 * expected)
        << point.temp << " C, " << point.vdd << " V";
  }
}

TEST(Surrogate, ExtrapolatesLinearlyInLogPower) {
  const SampleGrid grid = typical_grid();
  const Surrogate surrogate(grid, sampled_power(grid));
  for (auto [temp, vdd] : {std::pair{150.0, 1.8}, std::pair{-55.0, 1.8}, std::pair{25.0, 1.1},
                           std::pair{25.0, 2.2}}) {
    const double expected = synthetic_power(temp, vdd);
    EXPECT_NEAR(surrogate.predict(temp, vdd), expected, 1e-9 * expected) << temp << " " << vdd;
  }
}

TEST(Surrogate, RejectsPowersWithoutALogarithm) {
  const SampleGrid grid = typical_grid();

  // Name the zero entry
  Eigen::MatrixXd power = sampled_power(grid);
  power(2, 3) = 0;
  std::string message = message_of(grid, power);
  EXPECT_NE(message.find("(2, 3)"), std::string::npos) << message;

  // Name every negative or non-finite entry
  power = sampled_power(grid);
  power(0, 1) = -1e-12;
  power(5, 4) = std::numeric_limits<double>::quiet_NaN();
  power(11, 0) = std::numeric_limits<double>::infinity();
  message = message_of(grid, power);
  EXPECT_NE(message.find("(0, 1)"), std::string::npos) << message;
  EXPECT_NE(message.find("(5, 4)"), std::string::npos) << message;
  EXPECT_NE(message.find("(11, 0)"), std::string::npos) << message;

  // Accept the smallest positive power
  power = sampled_power(grid);
  power(2, 3) = std::numeric_limits<double>::denorm_min();
  EXPECT_EQ(message_of(grid, power), "");
}

TEST(Surrogate, RejectsAMismatchedTable) {
  const SampleGrid grid = typical_grid();
  const Eigen::MatrixXd power = sampled_power(grid);
  EXPECT_THROW(Surrogate(grid, power.topRows(11)), Error);
  EXPECT_THROW(Surrogate(grid, power.leftCols(5)), Error);
  EXPECT_THROW(Surrogate().predict(25, 1.8), Error);
}
