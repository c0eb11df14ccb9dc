// Sample plan tests
#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "fit/fit.h"
#include "util/error.h"

using omleak::Corner;
using omleak::Error;
using omleak::Point;
using omleak::PointKind;
using omleak::SampleGrid;
using omleak::SamplePlan;

namespace {

Corner tt_corner(const std::string& name, double temp, double vdd) {
  Corner corner;
  corner.name = name;
  corner.process = "tt";
  corner.temp = temp;
  corner.vdd = vdd;
  corner.section = "tt";
  return corner;
}

std::vector<Corner> tt_corners() {
  return {tt_corner("tt_025C_1v80", 25, 1.80),  tt_corner("tt_100C_1v80", 100, 1.80),
          tt_corner("tt_n20C_1v45", -20, 1.45), tt_corner("tt_060C_1v60", 60, 1.60),
          tt_corner("tt_085C_1v30", 85, 1.30),  tt_corner("tt_110C_1v90", 110, 1.90),
          tt_corner("tt_040C_1v95", 40, 1.95),  tt_corner("tt_150C_1v80", 150, 1.80)};
}

SamplePlan standard_plan() {
  SamplePlan plan;
  plan.temperatures = 12;
  plan.temp_low = -40;
  plan.temp_high = 125;
  plan.voltages = 6;
  plan.vdd_margin = 0.05;
  return plan;
}

double inverse_kelvin(double temp) { return 1.0 / (temp + 273.15); }

void expect_valid(const SampleGrid& grid, std::size_t temps, std::size_t vdds) {
  ASSERT_EQ(grid.temps.size(), temps);
  ASSERT_EQ(grid.vdds.size(), vdds);
  for (double value : grid.temps) EXPECT_TRUE(std::isfinite(value));
  for (double value : grid.vdds) EXPECT_TRUE(std::isfinite(value));
  for (std::size_t i = 1; i < grid.temps.size(); ++i) EXPECT_GT(grid.temps[i], grid.temps[i - 1]);
  for (std::size_t j = 1; j < grid.vdds.size(); ++j) EXPECT_GT(grid.vdds[j], grid.vdds[j - 1]);
}

std::string message_of(const SampleGrid& grid, const std::vector<Corner>& corners) {
  try {
    omleak::check_held_out(grid, corners);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(PlanSamples, TypicalCorners) {
  const std::vector<Corner> corners = tt_corners();
  const SampleGrid grid = omleak::plan_samples(standard_plan(), corners);
  expect_valid(grid, 12, 6);

  // Check voltages 1.25 V to 2.00 V in 0.15 V steps
  const std::vector<double> vdds = {1.25, 1.40, 1.55, 1.70, 1.85, 2.00};
  for (std::size_t j = 0; j < vdds.size(); ++j) EXPECT_NEAR(grid.vdds[j], vdds[j], 1e-12);

  // Check temperatures -40 C to the hottest corner's 150 C evenly spaced in 1/T
  EXPECT_EQ(grid.temps.front(), -40.0);
  EXPECT_EQ(grid.temps.back(), 150.0);
  const double step = (inverse_kelvin(150) - inverse_kelvin(-40)) / 11;
  for (std::size_t i = 1; i < grid.temps.size(); ++i) {
    const double actual = inverse_kelvin(grid.temps[i]) - inverse_kelvin(grid.temps[i - 1]);
    EXPECT_NEAR(actual, step, 1e-12 * std::abs(step)) << "interval " << i;
  }

  // Check that every corner stays off the samples
  for (const Corner& corner : corners)
    for (double temp : grid.temps)
      for (double vdd : grid.vdds)
        EXPECT_FALSE(std::abs(temp - corner.temp) < 1e-6 && std::abs(vdd - corner.vdd) < 1e-6)
            << corner.name << " lies on a sample";
}

TEST(PlanSamples, FailsWhenACornerLandsOnASample) {
  // Place a corner on the 150 C, 1.70 V sample
  std::vector<Corner> corners = tt_corners();
  corners.push_back(tt_corner("tt_150C_1v70", 150, 1.70));
  try {
    omleak::plan_samples(standard_plan(), corners);
    FAIL() << "no Error thrown";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("tt_150C_1v70"), std::string::npos)
        << error.what();
  }
}

// The samples reach a corner beyond either end of the characterised range and no further
TEST(PlanSamples, WidenToTheListedTemperatures) {
  auto ends = [](std::vector<Corner> corners) {
    const SampleGrid grid = omleak::plan_samples(standard_plan(), corners);
    return std::make_pair(grid.temps.front(), grid.temps.back());
  };
  EXPECT_EQ(ends({tt_corner("tt_025C_1v80", 25, 1.80), tt_corner("tt_100C_1v80", 100, 1.80)}),
            std::make_pair(-40.0, 125.0));
  EXPECT_EQ(ends({tt_corner("tt_125C_1v80", 125, 1.80)}), std::make_pair(-40.0, 125.0));
  EXPECT_EQ(ends({tt_corner("hot", 125.5, 1.80)}), std::make_pair(-40.0, 125.5));
  EXPECT_EQ(ends({tt_corner("cold", -40.5, 1.80)}), std::make_pair(-40.5, 125.0));
  EXPECT_EQ(ends({tt_corner("hot", 150, 1.80), tt_corner("cold", -55, 1.80)}), std::make_pair(-55.0, 150.0));
  EXPECT_EQ(ends({tt_corner("cold", -55, 1.80), tt_corner("hot", 150, 1.80)}), std::make_pair(-55.0, 150.0));
  EXPECT_EQ(ends({tt_corner("hot", 150, 1.80), tt_corner("hotter", 175, 1.80)}), std::make_pair(-40.0, 175.0));
  EXPECT_EQ(ends({tt_corner("hotter", 175, 1.80), tt_corner("hot", 150, 1.80)}), std::make_pair(-40.0, 175.0));
  EXPECT_THROW(ends({tt_corner("impossible", -300, 1.80)}), Error);
  EXPECT_THROW(ends({tt_corner("garbled", std::numeric_limits<double>::quiet_NaN(), 1.80)}), Error);
}

TEST(CheckHeldOut, CornerOnASampleThrows) {
  const SampleGrid grid = omleak::plan_samples(standard_plan(), tt_corners());

  // Flag a corner exactly on a sample
  std::vector<Corner> corners = tt_corners();
  corners.push_back(tt_corner("tt_onsample", grid.temps[3], grid.vdds[2]));
  const std::string message = message_of(grid, corners);
  EXPECT_NE(message.find("tt_onsample"), std::string::npos) << message;
  EXPECT_EQ(message.find("tt_025C_1v80"), std::string::npos) << message;
}

TEST(CheckHeldOut, CornerJustOffASamplePasses) {
  const SampleGrid grid = omleak::plan_samples(standard_plan(), tt_corners());

  // Move it 1e-6 away in either axis and either direction
  for (auto [dt, dv] : {std::pair{1e-6, 0.0}, std::pair{-1e-6, 0.0}, std::pair{0.0, 1e-6},
                        std::pair{0.0, -1e-6}}) {
    const std::vector<Corner> corners = {
        tt_corner("tt_offsample", grid.temps[3] + dt, grid.vdds[2] + dv)};
    EXPECT_NO_THROW(omleak::check_held_out(grid, corners)) << dt << " " << dv;
  }
}

TEST(PlanSamples, SingleCorner) {
  const SampleGrid grid = omleak::plan_samples(standard_plan(), {tt_corner("tt_025C_1v80", 25, 1.80)});
  expect_valid(grid, 12, 6);
  EXPECT_NEAR(grid.vdds.front(), 1.75, 1e-12);
  EXPECT_NEAR(grid.vdds.back(), 1.85, 1e-12);
}

TEST(PlanSamples, CornersSharingOneVoltage) {
  const std::vector<Corner> corners = {tt_corner("tt_025C_1v80", 25, 1.80),
                                       tt_corner("tt_100C_1v80", 100, 1.80),
                                       tt_corner("tt_150C_1v80", 150, 1.80)};
  const SampleGrid grid = omleak::plan_samples(standard_plan(), corners);
  expect_valid(grid, 12, 6);
  EXPECT_NEAR(grid.vdds.front(), 1.75, 1e-12);
  EXPECT_NEAR(grid.vdds.back(), 1.85, 1e-12);
  EXPECT_NEAR(grid.vdds[1] - grid.vdds[0], 0.02, 1e-12);
}

TEST(PlanSamples, LimitsOfTheCounts) {
  SamplePlan plan = standard_plan();
  const std::vector<Corner> corners = tt_corners();

  // Accept two temperatures and one voltage
  plan.temperatures = 2;
  plan.voltages = 1;
  const SampleGrid grid = omleak::plan_samples(plan, corners);
  expect_valid(grid, 2, 1);
  EXPECT_EQ(grid.temps.front(), -40.0);
  EXPECT_EQ(grid.temps.back(), 150.0) << "the hottest corner";
  EXPECT_NEAR(grid.vdds.front(), 1.625, 1e-12);

  // Reject one temperature, zero voltages and zero corners
  plan = standard_plan();
  plan.temperatures = 1;
  EXPECT_THROW(omleak::plan_samples(plan, corners), Error);
  plan = standard_plan();
  plan.voltages = 0;
  EXPECT_THROW(omleak::plan_samples(plan, corners), Error);
  EXPECT_THROW(omleak::plan_samples(standard_plan(), {}), Error);
}

TEST(PlanSamples, RejectsBadRanges) {
  const std::vector<Corner> corners = tt_corners();

  // Reject a falling or empty temperature range
  SamplePlan plan = standard_plan();
  plan.temp_low = 125;
  plan.temp_high = -40;
  EXPECT_THROW(omleak::plan_samples(plan, corners), Error);
  plan.temp_low = plan.temp_high = 25;
  EXPECT_THROW(omleak::plan_samples(plan, corners), Error);

  // Reject a range reaching absolute zero
  plan = standard_plan();
  plan.temp_low = -273.15;
  EXPECT_THROW(omleak::plan_samples(plan, corners), Error);

  // Reject a negative margin, and no margin on a zero span
  plan = standard_plan();
  plan.vdd_margin = -0.01;
  EXPECT_THROW(omleak::plan_samples(plan, corners), Error);
  plan.vdd_margin = 0;
  EXPECT_THROW(omleak::plan_samples(plan, {tt_corner("tt_025C_1v80", 25, 1.80)}), Error);

  // Reject a corner without a usable voltage
  plan = standard_plan();
  EXPECT_THROW(omleak::plan_samples(
                   plan, {tt_corner("tt_nan", 25, std::numeric_limits<double>::quiet_NaN())}),
               Error);
}

TEST(Midpoints, CountOrderAndPlacement) {
  SampleGrid grid;
  grid.temps = {-40, 25, 125};
  grid.vdds = {1.2, 1.5, 1.8, 2.0};
  const std::vector<Point> points = omleak::midpoints(grid);

  // Expect 2 x 4 along T, 3 x 3 along VDD and 2 x 3 cell centres
  ASSERT_EQ(points.size(), 2u * 4 + 3u * 3 + 2u * 3);
  for (const Point& point : points) EXPECT_EQ(point.kind, PointKind::midpoint);

  auto strictly_between = [](double value, double low, double high) {
    return value > low && value < high;
  };
  std::size_t k = 0;

  // Check midpoints along T
  for (std::size_t j = 0; j < 4; ++j) {
    for (std::size_t i = 0; i < 2; ++i, ++k) {
      EXPECT_TRUE(strictly_between(points[k].temp, grid.temps[i], grid.temps[i + 1])) << k;
      EXPECT_EQ(points[k].vdd, grid.vdds[j]) << k;
    }
  }

  // Check midpoints along VDD
  for (std::size_t i = 0; i < 3; ++i) {
    for (std::size_t j = 0; j < 3; ++j, ++k) {
      EXPECT_EQ(points[k].temp, grid.temps[i]) << k;
      EXPECT_TRUE(strictly_between(points[k].vdd, grid.vdds[j], grid.vdds[j + 1])) << k;
      EXPECT_NEAR(points[k].vdd, 0.5 * (grid.vdds[j] + grid.vdds[j + 1]), 1e-12) << k;
    }
  }

  // Check cell centres
  for (std::size_t i = 0; i < 2; ++i) {
    for (std::size_t j = 0; j < 3; ++j, ++k) {
      EXPECT_TRUE(strictly_between(points[k].temp, grid.temps[i], grid.temps[i + 1])) << k;
      EXPECT_TRUE(strictly_between(points[k].vdd, grid.vdds[j], grid.vdds[j + 1])) << k;
    }
  }
}

TEST(Midpoints, TemperatureIsTheMeanInInverseKelvin) {
  SampleGrid grid;
  grid.temps = {-40, 125};
  grid.vdds = {1.8};
  const std::vector<Point> points = omleak::midpoints(grid);
  ASSERT_EQ(points.size(), 1u);

  const double mean_inverse = 0.5 * (inverse_kelvin(-40) + inverse_kelvin(125));
  EXPECT_NEAR(inverse_kelvin(points[0].temp), mean_inverse, 1e-12 * mean_inverse);

  // Expect it below the mean in C, about 29.8 C against 42.5 C
  EXPECT_LT(points[0].temp, 42.5);
  EXPECT_NEAR(points[0].temp, 1.0 / mean_inverse - 273.15, 1e-9);
}

TEST(Extrapolation, FlagsEachLimit) {
  SampleGrid grid;
  grid.temps = {-40, 25, 125};
  grid.vdds = {1.25, 1.625, 2.0};
  const double step = 1e-9;
  auto flags = [&](double temp, double vdd) {
    return omleak::extrapolation(grid, -40, 125, temp, vdd);
  };

  // Accept points on and just inside every limit
  for (double temp : {-40.0, -40.0 + step, 125.0 - step, 125.0})
    for (double vdd : {1.25, 1.25 + step, 2.0 - step, 2.0}) EXPECT_FALSE(flags(temp, vdd).any());

  // Flag temperature just outside each limit
  for (double temp : {-40.0 - step, 125.0 + step}) {
    const omleak::Extrapolation result = flags(temp, 1.625);
    EXPECT_TRUE(result.temp) << temp;
    EXPECT_FALSE(result.vdd) << temp;
    EXPECT_TRUE(result.any());
  }

  // Flag voltage just outside each limit
  for (double vdd : {1.25 - step, 2.0 + step}) {
    const omleak::Extrapolation result = flags(25, vdd);
    EXPECT_FALSE(result.temp) << vdd;
    EXPECT_TRUE(result.vdd) << vdd;
    EXPECT_TRUE(result.any());
  }

  // Flag both at once
  const omleak::Extrapolation both = flags(150, 1.0);
  EXPECT_TRUE(both.temp);
  EXPECT_TRUE(both.vdd);
}

TEST(Extrapolation, RejectsMissingInputs) {
  SampleGrid grid;
  grid.temps = {-40, 125};
  EXPECT_THROW(omleak::extrapolation(grid, -40, 125, 25, 1.8), Error);
  grid.vdds = {1.25, 2.0};
  EXPECT_THROW(
      omleak::extrapolation(grid, -40, 125, std::numeric_limits<double>::quiet_NaN(), 1.8),
      Error);
  EXPECT_THROW(
      omleak::extrapolation(grid, -40, 125, 25, std::numeric_limits<double>::quiet_NaN()),
      Error);
}

TEST(PlanSamples, VoltageStepSetsTheCount) {
  SamplePlan plan = standard_plan();
  plan.voltages = 3;
  plan.voltage_step = 0.25;

  // Span tt's 1.25 V to 2.00 V in 0.25 V steps, one more voltage than three
  SampleGrid grid = omleak::plan_samples(plan, tt_corners());
  expect_valid(grid, 12, 4);
  EXPECT_NEAR(grid.vdds[1] - grid.vdds[0], 0.25, 1e-12);

  // Keep the minimum where the span is narrow
  grid = omleak::plan_samples(plan, {tt_corner("tt_025C_1v80", 25, 1.80), tt_corner("tt_040C_1v95", 40, 1.95)});
  expect_valid(grid, 12, 3);

  // Take a step just past the span's third and get five voltages
  plan.voltage_step = 0.75 / 3 - 1e-6;
  expect_valid(omleak::plan_samples(plan, tt_corners()), 12, 5);

  plan.voltage_step = -0.1;
  EXPECT_THROW(omleak::plan_samples(plan, tt_corners()), Error);
}

// One corner and no margin give a zero span: one voltage, and no step divides by it
TEST(PlanSamples, ZeroSpanWithAStep) {
  SamplePlan plan = standard_plan();
  plan.vdd_margin = 0;
  plan.voltages = 1;
  plan.voltage_step = 0.25;
  const SampleGrid grid = omleak::plan_samples(plan, {tt_corner("tt_025C_1v80", 25, 1.80)});
  expect_valid(grid, 12, 1);
  EXPECT_DOUBLE_EQ(grid.vdds[0], 1.80);
  plan.voltages = 3;
  EXPECT_THROW(omleak::plan_samples(plan, {tt_corner("tt_025C_1v80", 25, 1.80)}), Error);
}
