// Input-driver shares and drive ratios of the characterisation report
#include <gtest/gtest.h>

#include <cmath>

#include "figures.h"
#include "util/error.h"

using namespace omleak;

namespace {

Result reading(const std::string& cell, const std::string& when, PointKind kind, double power_w, double in_high_a) {
  Result result;
  result.cell = cell;
  result.when = when;
  result.kind = kind;
  result.temp = 25;
  result.vdd = 2.0;
  result.power_w = power_w;
  result.currents.in_high = in_high_a;
  return result;
}

CellEntry cell(const std::string& name, const std::string& function, double first, double second) {
  CellEntry entry;
  entry.name = name;
  entry.inputs = {"A"};
  entry.outputs = {{"Y", function}};
  entry.states = {{"!A", first}, {"A", second}};
  return entry;
}

LibraryEntry library(std::vector<CellEntry> cells) {
  LibraryEntry entry;
  entry.cells = std::move(cells);
  return entry;
}

}  // namespace

TEST(InputShares, LeastMostAndIdentity) {
  // Shares of 0.3 then 0.1 in one state and 0.1 then 0.3 in the other
  std::vector<Result> results = {
      reading("mux", "!S", PointKind::sample, 10e-15, 1.5e-15),
      reading("mux", "S", PointKind::sample, 10e-15, 0.5e-15),
      reading("mux", "!S", PointKind::identity, 10e-15, 0.5e-15),
      reading("mux", "S", PointKind::identity, 10e-15, 1.5e-15),
      reading("inv", "!A", PointKind::sample, 10e-15, 0),
      reading("inv", "A", PointKind::identity, 10e-15, 0)};
  auto shares = input_shares(results, 1e-3);
  ASSERT_EQ(shares.size(), 2u);
  EXPECT_EQ(shares[0].when, "!S");
  EXPECT_DOUBLE_EQ(shares[0].least, 0.1);
  EXPECT_DOUBLE_EQ(shares[0].most, 0.3);
  ASSERT_TRUE(shares[0].identity);
  EXPECT_DOUBLE_EQ(*shares[0].identity, 0.1);
  EXPECT_EQ(shares[1].when, "S");
  EXPECT_DOUBLE_EQ(shares[1].least, 0.1);
  EXPECT_DOUBLE_EQ(shares[1].most, 0.3);
  EXPECT_DOUBLE_EQ(*shares[1].identity, 0.3);
  EXPECT_EQ(shares[1].points, 2u);
}

TEST(InputShares, ThresholdKeepsOnlyCellsAboveIt) {
  // 2 V times the current over 10 fW: 0.0011 is just above 0.1% and 0.0009 just below
  std::vector<Result> results = {reading("above", "A", PointKind::sample, 10e-15, 0.0055e-15),
                                 reading("below", "A", PointKind::sample, 10e-15, 0.0045e-15),
                                 reading("sinks", "A", PointKind::sample, 10e-15, -0.0055e-15)};
  auto shares = input_shares(results, 1e-3);
  ASSERT_EQ(shares.size(), 2u);
  EXPECT_EQ(shares[0].cell, "above");
  EXPECT_EQ(shares[1].cell, "sinks");
  EXPECT_FALSE(shares[0].identity);
}

TEST(InputShares, TotalThatIsNotPositiveFails) {
  EXPECT_THROW(input_shares({reading("mux", "S", PointKind::sample, 0, 0)}, 1e-3), Error);
  EXPECT_THROW(input_shares({reading("mux", "S", PointKind::sample, -1e-15, 0)}, 1e-3), Error);
}

TEST(InputShares, StatesAtTheFloorCarryNoShare) {
  // A floor of 2 fW: 1.99 fW and a negative reading are skipped, 2.01 fW counts
  const double floor = 2e-15;
  std::vector<Result> results = {reading("mux", "S", PointKind::sample, 1.99e-15, 0.5e-15),
                                 reading("mux", "S", PointKind::sample, -0.02e-15, 0.5e-15),
                                 reading("mux", "S", PointKind::sample, 2.01e-15, 0.5e-15)};
  auto shares = input_shares(results, 1e-3, floor);
  ASSERT_EQ(shares.size(), 1u);
  EXPECT_EQ(shares[0].points, 1u);
  EXPECT_DOUBLE_EQ(shares[0].least, 2.0 * 0.5e-15 / 2.01e-15);

  // Only the floor itself
  EXPECT_TRUE(input_shares({results[0], results[1]}, 1e-3, floor).empty());

  // A garbled total still fails
  EXPECT_THROW(input_shares({reading("mux", "S", PointKind::sample, std::nan(""), 0)}, 1e-3, floor), Error);
}

TEST(DriveRatios, PairsDrivesOfOneFunction) {
  // The ratio of the first state falls over the corners, that of the second rises
  std::vector<std::pair<std::string, LibraryEntry>> libraries = {
      {"tt_025C_1v80", library({cell("nd_1", "!A", 1e-15, 2e-15), cell("nd_4", "!A", 4e-15, 6e-15),
                                cell("nd_2", "A", 3e-15, 3e-15), cell("other_8", "!A", 1e-15, 1e-15)})},
      {"ss_n40C_1v28", library({cell("nd_4", "!A", 2e-15, 10e-15), cell("nd_1", "!A", 1e-15, 2e-15)})}};
  auto ratios = drive_ratios(libraries, "tt_025C_1v80");
  ASSERT_EQ(ratios.size(), 2u);
  EXPECT_EQ(ratios[0].cell, "nd_4");
  EXPECT_EQ(ratios[0].weaker, "nd_1");
  EXPECT_EQ(ratios[0].when, "!A");
  EXPECT_DOUBLE_EQ(*ratios[0].reference, 4.0);
  EXPECT_DOUBLE_EQ(ratios[0].least, 2.0);
  EXPECT_EQ(ratios[0].least_corner, "ss_n40C_1v28");
  EXPECT_DOUBLE_EQ(ratios[0].most, 4.0);
  EXPECT_EQ(ratios[0].most_corner, "tt_025C_1v80");
  EXPECT_EQ(ratios[1].when, "A");
  EXPECT_DOUBLE_EQ(ratios[1].least, 3.0);
  EXPECT_EQ(ratios[1].least_corner, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(ratios[1].most, 5.0);
  EXPECT_EQ(ratios[1].most_corner, "ss_n40C_1v28");
  EXPECT_EQ(ratios[1].corners, 2u);
}

TEST(DriveRatios, ReferenceCornerMayBeMissing) {
  std::vector<std::pair<std::string, LibraryEntry>> libraries = {
      {"ss_n40C_1v28", library({cell("nd_1", "!A", 1e-15, 2e-15), cell("nd_4", "!A", 4e-15, 6e-15)})}};
  auto ratios = drive_ratios(libraries, "tt_025C_1v80");
  ASSERT_EQ(ratios.size(), 2u);
  EXPECT_FALSE(ratios[0].reference);
}

TEST(DriveRatios, MissingOrZeroStateFails) {
  CellEntry weak = cell("nd_1", "!A", 1e-15, 2e-15);
  weak.states.pop_back();
  EXPECT_THROW(drive_ratios({{"tt", library({weak, cell("nd_4", "!A", 4e-15, 6e-15)})}}, "tt"), Error);
  EXPECT_THROW(drive_ratios({{"tt", library({cell("nd_1", "!A", 0, 2e-15), cell("nd_4", "!A", 4e-15, 6e-15)})}}, "tt"),
               Error);
}
