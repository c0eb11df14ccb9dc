// Check points and refinement
#include <cmath>
#include <iostream>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "fit/fit.h"
#include "fit/forms.h"
#include "util/error.h"

using namespace omleak;

namespace {

SampleGrid small_grid() {
  SampleGrid grid;
  grid.temps = {-40, 0, 50, 125};
  grid.vdds = {1.2, 1.5, 1.8};
  return grid;
}

CheckOutcome along_temperature(double temp, double vdd, double ratio) {
  CheckOutcome outcome;
  outcome.check.point = {temp, vdd, PointKind::midpoint, 0};
  outcome.check.along_temperature = true;
  outcome.ratio = ratio;
  return outcome;
}

CheckOutcome along_voltage(double temp, double vdd, double ratio) {
  CheckOutcome outcome = along_temperature(temp, vdd, ratio);
  outcome.check.along_temperature = false;
  return outcome;
}

// Make a state whose only part is the channel, from VPWR into VGND
Reading channel_reading(double vdd, double power_w) {
  Reading reading;
  reading.vdd = vdd;
  reading.power_w = power_w;
  reading.currents.vpwr = power_w / vdd;
  reading.currents.vgnd = -power_w / vdd;
  return reading;
}

}  // namespace

TEST(CheckPoints, EdgesPattern) {
  SampleGrid grid = small_grid();
  auto checks = check_points(grid, "edges");

  // Expect 3 T-midpoints on each of two lines and 2 V-midpoints at each of three temperatures
  ASSERT_EQ(checks.size(), 2u * 3u + 3u * 2u);
  int along_t = 0;
  for (const auto& check : checks) {
    EXPECT_EQ(check.point.kind, PointKind::midpoint);
    if (check.along_temperature) {
      ++along_t;
      EXPECT_TRUE(check.point.vdd == 1.2 || check.point.vdd == 1.8) << check.point.vdd;
    } else {
      EXPECT_TRUE(check.point.temp == -40 || check.point.temp == 50 || check.point.temp == 125) << check.point.temp;
    }
  }
  EXPECT_EQ(along_t, 6);
  EXPECT_NEAR(checks[0].point.temp, middle_temperature(-40, 0), 1e-12);
  std::cout << "edges pattern: " << checks.size() << " checks on a 4 x 3 grid" << std::endl;
}

TEST(CheckPoints, LeanPattern) {
  auto checks = check_points(small_grid(), "lean");

  // Expect 3 T-midpoints on the lowest voltage and 2 V-midpoints at the coldest and hottest temperature
  ASSERT_EQ(checks.size(), 3u + 2u * 2u);
  for (const auto& check : checks) {
    if (check.along_temperature) EXPECT_EQ(check.point.vdd, 1.2);
    else EXPECT_TRUE(check.point.temp == -40 || check.point.temp == 125) << check.point.temp;
  }
}

TEST(CheckPoints, LinesPatternChecksEverySampleLine) {
  const SampleGrid grid = small_grid();
  auto checks = check_points(grid, "lines");

  // Expect 3 T-midpoints on each of the three voltages and 2 V-midpoints at each of the four temperatures
  ASSERT_EQ(checks.size(), 3u * 3u + 4u * 2u);
  std::vector<int> per_voltage(3, 0), per_temperature(4, 0);
  for (const auto& check : checks) {
    if (check.along_temperature) {
      for (size_t j = 0; j < grid.vdds.size(); ++j) per_voltage[j] += check.point.vdd == grid.vdds[j];
    } else {
      for (size_t i = 0; i < grid.temps.size(); ++i) per_temperature[i] += check.point.temp == grid.temps[i];
      EXPECT_TRUE(std::abs(check.point.vdd - 1.35) < 1e-12 || std::abs(check.point.vdd - 1.65) < 1e-12)
          << check.point.vdd;
    }
  }
  EXPECT_EQ(per_voltage, (std::vector<int>{3, 3, 3}));
  EXPECT_EQ(per_temperature, (std::vector<int>{2, 2, 2, 2}));
  std::cout << "lines pattern: " << checks.size() << " checks on a 4 x 3 grid" << std::endl;
}

TEST(CheckPoints, AllPatternIsEveryMidpoint) {
  SampleGrid grid = small_grid();
  auto checks = check_points(grid, "all");
  EXPECT_EQ(checks.size(), midpoints(grid).size());
  int along_v = 0;
  for (const auto& check : checks) along_v += !check.along_temperature;
  EXPECT_EQ(along_v, 4 * 2);
}

