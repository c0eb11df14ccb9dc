// Mechanism surrogate tests
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "fit/forms.h"
#include "util/error.h"

using omleak::Error;
using omleak::SampleGrid;
using omleak::StateModel;

namespace {

using PowerFunction = std::function<double(double, double)>;

constexpr double boltzmann_ev = 8.617333262e-5;
constexpr double crossing_kelvin = 60 + 273.15;

// A 20 fW floor in V^2 and a 0.9 eV subthreshold term, lowered by DIBL, that equals it at 60 C and 1.8 V
double floor_power(double, double vdd) { return 20e-15 * (vdd / 1.8) * (vdd / 1.8); }

double activated_power(double temp, double vdd) {
  const double kelvin = temp + 273.15;
  const double energy = 0.9 - 0.1 * (vdd - 1.8);
  return 20e-15 * (vdd / 1.8) * std::pow(kelvin / crossing_kelvin, 2) *
         std::exp(-energy / (boltzmann_ev * kelvin) + 0.9 / (boltzmann_ev * crossing_kelvin));
}

double crossing_power(double temp, double vdd) { return floor_power(temp, vdd) + activated_power(temp, vdd); }

// A junction term alone, 0.65 eV with a T^3 prefactor
double junction_power(double temp, double vdd) {
  const double kelvin = temp + 273.15;
  return 5e-12 * std::pow(vdd / 1.8, 1.6) * std::pow(kelvin / 300, 3) *
         std::exp(-0.65 * (1 / (boltzmann_ev * kelvin) - 1 / (boltzmann_ev * 300)));
}

const std::vector<double> wide_temps = {-40, -20, 0, 20, 40, 60, 80, 100, 125, 150};

std::vector<double> sampled(const SampleGrid& grid, const PowerFunction& power) {
  std::vector<double> table;
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) table.push_back(power(temp, vdd));
  return table;
}

// Samples, interval midpoints and a point three quarters into the last interval
std::vector<double> axis_values(const std::vector<double>& samples) {
  std::vector<double> values = samples;
  for (std::size_t k = 1; k < samples.size(); ++k) values.push_back(0.5 * (samples[k - 1] + samples[k]));
  if (samples.size() > 1) values.push_back(0.25 * samples[samples.size() - 2] + 0.75 * samples.back());
  return values;
}

// Every combination of axis values that is not a sample point
std::vector<std::pair<double, double>> off_grid_points(const SampleGrid& grid) {
  std::vector<std::pair<double, double>> points;
  const auto temps = axis_values(grid.temps), vdds = axis_values(grid.vdds);
  for (std::size_t i = 0; i < temps.size(); ++i)
    for (std::size_t j = 0; j < vdds.size(); ++j)
      if (i >= grid.temps.size() || j >= grid.vdds.size()) points.emplace_back(temps[i], vdds[j]);
  return points;
}

std::vector<std::pair<double, double>> grid_points(const SampleGrid& grid) {
  std::vector<std::pair<double, double>> points;
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) points.emplace_back(temp, vdd);
  return points;
}

// Worst relative error of the model over the points, checking each against the bound
double worst_error(const StateModel& model, const PowerFunction& power,
                   const std::vector<std::pair<double, double>>& points, double bound) {
  double worst = 0;
  for (const auto& [temp, vdd] : points) {
    const double expected = power(temp, vdd);
    const double predicted = model.predict(temp, vdd);
    EXPECT_TRUE(std::isfinite(predicted)) << temp << " C, " << vdd << " V";
    const double error = std::abs(predicted - expected) / expected;
    EXPECT_LE(error, bound) << temp << " C, " << vdd << " V: " << predicted << " W against " << expected
                            << " W";
    worst = std::max(worst, error);
  }
  return worst;
}

