// Side choice and the split form
#include <cmath>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "fit/fit.h"
#include "fit/forms.h"
#include "util/error.h"

using namespace omleak;

namespace {

constexpr double femto = 1e-15;

// Make a reading from powers in W: the VPB part, the VNB part, the channel, and round-off
// that shows on one pin's reading alone
Reading reading(double vdd, double bias_p, double bias_n, double channel, double vpb_noise = 0,
                double vnb_noise = 0) {
  Reading result;
  result.vdd = vdd;
  result.currents.vpb = (bias_p + vpb_noise) / vdd;
  result.currents.vnb = -(bias_n + vnb_noise) / vdd;

  // Feed the channel and the VNB part from VPWR, and drain the channel and the VPB part into VGND
  result.currents.vpwr = (channel + bias_n) / vdd;
  result.currents.vgnd = -(channel + bias_p) / vdd;
  result.power_w = vdd * (result.currents.vpwr + result.currents.vpb + result.currents.in_high);
  return result;
}

// A flat floor through VNB that a 0.9 eV channel term overtakes near 60 C
double floor_w(double vdd) { return 20 * femto * std::pow(vdd / 1.8, 3.0); }
double channel_w(double temp, double vdd) {
  const double boltzmann = 8.617333e-5;
  double kelvin = temp + 273.15;
  return 20 * femto * std::exp(-0.9 / boltzmann * (1 / kelvin - 1 / 333.15) + 1.2 * (vdd - 1.8));
}

SampleGrid grid_of(std::vector<double> temps, std::vector<double> vdds) {
  SampleGrid grid;
  grid.temps = std::move(temps);
  grid.vdds = std::move(vdds);
  return grid;
}

StateTable crossing_table(const SampleGrid& grid, double noise_w) {
  StateTable table;
  table.label = "crossing";
  int k = 0;
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) {
      // Give VPB round-off that changes sign, as a zero-biased pin reads in ngspice
      double noise = (k++ % 2 ? 1 : -1) * noise_w;
      table.readings.push_back(reading(vdd, 0, floor_w(vdd), channel_w(temp, vdd), noise));
    }
  return table;
}

}  // namespace

TEST(SideChoice, NoisePinOnEitherSide) {
  // Take the sink side when VPB changes sign, the source side when VNB does
  std::vector<Reading> vpb_noise{reading(1.8, 0, 20 * femto, 5 * femto, 0.3 * femto),
                                 reading(1.8, 0, 20 * femto, 9 * femto, -0.2 * femto)};
  SideChoice side = choose_side(vpb_noise);
  EXPECT_TRUE(side.vpb_noise);
  EXPECT_FALSE(side.vnb_noise);
  EXPECT_TRUE(side.sink);
  EXPECT_NEAR(clean_power(side, vpb_noise[0]), 25 * femto, 1e-24);

  std::vector<Reading> vnb_noise{reading(1.8, 2700 * femto, 0, 1 * femto, 0, 0.3 * femto),
                                 reading(1.8, 2700 * femto, 0, 4 * femto, 0, -0.2 * femto)};
  side = choose_side(vnb_noise);
  EXPECT_FALSE(side.vpb_noise);
  EXPECT_TRUE(side.vnb_noise);
  EXPECT_FALSE(side.sink);
  EXPECT_NEAR(clean_power(side, vnb_noise[1]), 2704 * femto, 1e-24);
}

TEST(SideChoice, SubtractsTheSmallerBiasInEitherOrder) {
  for (bool larger_p : {true, false}) {
    double p = larger_p ? 50 * femto : 5 * femto, n = larger_p ? 5 * femto : 50 * femto;
    std::vector<Reading> samples{reading(1.8, p, n, 10 * femto), reading(1.5, p, n, 3 * femto)};
    SideChoice side = choose_side(samples);
    EXPECT_FALSE(side.vpb_noise);
    EXPECT_FALSE(side.vnb_noise);
    EXPECT_EQ(side.sink, !larger_p) << "the channel comes from the side that subtracts the smaller bias part";
    auto parts = split_parts(side, samples[0]);
    EXPECT_NEAR(parts[0], p, 1e-27);
    EXPECT_NEAR(parts[1], n, 1e-27);
    EXPECT_NEAR(parts[2], 10 * femto, 1e-27);
    EXPECT_NEAR(clean_power(side, samples[0]), samples[0].power_w, 1e-27);
  }
}