TEST(CheckPoints, SingleVoltageHasNoVoltageChecks) {
  SampleGrid grid = small_grid();
  grid.vdds = {1.8};
  auto checks = check_points(grid, "edges");
  ASSERT_EQ(checks.size(), 3u);
  for (const auto& check : checks) EXPECT_TRUE(check.along_temperature);
}

TEST(CheckPoints, UnknownPatternThrows) {
  EXPECT_THROW(check_points(small_grid(), "corners"), Error);
  EXPECT_THROW(check_points(SampleGrid(), "edges"), Error);
}

TEST(Refine, JustOverHalfTheBoundAddsALine) {
  SampleGrid grid = small_grid();
  double temp = middle_temperature(0, 50);
  auto refinement = refine_grid(grid, {along_temperature(temp, 1.2, 0.5001)}, 3, 0, 0, {});
  ASSERT_EQ(refinement.temps.size(), 1u);
  EXPECT_DOUBLE_EQ(refinement.temps[0], temp);
  EXPECT_TRUE(refinement.vdds.empty());
  EXPECT_FALSE(refinement.capped);
}

TEST(Refine, JustUnderHalfTheBoundAddsNothing) {
  SampleGrid grid = small_grid();
  auto refinement = refine_grid(grid, {along_temperature(middle_temperature(0, 50), 1.2, 0.4999),
                                       along_voltage(-40, 1.35, 0.5)},
                                3, 0, 0, {});
  EXPECT_TRUE(refinement.temps.empty());
  EXPECT_TRUE(refinement.vdds.empty());
}

TEST(Refine, LimitKeepsTheWorstInEitherOrder) {
  SampleGrid grid = small_grid();
  double cold = middle_temperature(-40, 0), hot = middle_temperature(50, 125);
  for (bool swapped : {false, true}) {
    std::vector<CheckOutcome> outcomes{along_temperature(cold, 1.2, swapped ? 0.9 : 0.7),
                                       along_temperature(hot, 1.8, swapped ? 0.7 : 0.9)};
    auto refinement = refine_grid(grid, outcomes, 2, 1, 0, {});
    ASSERT_EQ(refinement.temps.size(), 1u);
    EXPECT_DOUBLE_EQ(refinement.temps[0], swapped ? cold : hot);
    EXPECT_TRUE(refinement.capped);
  }

  // Add nothing once the limit is reached
  auto full = refine_grid(grid, {along_voltage(0, 1.35, 2.0)}, 2, 0, 2, {});
  EXPECT_TRUE(full.vdds.empty());
  EXPECT_TRUE(full.capped);
}

TEST(Refine, NewLineMovesOffAListedCorner) {
  SampleGrid grid = small_grid();
  Corner corner;
  corner.name = "tt_025C_1v65";
  corner.temp = 25;
  corner.vdd = 1.65;
  auto refinement = refine_grid(grid, {along_voltage(50, 1.65, 0.8), along_temperature(25, 1.2, 0.8)}, 3, 0, 0,
                                {corner});
  ASSERT_EQ(refinement.vdds.size(), 1u);
  ASSERT_EQ(refinement.temps.size(), 1u);
  EXPECT_NEAR(refinement.vdds[0], 1.66, 1e-12);
  EXPECT_NEAR(refinement.temps[0], 25.5, 1e-12);
  SampleGrid extended = extend_grid(grid, refinement);
  EXPECT_NO_THROW(check_held_out(extended, {corner}));
}

TEST(Refine, BadInputThrows) {
  SampleGrid grid = small_grid();
  EXPECT_THROW(refine_grid(grid, {along_temperature(10, 1.2, std::nan(""))}, 3, 0, 0, {}), Error);
  Refinement twice;
  twice.temps = {50};
  EXPECT_THROW(extend_grid(grid, twice), Error);
}

