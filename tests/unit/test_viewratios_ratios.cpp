// Ratio tables of the extracted view over the netlist of record
#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <vector>

#include "util/error.h"
#include "util/files.h"
#include "viewratios/detail.h"

using namespace omleak;
using namespace omleak::viewratios;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/viewratios/";
const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
const std::vector<std::string> corners = {"tt_025C_1v80", "ss_n40C_1v28", "ff_100C_1v95"};
const double floor_w = 2e-15;

std::vector<StateRatios> ratios_of(const std::string& name) {
  std::string file = cases + name;
  std::vector<Prediction> rows = read_predictions(read_text(file), file, floor_w);
  return cell_ratios(rows, file, nand2, {"A", "B"}, corners);
}

std::string error_of(const std::string& name) {
  try {
    ratios_of(name);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(ViewRatios, StatesInOrder) {
  std::cout << "view ratios: listing the states of a two-input cell\n";
  std::vector<State> states = cell_states({"A", "B"});
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[0].when, "!A&!B");
  EXPECT_EQ(states[1].when, "!A&B");
  EXPECT_EQ(states[2].when, "A&!B");
  EXPECT_EQ(states[3].when, "A&B");
  EXPECT_EQ(states[1].levels, (std::vector<int>{0, 1}));
}

TEST(ViewRatios, RatioTableOfNand2) {
  std::cout << "view ratios: reading predictions.tsv and forming nand2's ratios at three corners\n";
  std::vector<StateRatios> states = ratios_of("predictions.tsv");
  ASSERT_EQ(states.size(), 4u);
  for (const auto& state : states) ASSERT_EQ(state.points.size(), 3u);

  // !A&!B: 17.6 over 58.6 fW at tt, the extracted value just under the floor at ss
  const StateRatios& off = states[0];
  EXPECT_NEAR(off.points[0].ratio, 17.6 / 58.6, 1e-9);
  EXPECT_FALSE(off.points[0].floor);
  EXPECT_TRUE(off.points[1].floor);
  EXPECT_NEAR(off.points[2].ratio, 100.0 / 300.0, 1e-9);
  EXPECT_EQ(*off.least, 0u);
  EXPECT_EQ(*off.greatest, 2u);

  // !A&B: the record just under the floor at tt, each view exactly at 2 fW elsewhere
  std::cout << "view ratios: checking values either side of the 2 fW floor level on either view\n";
  const StateRatios& edge = states[1];
  EXPECT_TRUE(edge.points[0].floor);
  EXPECT_FALSE(edge.points[1].floor);
  EXPECT_NEAR(edge.points[1].ratio, 0.5, 1e-9);
  EXPECT_FALSE(edge.points[2].floor);
  EXPECT_NEAR(edge.points[2].ratio, 1.5, 1e-9);
  EXPECT_EQ(*edge.least, 1u);
  EXPECT_EQ(*edge.greatest, 2u);

  // A&!B rises across the corners and A&B falls, so each pick is tried at both ends
  std::cout << "view ratios: picking the least and greatest ratio in rising and falling order\n";
  EXPECT_EQ(*states[2].least, 0u);
  EXPECT_EQ(*states[2].greatest, 2u);
  EXPECT_NEAR(states[2].points[0].ratio, 0.5, 1e-9);
  EXPECT_NEAR(states[2].points[2].ratio, 1.0, 1e-9);
  EXPECT_EQ(*states[3].least, 2u);
  EXPECT_EQ(*states[3].greatest, 0u);
  EXPECT_NEAR(states[3].points[0].ratio, 1.2, 1e-4);
  EXPECT_NEAR(states[3].points[2].ratio, 0.9, 1e-9);
  EXPECT_TRUE(states[3].points[2].extrapolated);
  EXPECT_FALSE(states[3].points[1].extrapolated);
}

TEST(ViewRatios, EveryCornerAtTheFloorPicksNothing) {
  std::cout << "view ratios: a state at the floor everywhere has no least or greatest\n";
  std::vector<Prediction> rows;
  for (const auto& corner : corners)
    for (const std::string& cell : {nand2, nand2 + record_suffix})
      for (const char* when : {"!A", "A"}) rows.push_back({corner, cell, when, 1e-15, false, true, 2});
  std::vector<StateRatios> states = cell_ratios(rows, "table.tsv", nand2, {"A"}, corners);
  ASSERT_EQ(states.size(), 2u);
  EXPECT_FALSE(states[0].least);
  EXPECT_FALSE(states[0].greatest);
}

TEST(ViewRatios, BadTablesFailWithFileAndLine) {
  std::cout << "view ratios: a missing row names the file and the row\n";
  EXPECT_EQ(error_of("missing_row.tsv"),
            cases + "missing_row.tsv: no row for ff_100C_1v95 sky130_fd_sc_hd__nand2_1__record A&B");

  std::cout << "view ratios: a garbled number names its line\n";
  std::string garbled = error_of("garbled_number.tsv");
  EXPECT_EQ(garbled.rfind(cases + "garbled_number.tsv:6: ", 0), 0u) << garbled;

  std::cout << "view ratios: a missing column header names line 1\n";
  EXPECT_EQ(error_of("missing_column.tsv"), cases + "missing_column.tsv:1: no column position in the header");

  std::cout << "view ratios: a level that disagrees with its value names its line\n";
  std::string level = error_of("wrong_level.tsv");
  EXPECT_EQ(level.rfind(cases + "wrong_level.tsv:5: level above disagrees", 0), 0u) << level;

  std::cout << "view ratios: a repeated row names both lines\n";
  std::string repeated = error_of("repeated_row.tsv");
  EXPECT_EQ(repeated.rfind(cases + "repeated_row.tsv:27: ", 0), 0u) << repeated;
  EXPECT_NE(repeated.find("repeats line 2"), std::string::npos) << repeated;
}

TEST(ViewRatios, AgreementWithTheEstimate) {
  std::cout << "view ratios: holding cell ratios against device estimates at the 0.5 and 2 limits\n";
  StateRatios state;
  state.points = {{"a", 1, 1, false, false, 1.0}, {"b", 1, 1, false, false, 1.0}, {"c", 1, 1, true, false, 0}};
  std::map<std::string, DeviceSum> sums;
  sums["a"].record_w = 1;
  sums["a"].extracted_w = 2;
  sums["b"].record_w = 4;
  sums["b"].extracted_w = 2;
  sums["c"].record_w = 1;
  sums["c"].extracted_w = 1;
  Agreement edge = agreement(state, sums, 0.5);
  EXPECT_TRUE(edge.holds());
  EXPECT_EQ(edge.floor, 1u);
  ASSERT_EQ(edge.quotients.size(), 2u);
  EXPECT_DOUBLE_EQ(edge.quotients[0], 0.5);
  EXPECT_DOUBLE_EQ(edge.quotients[1], 2.0);

  sums["a"].extracted_w = 2.01;
  Agreement outside = agreement(state, sums, 0.5);
  EXPECT_FALSE(outside.holds());
  EXPECT_EQ(outside.outside, (std::vector<std::string>{"a"}));

  std::cout << "view ratios: a device sum under the floor level leaves its corner uncompared and the state open\n";
  Agreement under = agreement(state, sums, 1.5);
  EXPECT_FALSE(under.holds());
  EXPECT_EQ(under.device_floor, (std::vector<std::string>{"a"}));
  EXPECT_EQ(under.outside, (std::vector<std::string>{}));
  ASSERT_EQ(under.quotients.size(), 1u);
  EXPECT_DOUBLE_EQ(under.quotients[0], 2.0);
}