TEST(SideChoice, BadInputThrows) {
  EXPECT_THROW(choose_side({}), Error);
  Reading broken = reading(1.8, femto, femto, femto);
  broken.currents.vgnd = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(choose_side({broken}), Error);
}

// A floor that a steep exponential overtakes: the split form reads the two apart
TEST(SplitForm, FloorOvertakenByAnExponential) {
  SampleGrid grid = grid_of({-40, -20, 5, 35, 75, 125}, {1.5, 1.8, 2.0});
  StateTable table = crossing_table(grid, 0.3 * femto);
  FitSettings settings;
  settings.form = Form::split;
  auto split = fit_cell(settings, grid, {table});
  settings.form = Form::spline;
  auto spline = fit_cell(settings, grid, {table});

  // Compare off the grid in both axes and in the last interval of each
  double split_worst = 0, spline_worst = 0;
  for (double temp : {-30.0, 20.0, 55.0, 100.0, 124.0})
    for (double vdd : {1.6, 1.9, 1.99}) {
      double truth = floor_w(vdd) + channel_w(temp, vdd);
      split_worst = std::max(split_worst, std::abs(split[0]->predict(temp, vdd) / truth - 1));
      spline_worst = std::max(spline_worst, std::abs(spline[0]->predict(temp, vdd) / truth - 1));
    }
  std::cout << "crossing terms: split form worst " << split_worst * 100 << "%, spline form worst "
            << spline_worst * 100 << "%" << std::endl;
  EXPECT_LT(split_worst, 0.005);
  EXPECT_GT(spline_worst, split_worst);

  // Reproduce the samples without the noise pin
  for (size_t k = 0; k < table.readings.size(); ++k) {
    double temp = grid.temps[k / grid.vdds.size()], vdd = grid.vdds[k % grid.vdds.size()];
    double truth = floor_w(vdd) + channel_w(temp, vdd);
    EXPECT_NEAR(split[0]->predict(temp, vdd), truth, 1e-9 * truth);
  }
}

TEST(SplitForm, SingleVoltageAndSingleTemperature) {
  for (const SampleGrid& grid : {grid_of({-40, 0, 60, 125}, {1.8}), grid_of({25}, {1.5, 1.8, 2.0})}) {
    StateTable table = crossing_table(grid, 0);
    FitSettings settings;
    auto models = fit_cell(settings, grid, {table});
    double temp = grid.temps.front(), vdd = grid.vdds.front();
    double truth = floor_w(vdd) + channel_w(temp, vdd);
    EXPECT_NEAR(models[0]->predict(temp, vdd), truth, 1e-9 * truth);
    EXPECT_TRUE(std::isfinite(models[0]->predict(90, 1.7)));
  }
}

TEST(SplitForm, ChannelBelowTheFloorFallsBackToTheTotal) {
  // Read a channel part of -1e-16 W, below the 1e-17 W floor, on one sample
  SampleGrid grid = grid_of({-40, 25, 125}, {1.8});
  StateTable table;
  table.label = "dip";
  table.readings = {reading(1.8, 0, 20 * femto, -0.1 * femto), reading(1.8, 0, 20 * femto, 5 * femto),
                    reading(1.8, 0, 20 * femto, 900 * femto)};
  FitSettings settings;
  auto models = fit_cell(settings, grid, {table});
  EXPECT_NEAR(models[0]->predict(-40, 1.8), 19.9 * femto, 1e-9 * femto);
  EXPECT_NEAR(models[0]->predict(125, 1.8), 920 * femto, 1e-9 * femto);
}

TEST(SplitForm, BadTablesThrow) {
  SampleGrid grid = grid_of({-40, 25, 125}, {1.8});
  StateTable table = crossing_table(grid, 0);
  table.readings.pop_back();
  FitSettings settings;
  EXPECT_THROW(fit_cell(settings, grid, {table}), Error);

  // Reject a total that has no logarithm
  StateTable zero;
  zero.label = "zero";
  zero.readings.assign(3, reading(1.8, 0, 0, 0));
  try {
    fit_cell(settings, grid, {zero});
    FAIL() << "a state with no power was fitted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("zero"), std::string::npos) << error.what();
  }
  EXPECT_THROW(parse_form("splines"), Error);
  EXPECT_EQ(parse_form("lowrank"), Form::lowrank);
}

