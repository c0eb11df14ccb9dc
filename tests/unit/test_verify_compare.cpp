// Verify bounds, worst point and grid position
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "util/error.h"
#include "verify/detail.h"

using namespace omleak;
using namespace omleak::verify;

namespace {

const Spec& spec() {
  static const Spec loaded = read_spec(std::string(OMLEAK_SOURCE_DIR) + "/spec/leakage.toml");
  return loaded;
}

Comparison compare(const std::string& cell, double liberty_fw, double direct_fw) {
  return compare_point(liberty_fw * 1e-15, direct_fw * 1e-15, spec().relative_pct,
                       spec().class_of.at(cell).absolute_fw);
}

SampleGrid grid() {
  return {{-40, -28.1, -14.7, 0.6, 18.3, 38.9, 63.2, 92.4, 125},
          {1.25, 1.4, 1.55, 1.7, 1.85, 2}};
}

}  // namespace

TEST(VerifySpec, ReadsClasses) {
  EXPECT_DOUBLE_EQ(spec().relative_pct, 5.0);
  EXPECT_EQ(spec().class_of.at("sky130_fd_sc_hd__inv_1").name, "single-stage");
  EXPECT_DOUBLE_EQ(spec().class_of.at("sky130_fd_sc_hd__inv_1").absolute_fw, 0.5);
  EXPECT_EQ(spec().class_of.at("sky130_fd_sc_hd__buf_1").name, "multi-stage");
  EXPECT_DOUBLE_EQ(spec().class_of.at("sky130_fd_sc_hd__buf_1").absolute_fw, 1.0);
  EXPECT_EQ(spec().class_of.count("nokit_inv_1"), 0u);
}

TEST(VerifyCompare, RelativeBoundSingleStage) {
  // 5% of 100 fW is 5 fW, above the 0.5 fW floor
  const std::string cell = "sky130_fd_sc_hd__inv_1";
  EXPECT_TRUE(compare(cell, 104.99, 100).within);
  EXPECT_FALSE(compare(cell, 105.01, 100).within);
  EXPECT_TRUE(compare(cell, 95.01, 100).within);
  EXPECT_FALSE(compare(cell, 94.99, 100).within);
  EXPECT_NEAR(compare(cell, 105.01, 100).allowed_w, 5e-15, 1e-27);
  EXPECT_NEAR(compare(cell, 105.01, 100).error_pct, 5.01, 1e-9);
}

TEST(VerifyCompare, RelativeBoundMultiStage) {
  const std::string cell = "sky130_fd_sc_hd__buf_1";
  EXPECT_TRUE(compare(cell, 209.98, 200).within);
  EXPECT_FALSE(compare(cell, 210.02, 200).within);
}

TEST(VerifyCompare, AbsoluteBoundSingleStage) {
  // 5% of 2 fW is 0.1 fW, so the 0.5 fW floor holds
  const std::string cell = "sky130_fd_sc_hd__inv_1";
  EXPECT_TRUE(compare(cell, 2.49, 2).within);
  EXPECT_FALSE(compare(cell, 2.51, 2).within);
  EXPECT_TRUE(compare(cell, 1.51, 2).within);
  EXPECT_FALSE(compare(cell, 1.49, 2).within);
  EXPECT_NEAR(compare(cell, 2.51, 2).allowed_w, 0.5e-15, 1e-27);
}

TEST(VerifyCompare, AbsoluteBoundMultiStage) {
  const std::string cell = "sky130_fd_sc_hd__buf_1";
  EXPECT_TRUE(compare(cell, 2.99, 2).within);
  EXPECT_FALSE(compare(cell, 3.01, 2).within);
  EXPECT_NEAR(compare(cell, 3.01, 2).allowed_w, 1e-15, 1e-27);
}

TEST(VerifyCompare, WorstPointInBothOrders) {
  Comparison small = compare("sky130_fd_sc_hd__inv_1", 101, 100);    // 1 fW of 5 fW
  Comparison large = compare("sky130_fd_sc_hd__inv_1", 2.4, 2);      // 0.4 fW of 0.5 fW
  EXPECT_EQ(worst_index({small, large}), 1u);
  EXPECT_EQ(worst_index({large, small}), 0u);

  // The largest error in fW is not the worst when its bound is wider
  Comparison wide = compare("sky130_fd_sc_hd__inv_1", 104, 100);     // 4 fW of 5 fW
  Comparison tight = compare("sky130_fd_sc_hd__inv_1", 2.45, 2);     // 0.45 fW of 0.5 fW
  EXPECT_EQ(worst_index({wide, tight}), 1u);
  EXPECT_EQ(worst_index({tight, wide}), 0u);
}

TEST(VerifyCompare, MeanOfStates) {
  EXPECT_TRUE(mean_matches(2.5, {1, 2, 3, 4}));
  EXPECT_TRUE(mean_matches(2.5 * (1 + 0.9e-6), {1, 2, 3, 4}));
  EXPECT_FALSE(mean_matches(2.5 * (1 + 1.1e-6), {1, 2, 3, 4}));
  EXPECT_FALSE(mean_matches(2.5 * (1 - 1.1e-6), {4, 3, 2, 1}));
  EXPECT_FALSE(mean_matches(0, {}));
}

TEST(VerifyGrid, OffGridBoth) {
  GridPosition position = grid_position(grid(), 25, 1.8);
  EXPECT_EQ(position.text, "off-grid both");
  EXPECT_TRUE(position.held_out);
}

TEST(VerifyGrid, OnSampleVoltage) {
  GridPosition position = grid_position(grid(), 25, 1.55);
  EXPECT_EQ(position.text, "off-grid T");
  EXPECT_TRUE(position.held_out);

  GridPosition on_temp = grid_position(grid(), 0.6, 1.8);
  EXPECT_EQ(on_temp.text, "off-grid VDD");
  EXPECT_TRUE(on_temp.held_out);
}

TEST(VerifyGrid, LastInterval) {
  EXPECT_EQ(grid_position(grid(), 110, 1.8).text, "off-grid both, last interval (T)");
  EXPECT_EQ(grid_position(grid(), -35, 1.8).text, "off-grid both, last interval (T)");
  EXPECT_EQ(grid_position(grid(), 25, 1.95).text, "off-grid both, last interval (VDD)");
  EXPECT_EQ(grid_position(grid(), 25, 1.3).text, "off-grid both, last interval (VDD)");
}

TEST(VerifyGrid, Beyond) {
  GridPosition hot = grid_position(grid(), 150, 1.8);
  EXPECT_EQ(hot.text, "off-grid both, beyond (T)");
  EXPECT_TRUE(hot.held_out);
  EXPECT_EQ(grid_position(grid(), 25, 1.2).text, "off-grid both, beyond (VDD)");
  EXPECT_EQ(grid_position(grid(), 150, 1.55).text, "off-grid T, beyond (T)");
}

TEST(VerifyGrid, SamplePointIsNotHeldOut) {
  GridPosition position = grid_position(grid(), -28.1, 1.4);
  EXPECT_EQ(position.text, "sample point");
  EXPECT_FALSE(position.held_out);
}

TEST(VerifyGrid, UnknownWithoutGrid) {
  GridPosition position = grid_position(std::nullopt, 25, 1.8);
  EXPECT_EQ(position.text, "unknown");
  EXPECT_FALSE(position.held_out);
}
