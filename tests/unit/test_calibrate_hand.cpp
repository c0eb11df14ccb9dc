// Calibration ratio and multiplier error against hand calculations from two library files
#include <gtest/gtest.h>

#include <string>

#include "calibrate/calibrate.h"
#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;
using namespace omleak::calibrate;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/calibrate/";

std::map<std::string, CellLeakage> shipped(const std::string& name) {
  return read_cells(read_text(cases + name), cases + name, {"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"});
}

std::string error_of(const std::string& name) {
  try {
    WrittenLibrary own = read_written(cases + "own_tt_025C_1v80.lib", {"sky130_fd_sc_hd__nand2_1"}, "omleak");
    auto cells = shipped(name);
    state_ratios(own.cells.at("sky130_fd_sc_hd__nand2_1"), own.unit_w, cells.at("sky130_fd_sc_hd__nand2_1"), 1e-12,
                 "own.lib", name);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(CalibrateHand, RatioOfTheOutputLowStateOfNand2) {
  WrittenLibrary own = read_written(cases + "own_tt_025C_1v80.lib", {"sky130_fd_sc_hd__nand2_1"}, "omleak");
  EXPECT_EQ(own.corner, "tt_025C_1v80");
  EXPECT_DOUBLE_EQ(own.unit_w, 1e-9);
  auto cells = shipped("shipped_tt_025C_1v80.lib");
  ASSERT_EQ(cells.count("sky130_fd_sc_hd__nand2_1"), 1u);
  EXPECT_EQ(cells.count("sky130_fd_sc_hd__buf_1"), 0u);
  double shipped_unit = leakage_unit_watts(read_kit_header(cases + "shipped_tt_025C_1v80.lib"));
  EXPECT_DOUBLE_EQ(shipped_unit, 1e-12);

  // A&B: 5.5e-3 nW written, 7.9423 pW shipped as "B & A": 5.5 / 7.9423 = 0.692495
  std::vector<StateRatio> ratios = state_ratios(own.cells.at("sky130_fd_sc_hd__nand2_1"), own.unit_w,
                                                cells.at("sky130_fd_sc_hd__nand2_1"), shipped_unit, "own", "shipped");
  ASSERT_EQ(ratios.size(), 4u);
  EXPECT_EQ(ratios[3].when, "A&B");
  EXPECT_NEAR(ratios[3].ratio, 0.692495, 1e-6);
  EXPECT_NEAR(ratios[3].shipped_w, 7.9423e-12, 1e-18);

  // !A&!B: 6.0e-5 nW against 0.0300588 pW
  EXPECT_EQ(ratios[0].when, "!A&!B");
  EXPECT_NEAR(ratios[0].ratio, 1.99609, 1e-5);
}

TEST(CalibrateHand, MissingGarbledOrCutShippedStateFails) {
  EXPECT_NE(error_of("missing_state.lib").find("has no state that matches \"!A&!B\""), std::string::npos)
      << error_of("missing_state.lib");
  EXPECT_NE(error_of("garbled_when.lib").find("B&&!A"), std::string::npos) << error_of("garbled_when.lib");
  EXPECT_NE(error_of("garbled_value.lib").find("garbled_value.lib:"), std::string::npos) << error_of("garbled_value.lib");
  EXPECT_NE(error_of("unclosed_cell.lib").find("unclosed_cell.lib:"), std::string::npos) << error_of("unclosed_cell.lib");
  EXPECT_NE(error_of("no_such.lib").find("no_such.lib"), std::string::npos) << error_of("no_such.lib");
}

TEST(CalibrateHand, MultiplierErrorOfNand2AtTheHotCorner) {
  WrittenLibrary base = read_written(cases + "own_tt_025C_1v80.lib", {}, "omleak");
  WrittenLibrary hot = read_written(cases + "own_tt_100C_1v80.lib", {}, "omleak");

  // The inverter's cell_leakage_power goes from 2.0e-3 to 1.5e-2 nW, a factor of 7.5
  double factor = corner_factor(base, hot, "sky130_fd_sc_hd__inv_1");
  EXPECT_NEAR(factor, 7.5, 1e-12);

  // A&B: 5.5e-3 nW scaled by 7.5 is 4.125e-2 nW against 2.6e-2 nW own, +58.654%
  ScaledCell nand2 = scale_cell(base.cells.at("sky130_fd_sc_hd__nand2_1"), base.unit_w,
                                hot.cells.at("sky130_fd_sc_hd__nand2_1"), hot.unit_w, factor, "base", "hot");
  EXPECT_EQ(nand2.whens[3], "A&B");
  EXPECT_NEAR(nand2.error_pct[3], 58.654, 1e-3);

  // The worst is !A&B: 2.2e-4 * 7.5 = 1.65e-3 against 1.5e-2, -89%
  EXPECT_EQ(nand2.whens[nand2.worst], "!A&B");
  EXPECT_NEAR(nand2.error_pct[nand2.worst], -89.0, 1e-9);

  // The inverter's two states swap: own 1.6e-2 over 1.4e-2, scaled 1.875e-3 under 2.8125e-2
  ScaledCell inv = scale_cell(base.cells.at("sky130_fd_sc_hd__inv_1"), base.unit_w,
                              hot.cells.at("sky130_fd_sc_hd__inv_1"), hot.unit_w, factor, "base", "hot");
  EXPECT_EQ(inv.pairs.counted, 1u);
  EXPECT_EQ(inv.pairs.misranked, 1u);
  EXPECT_NEAR(inv.error_pct[inv.worst], 100.892857, 1e-5);
}

TEST(CalibrateHand, FactorNeedsTheReferenceCell) {
  WrittenLibrary base = read_written(cases + "own_tt_025C_1v80.lib", {}, "omleak");
  WrittenLibrary hot = read_written(cases + "own_tt_100C_1v80.lib", {"sky130_fd_sc_hd__nand2_1"}, "omleak");
  EXPECT_THROW(corner_factor(base, hot, "sky130_fd_sc_hd__inv_1"), Error);
  EXPECT_THROW(corner_factor(base, base, "nokit_inv_1"), Error);
}