// The extracted NAND2's all-low state at ss and -40 C reads -0.02 fW to 0.09 fW
TEST(FloorFit, NegativeReadingsAreFittedOnTheShiftedLogarithm) {
  SampleGrid grid = grid_of({-40, -10, 25, 70, 125}, {1.2, 1.5, 1.8});
  const double resolution = 0.2 * femto;
  auto truth = [](double temp, double vdd) {
    return 0.01 * femto * (vdd / 1.5) + 40 * femto * std::exp((temp - 125) / 20.0) * (vdd / 1.8);
  };
  StateTable table;
  table.label = "nand2 !A&!B";
  int k = 0;
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) {
      double wander = (k++ % 3 - 1) * 0.06 * femto;
      table.readings.push_back(reading(vdd, 0, 0, truth(temp, vdd) + wander));
    }
  std::cout << "coldest readings: " << table.readings[0].power_w / femto << ", " << table.readings[1].power_w / femto
            << ", " << table.readings[2].power_w / femto << " fW" << std::endl;
  ASSERT_LT(table.readings[0].power_w, 0);

  FitSettings settings;
  settings.floor_w = resolution;
  auto models = fit_cell(settings, grid, {table});
  ASSERT_TRUE(models[0]->at_floor());

  // Predict off the grid in both axes and in each last interval, within the 0.5 fW bound
  double worst = 0;
  for (double temp : {-25.0, 0.0, 50.0, 100.0, 120.0})
    for (double vdd : {1.3, 1.65, 1.75}) worst = std::max(worst, std::abs(models[0]->predict(temp, vdd) - truth(temp, vdd)));
  std::cout << "worst error at the floor " << worst / femto << " fW" << std::endl;
  EXPECT_LT(worst, 0.5 * femto);

  // Reproduce each sample, negative ones too
  for (size_t n = 0; n < table.readings.size(); ++n) {
    double temp = grid.temps[n / grid.vdds.size()], vdd = grid.vdds[n % grid.vdds.size()];
    EXPECT_NEAR(models[0]->predict(temp, vdd), table.readings[n].power_w, 1e-6 * femto);
  }

  // Without the resolution the same line has no logarithm
  EXPECT_THROW(fit_cell(FitSettings{}, grid, {table}), Error);
}

TEST(FloorFit, TenTimesTheResolutionSetsTheFloor) {
  const double resolution = 0.2 * femto;
  EXPECT_DOUBLE_EQ(floor_level(resolution), 2 * femto);
  SampleGrid grid = grid_of({-40, 25, 125}, {1.8});
  auto line = [&](double coldest) {
    StateTable table;
    table.label = "line";
    table.readings = {reading(1.8, 0, 0, coldest), reading(1.8, 0, 0, 30 * femto), reading(1.8, 0, 0, 900 * femto)};
    return table;
  };
  FitSettings settings;
  settings.floor_w = resolution;

  // Just below the level, at the coldest or the hottest sample, fits at the floor
  EXPECT_TRUE(fit_cell(settings, grid, {line(1.99 * femto)})[0]->at_floor());
  StateTable falling = line(900 * femto);
  falling.readings[2] = reading(1.8, 0, 0, 1.99 * femto);
  EXPECT_TRUE(fit_cell(settings, grid, {falling})[0]->at_floor());

  // Just above it, the split form stands
  EXPECT_FALSE(fit_cell(settings, grid, {line(2.01 * femto)})[0]->at_floor());
}

TEST(FloorFit, ReadingBelowMinusTheResolutionThrows) {
  SampleGrid grid = grid_of({-40, 25, 125}, {1.8});
  StateTable table;
  table.label = "sunk state";
  table.readings = {reading(1.8, 0, 0, -0.21 * femto), reading(1.8, 0, 0, 0.1 * femto), reading(1.8, 0, 0, 5 * femto)};
  FitSettings settings;
  settings.floor_w = 0.2 * femto;
  try {
    fit_cell(settings, grid, {table});
    FAIL() << "a reading below -P0 was fitted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("sunk state: total"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("below minus the resolution"), std::string::npos) << error.what();
  }

  // A garbled reading fails too
  table.readings[0] = reading(1.8, 0, 0, std::numeric_limits<double>::quiet_NaN());
  EXPECT_THROW(fit_cell(settings, grid, {table}), Error);
}
