// Low-rank surrogate tests
#include <cmath>
#include <iostream>
#include <limits>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "fit/fit.h"
#include "fit/forms.h"
#include "util/error.h"

using omleak::Error;
using omleak::SampleGrid;
using omleak::StateModel;
using omleak::Surrogate;

namespace {

using Models = std::vector<std::unique_ptr<StateModel>>;

double shared_mean(double temp, double vdd) { return -18.0 - 4200.0 / (temp + 273.15) + 2.7 * vdd; }

double first_basis(double temp, double vdd) {
  return std::sin(3.0 * vdd) * (1.0 + 0.004 * temp) + 0.2 * vdd * vdd;
}

double second_basis(double temp, double vdd) { return std::cos(0.02 * temp) * std::exp(-vdd) - 0.001 * temp; }

struct State {
  std::string label;
  double first = 0;
  double second = 0;
};

// Weights on the first basis function outweigh those on the second
const std::vector<State> typical_states = {
    {"nand2_1 A=0 B=0", 1.6, 0.25},
    {"nand2_1 A=0 B=1", -0.9, 0.6},
    {"nand2_1 A=1 B=0", 0.4, -0.55},
    {"nand2_1 A=1 B=1", -1.3, 0.1},
};

std::vector<std::string> labels_of(const std::vector<State>& states) {
  std::vector<std::string> labels;
  for (const State& state : states) labels.push_back(state.label);
  return labels;
}

double state_power(const State& state, double temp, double vdd) {
  return std::exp(shared_mean(temp, vdd) + state.first * first_basis(temp, vdd) +
                  state.second * second_basis(temp, vdd));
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

std::vector<double> sampled_power(const SampleGrid& grid, const State& state) {
  std::vector<double> power;
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) power.push_back(state_power(state, temp, vdd));
  return power;
}

std::vector<std::vector<double>> sampled_powers(const SampleGrid& grid, const std::vector<State>& states) {
  std::vector<std::vector<double>> powers;
  for (const State& state : states) powers.push_back(sampled_power(grid, state));
  return powers;
}

Eigen::MatrixXd power_table(const SampleGrid& grid, const State& state) {
  const std::vector<double> power = sampled_power(grid, state);
  Eigen::MatrixXd table(grid.temps.size(), grid.vdds.size());
  for (std::size_t i = 0; i < grid.temps.size(); ++i)
    for (std::size_t j = 0; j < grid.vdds.size(); ++j) table(i, j) = power[i * grid.vdds.size() + j];
  return table;
}

double temp_between(double low, double high, double fraction) {
  const double inverse_low = 1.0 / (low + 273.15), inverse_high = 1.0 / (high + 273.15);
  return 1.0 / (inverse_low + fraction * (inverse_high - inverse_low)) - 273.15;
}

// Points inside every grid cell, the last interval of each axis included
std::vector<std::pair<double, double>> off_grid_points(const SampleGrid& grid) {
  std::vector<std::pair<double, double>> points;
  for (std::size_t i = 0; i + 1 < grid.temps.size(); ++i)
    for (std::size_t j = 0; j + 1 < grid.vdds.size(); ++j)
      for (double fraction : {0.31, 0.77})
        points.emplace_back(temp_between(grid.temps[i], grid.temps[i + 1], fraction),
                            grid.vdds[j] + fraction * (grid.vdds[j + 1] - grid.vdds[j]));
  return points;
}

// Worst relative error over the samples of every state
double worst_sample_error(const SampleGrid& grid, const std::vector<State>& states, const Models& models) {
  double worst = 0;
  for (std::size_t s = 0; s < states.size(); ++s)
    for (double temp : grid.temps)
      for (double vdd : grid.vdds) {
        const double expected = state_power(states[s], temp, vdd);
        worst = std::max(worst, std::abs(models[s]->predict(temp, vdd) - expected) / expected);
      }
  return worst;
}

// Worst relative difference from a per-state spline at the given points
double worst_spline_difference(const SampleGrid& grid, const std::vector<State>& states, const Models& models,
                               const std::vector<std::pair<double, double>>& points) {
  double worst = 0;
  for (std::size_t s = 0; s < states.size(); ++s) {
    const Surrogate spline(grid, power_table(grid, states[s]));
    for (const auto& [temp, vdd] : points) {
      const double expected = spline.predict(temp, vdd);
      worst = std::max(worst, std::abs(models[s]->predict(temp, vdd) - expected) / expected);
    }
  }
  return worst;
}

std::string message_of(const SampleGrid& grid, const std::vector<std::vector<double>>& powers,
                       const std::vector<std::string>& labels, int rank) {
  try {
    omleak::fit_lowrank(grid, powers, labels, rank);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(LowRank, RankTwoMatchesPerStateSplines) {
  const SampleGrid grid = typical_grid();
  const Models models = omleak::fit_lowrank(grid, sampled_powers(grid, typical_states), labels_of(typical_states), 2);
  ASSERT_EQ(models.size(), typical_states.size());

  // Check the last cell is among the points
  const std::vector<std::pair<double, double>> points = off_grid_points(grid);
  bool last_temp = false, last_vdd = false;
  for (const auto& [temp, vdd] : points) {
    last_temp |= temp > grid.temps[grid.temps.size() - 2] && temp < grid.temps.back();
    last_vdd |= vdd > grid.vdds[grid.vdds.size() - 2] && vdd < grid.vdds.back();
  }
  ASSERT_TRUE(last_temp && last_vdd);

  const double samples = worst_sample_error(grid, typical_states, models);
  const double difference = worst_spline_difference(grid, typical_states, models, points);
  std::cout << "rank 2: worst sample error " << samples << ", worst difference from per-state splines "
            << difference << " over " << points.size() << " points" << std::endl;
  EXPECT_LT(samples, 1e-9);
  EXPECT_LT(difference, 1e-6);
}

TEST(LowRank, RankOneTruncates) {
  const SampleGrid grid = typical_grid();
  const Models models = omleak::fit_lowrank(grid, sampled_powers(grid, typical_states), labels_of(typical_states), 1);
  const double samples = worst_sample_error(grid, typical_states, models);
  std::cout << "rank 1: worst sample error " << samples << std::endl;
  EXPECT_GT(samples, 1e-3);
}

TEST(LowRank, ClampsALargeRank) {
  const SampleGrid grid = typical_grid();
  const Models models = omleak::fit_lowrank(grid, sampled_powers(grid, typical_states), labels_of(typical_states), 12);
  ASSERT_EQ(models.size(), typical_states.size());
  const double samples = worst_sample_error(grid, typical_states, models);
  std::cout << "rank 12 on " << typical_states.size() << " states: worst sample error " << samples << std::endl;
  EXPECT_LT(samples, 1e-9);
}

TEST(LowRank, FitsASingleState) {
  const SampleGrid grid = typical_grid();
  const std::vector<State> states = {typical_states[2]};
  const Models models = omleak::fit_lowrank(grid, sampled_powers(grid, states), labels_of(states), 3);
  ASSERT_EQ(models.size(), 1u);
  const double samples = worst_sample_error(grid, states, models);
  const double difference = worst_spline_difference(grid, states, models, off_grid_points(grid));
  std::cout << "single state: worst sample error " << samples << ", worst spline difference " << difference
            << std::endl;
  EXPECT_LT(samples, 1e-9);
  EXPECT_LT(difference, 1e-9);
}

TEST(LowRank, FitsASingleVoltage) {
  SampleGrid grid = typical_grid();
  grid.vdds.assign(1, 1.8);
  const Models models = omleak::fit_lowrank(grid, sampled_powers(grid, typical_states), labels_of(typical_states), 2);
  const double samples = worst_sample_error(grid, typical_states, models);

  // Off-grid temperatures at the sample voltage and beside it
  std::vector<std::pair<double, double>> points;
  for (std::size_t i = 0; i + 1 < grid.temps.size(); ++i)
    for (double vdd : {1.7, 1.8, 1.9}) points.emplace_back(temp_between(grid.temps[i], grid.temps[i + 1], 0.5), vdd);
  const double difference = worst_spline_difference(grid, typical_states, models, points);
  std::cout << "single voltage: worst sample error " << samples << ", worst spline difference " << difference
            << std::endl;
  EXPECT_LT(samples, 1e-9);
  EXPECT_LT(difference, 1e-6);

  // Hold the power constant in VDD
  EXPECT_DOUBLE_EQ(models[0]->predict(25, 1.2), models[0]->predict(25, 1.8));
}

TEST(LowRank, FitsASingleTemperature) {
  SampleGrid grid = typical_grid();
  grid.temps.assign(1, 25.0);
  const Models models = omleak::fit_lowrank(grid, sampled_powers(grid, typical_states), labels_of(typical_states), 2);
  const double samples = worst_sample_error(grid, typical_states, models);
  std::cout << "single temperature: worst sample error " << samples << std::endl;
  EXPECT_LT(samples, 1e-9);

  // Hold the power constant in T
  EXPECT_DOUBLE_EQ(models[0]->predict(-40, 1.8), models[0]->predict(25, 1.8));
}

TEST(LowRank, RejectsBadPowers) {
  const SampleGrid grid = typical_grid();
  const std::vector<std::string> labels = labels_of(typical_states);
  const std::size_t width = grid.vdds.size();

  // Name the state with a zero power
  std::vector<std::vector<double>> powers = sampled_powers(grid, typical_states);
  powers[1][3 * width + 2] = 0;
  std::string message = message_of(grid, powers, labels, 2);
  std::cout << "zero power: " << message << std::endl;
  EXPECT_NE(message.find(labels[1]), std::string::npos) << message;

  // Name the state with a power that is not finite
  powers = sampled_powers(grid, typical_states);
  powers[3][0] = std::numeric_limits<double>::quiet_NaN();
  message = message_of(grid, powers, labels, 2);
  EXPECT_NE(message.find(labels[3]), std::string::npos) << message;
  powers[3][0] = -1e-12;
  message = message_of(grid, powers, labels, 2);
  EXPECT_NE(message.find(labels[3]), std::string::npos) << message;
}

TEST(LowRank, RejectsMismatchedSizesAndRank) {
  const SampleGrid grid = typical_grid();
  const std::vector<std::string> labels = labels_of(typical_states);
  std::vector<std::vector<double>> powers = sampled_powers(grid, typical_states);

  // Name the state whose table is short
  powers[2].pop_back();
  std::string message = message_of(grid, powers, labels, 2);
  std::cout << "short table: " << message << std::endl;
  EXPECT_NE(message.find(labels[2]), std::string::npos) << message;

  // Reject a label count that differs and a rank below one
  powers = sampled_powers(grid, typical_states);
  EXPECT_NE(message_of(grid, powers, {labels[0], labels[1]}, 2), "");
  message = message_of(grid, powers, labels, 0);
  std::cout << "rank 0: " << message << std::endl;
  EXPECT_NE(message, "");
  EXPECT_NE(message_of(grid, powers, labels, -1), "");
}

TEST(LowRank, RejectsBadPredictionPoints) {
  const SampleGrid grid = typical_grid();
  const Models models = omleak::fit_lowrank(grid, sampled_powers(grid, typical_states), labels_of(typical_states), 2);
  std::cout << "checking prediction at non-finite points and absolute zero" << std::endl;
  EXPECT_THROW(models[0]->predict(std::numeric_limits<double>::quiet_NaN(), 1.8), Error);
  EXPECT_THROW(models[0]->predict(25, std::numeric_limits<double>::infinity()), Error);
  EXPECT_THROW(models[0]->predict(-273.15, 1.8), Error);
  EXPECT_THROW(models[0]->predict(-300, 1.8), Error);
}

TEST(LowRank, RepeatsExactly) {
  const SampleGrid grid = typical_grid();
  const auto powers = sampled_powers(grid, typical_states);
  const Models first = omleak::fit_lowrank(grid, powers, labels_of(typical_states), 2);
  const Models second = omleak::fit_lowrank(grid, powers, labels_of(typical_states), 2);
  const std::vector<std::pair<double, double>> points = off_grid_points(grid);
  std::cout << "comparing two fits at " << points.size() << " points" << std::endl;
  for (std::size_t s = 0; s < typical_states.size(); ++s)
    for (const auto& [temp, vdd] : points) EXPECT_EQ(first[s]->predict(temp, vdd), second[s]->predict(temp, vdd));
}
