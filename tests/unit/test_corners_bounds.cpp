// Leakage bounds tests
#include <gtest/gtest.h>

#include "corners/config.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;
const fs::path case_dir = source_dir / "tests/cases/config";

int marked_line(const fs::path& file) {
  std::vector<std::string> lines = split_lines(read_text(file));
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find("# the error names this line") != std::string::npos) return static_cast<int>(i) + 1;
  return 0;
}

std::string error_of(const fs::path& file) {
  try {
    load_bounds(file);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(CornersBounds, LoadsSpecification) {
  Bounds bounds = load_bounds(source_dir / "spec/leakage.toml");
  EXPECT_DOUBLE_EQ(bounds.relative_pct, 5.0);
  EXPECT_DOUBLE_EQ(bounds.characterised_low, -40);
  EXPECT_DOUBLE_EQ(bounds.characterised_high, 125);
  EXPECT_EQ(bounds.class_of.size(), 14u);
  EXPECT_EQ(bounds.class_of.at("omleak_nand4_1").name, "single-stage");
  EXPECT_DOUBLE_EQ(bounds.class_of.at("omleak_nand4_1").absolute_fw, 0.5);
  EXPECT_EQ(bounds.class_of.at("sky130_fd_sc_hd__buf_1").name, "multi-stage");
  EXPECT_EQ(bounds.class_of.at("omleak_mux2t_1").name, "pass-gate");
  EXPECT_EQ(bounds.class_of.at("sky130_fd_sc_hd__dfrtp_1").name, "sequential");
  EXPECT_DOUBLE_EQ(bounds.class_of.at("sky130_fd_sc_hd__dfrtp_1").absolute_fw, 1.0);
  EXPECT_EQ(bounds.class_of.at("sky130_fd_sc_hd__ebufn_1").name, "three-state");
}

TEST(CornersBounds, AllowedTakesLargerBound) {
  Bounds bounds = load_bounds(source_dir / "spec/leakage.toml");

  // Single-stage crosses over at 10 fW, multi-stage at 20 fW
  EXPECT_DOUBLE_EQ(bounds.allowed("omleak_nand4_1", 9e-15), 0.5e-15);
  EXPECT_DOUBLE_EQ(bounds.allowed("omleak_nand4_1", 11e-15), 0.55e-15);
  EXPECT_DOUBLE_EQ(bounds.allowed("sky130_fd_sc_hd__buf_1", 19e-15), 1e-15);
  EXPECT_DOUBLE_EQ(bounds.allowed("sky130_fd_sc_hd__buf_1", 21e-15), 1.05e-15);
  EXPECT_DOUBLE_EQ(bounds.allowed("omleak_nand4_1", 1e-9), 5e-11);

  // A negative direct value is taken by magnitude
  EXPECT_DOUBLE_EQ(bounds.allowed("omleak_nand4_1", -1e-9), 5e-11);
}

TEST(CornersBounds, UnknownCellThrows) {
  Bounds bounds = load_bounds(source_dir / "spec/leakage.toml");
  EXPECT_THROW(bounds.allowed("nokit_inv_1", 1e-12), Error);
}

TEST(CornersBounds, CellInTwoClassesThrows) {
  fs::path file = case_dir / "bounds_two_classes.toml";
  std::string message = error_of(file);
  std::string place = file.string() + ":" + std::to_string(marked_line(file)) + ": ";
  EXPECT_EQ(message.rfind(place, 0), 0u) << message;
  EXPECT_NE(message.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << message;
}

TEST(CornersBounds, UnknownKeyThrows) {
  fs::path file = case_dir / "bounds_unknown_key.toml";
  std::string message = error_of(file);
  std::string place = file.string() + ":" + std::to_string(marked_line(file)) + ": ";
  EXPECT_EQ(message.rfind(place, 0), 0u) << message;
  EXPECT_NE(message.find("unknown key 'relative_pct'"), std::string::npos) << message;
}