std::string message_of(const SampleGrid& grid, const std::vector<double>& power, const std::string& label) {
  try {
    omleak::fit_mechanism(grid, power, label);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(Mechanism, RecoversAFloorOvertakenByAnActivatedTerm) {
  const SampleGrid grid{wide_temps, {1.60, 1.80, 1.95}};
  const auto model = omleak::fit_mechanism(grid, sampled(grid, crossing_power), "crossing");
  const auto points = off_grid_points(grid);
  const double worst = worst_error(*model, crossing_power, points, 5e-3);
  std::cout << "floor and 0.9 eV term: worst error " << 100 * worst << " % over " << points.size()
            << " points off the grid" << std::endl;
}

TEST(Mechanism, RecoversASingleExponential) {
  const SampleGrid grid{wide_temps, {1.60, 1.70, 1.80, 1.95}};
  const auto model = omleak::fit_mechanism(grid, sampled(grid, junction_power), "junction");
  auto points = off_grid_points(grid);
  for (const auto& point : grid_points(grid)) points.push_back(point);
  const double worst = worst_error(*model, junction_power, points, 1e-3);
  std::cout << "single 0.65 eV term: worst error " << worst << " over " << points.size() << " points"
            << std::endl;
}

TEST(Mechanism, FitsASingleVoltage) {
  const SampleGrid grid{wide_temps, {1.80}};
  const auto model = omleak::fit_mechanism(grid, sampled(grid, crossing_power), "one voltage");
  const double worst = worst_error(*model, crossing_power, grid_points(grid), 1e-2);
  std::cout << "single voltage: worst error " << 100 * worst << " % at the samples" << std::endl;

  // Extrapolate in voltage with the held terms
  for (double vdd : {1.2, 2.4}) EXPECT_TRUE(std::isfinite(model->predict(25, vdd))) << vdd;
}

TEST(Mechanism, FitsASingleTemperature) {
  const SampleGrid grid{{25}, {1.50, 1.60, 1.70, 1.80, 1.90, 2.00}};
  const auto model = omleak::fit_mechanism(grid, sampled(grid, crossing_power), "one temperature");
  const double worst = worst_error(*model, crossing_power, grid_points(grid), 1e-2);
  std::cout << "single temperature: worst error " << 100 * worst << " % at the samples" << std::endl;

  // Extrapolate in temperature with the held energy
  for (double temp : {-40.0, 150.0}) EXPECT_TRUE(std::isfinite(model->predict(temp, 1.8))) << temp;
}

TEST(Mechanism, RejectsPowersWithoutALogarithm) {
  const SampleGrid grid{wide_temps, {1.60, 1.80, 1.95}};
  const std::vector<double> good = sampled(grid, crossing_power);
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  for (double bad : {0.0, -1e-12, nan, inf}) {
    std::vector<double> power = good;
    power[7] = bad;
    const std::string message = message_of(grid, power, "sky130_fd_sc_hd__nand2_1 A=0 B=1");
    EXPECT_NE(message.find("sky130_fd_sc_hd__nand2_1 A=0 B=1"), std::string::npos) << bad << ": " << message;
  }
  std::cout << "zero, negative and non-finite powers rejected" << std::endl;
}

TEST(Mechanism, RejectsAMismatchedTableOrTooFewSamples) {
  const SampleGrid grid{wide_temps, {1.60, 1.80, 1.95}};
  std::vector<double> power = sampled(grid, crossing_power);
  power.pop_back();
  EXPECT_NE(message_of(grid, power, "short table").find("short table"), std::string::npos);
  power.push_back(1e-14);
  power.push_back(1e-14);
  EXPECT_NE(message_of(grid, power, "long table").find("long table"), std::string::npos);

  // Four samples cannot fix ten parameters
  const SampleGrid small{{25, 85}, {1.60, 1.95}};
  const std::string message = message_of(small, sampled(small, crossing_power), "small grid");
  EXPECT_NE(message.find("small grid"), std::string::npos) << message;
  std::cout << "mismatched tables and a 2 x 2 grid rejected" << std::endl;
}

TEST(Mechanism, RejectsPointsWithoutAPrediction) {
  const SampleGrid grid{wide_temps, {1.60, 1.80, 1.95}};
  const auto model = omleak::fit_mechanism(grid, sampled(grid, crossing_power), "crossing");
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();
  EXPECT_THROW(model->predict(nan, 1.8), Error);
  EXPECT_THROW(model->predict(25, inf), Error);
  EXPECT_THROW(model->predict(-273.15, 1.8), Error);
  EXPECT_THROW(model->predict(-300, 1.8), Error);

  // Stay finite far outside the grid
  for (auto [temp, vdd] : {std::pair{-273.0, 1.8}, std::pair{1000.0, 1.8}, std::pair{25.0, 1e-3},
                           std::pair{25.0, 100.0}, std::pair{1e6, 1e3}})
    EXPECT_TRUE(std::isfinite(model->predict(temp, vdd))) << temp << " C, " << vdd << " V";
  std::cout << "invalid points rejected, far points finite" << std::endl;
}

TEST(Mechanism, IsDeterministic) {
  const SampleGrid grid{wide_temps, {1.60, 1.80, 1.95}};
  const std::vector<double> power = sampled(grid, crossing_power);
  const auto first = omleak::fit_mechanism(grid, power, "crossing");
  const auto second = omleak::fit_mechanism(grid, power, "crossing");
  for (const auto& [temp, vdd] : off_grid_points(grid))
    EXPECT_EQ(first->predict(temp, vdd), second->predict(temp, vdd)) << temp << " C, " << vdd << " V";
  std::cout << "two fits agree exactly" << std::endl;
}