// A check that misses by just over half the bound refines the grid, and one just under does not
TEST(Refine, SurrogateMissTriggersAtHalfTheBound) {
  SampleGrid grid = small_grid();
  auto power = [](double temp, double vdd) { return 1e-13 * std::exp(0.04 * temp + 1.5 * vdd); };
  StateTable table;
  table.label = "line";
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) table.readings.push_back(channel_reading(vdd, power(temp, vdd)));
  FitSettings settings;
  settings.form = Form::split;
  auto models = fit_cell(settings, grid, {table});
  ASSERT_EQ(models.size(), 1u);

  // Place the direct value 0.51 and 0.49 of a 5% class bound above the surrogate
  double temp = middle_temperature(0, 50), vdd = 1.2;
  double predicted = models[0]->predict(temp, vdd);
  for (double target : {0.51, 0.49}) {
    double direct = predicted / (1 - 0.05 * target);
    MidpointMiss miss = worst_midpoint(*models[0], {{{temp, vdd, PointKind::midpoint, 0}, direct, 0.05 * direct}});
    EXPECT_NEAR(miss.ratio, target, 1e-9);
    auto refinement = refine_grid(grid, {along_temperature(temp, vdd, miss.ratio)}, 3, 0, 0, {});
    std::cout << "check at " << target << " of the bound: " << refinement.temps.size() << " temperatures added"
              << std::endl;
    EXPECT_EQ(refinement.temps.size(), target > 0.5 ? 1u : 0u);
  }
}

TEST(RangePoints, AThirdAcrossEveryCell) {
  SampleGrid grid = small_grid();
  auto points = range_points(grid);
  ASSERT_EQ(points.size(), 3u * 2u);

  // The first cell by hand: 1/T from 1/233.15 K a third of the way to 1/273.15 K, VDD 1.2 V to 1.3 V
  const double inverse = 1.0 / 233.15 + (1.0 / 273.15 - 1.0 / 233.15) / 3;
  EXPECT_NEAR(points[0].temp, 1.0 / inverse - 273.15, 1e-9);
  EXPECT_NEAR(points[0].temp, -28.0352, 1e-3);
  EXPECT_NEAR(points[0].vdd, 1.3, 1e-12);
  EXPECT_EQ(points[0].temp_cell, 0u);
  EXPECT_EQ(points[0].vdd_cell, 0u);

  // The last cell lies between 50 C and 125 C and between 1.5 V and 1.8 V
  EXPECT_GT(points.back().temp, 50);
  EXPECT_LT(points.back().temp, 125);
  EXPECT_NEAR(points.back().vdd, 1.6, 1e-12);
  EXPECT_EQ(points.back().temp_cell, 2u);
  EXPECT_EQ(points.back().vdd_cell, 1u);
}

TEST(RangePoints, GridOfOneVoltageHasPointsOnIt) {
  SampleGrid grid = small_grid();
  grid.vdds = {1.8};
  auto points = range_points(grid);
  ASSERT_EQ(points.size(), 3u);
  for (const auto& point : points) EXPECT_EQ(point.vdd, 1.8);
  EXPECT_NEAR(points[2].temp, 1.0 / (1.0 / 323.15 + (1.0 / 398.15 - 1.0 / 323.15) / 3) - 273.15, 1e-9);
  grid.temps = {25};
  EXPECT_THROW(range_points(grid), Error);
}

// Refine a grid three times over with every check missing, and hold each range point of the first
// pass away from every sample and check line of every pass
TEST(RangePoints, NoRefinedSampleOrCheckLandsOnOne) {
  SampleGrid grid = small_grid();
  const auto points = range_points(grid);
  auto apart = [](double a, double b) { return std::abs(a - b) > 1e-6; };
  for (int pass = 0; pass < 4; ++pass) {
    auto checks = check_points(grid, "all");
    for (const auto& point : points) {
      for (double temp : grid.temps) EXPECT_TRUE(apart(point.temp, temp)) << "pass " << pass << " T " << temp;
      for (double vdd : grid.vdds) EXPECT_TRUE(apart(point.vdd, vdd)) << "pass " << pass << " V " << vdd;
      for (const auto& check : checks)
        EXPECT_TRUE(apart(point.temp, check.point.temp) || apart(point.vdd, check.point.vdd))
            << "pass " << pass << " check " << check.point.temp << " C " << check.point.vdd << " V";
    }
    std::vector<CheckOutcome> outcomes;
    for (const auto& check : checks) outcomes.push_back({check, 1.0});
    grid = extend_grid(grid, refine_grid(grid, outcomes, 100, 0, 0, {}));
  }
  std::cout << "range points: " << points.size() << " points clear of a grid refined to " << grid.temps.size()
            << " x " << grid.vdds.size() << std::endl;
}
