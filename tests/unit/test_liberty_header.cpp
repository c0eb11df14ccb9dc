// Liberty header reader tests
#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

fs::path case_file(const std::string& name) {
  return fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/liberty" / name;
}

fs::path kit_liberty(const std::string& corner) {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set, so the kit Liberty cannot be read");
  return fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" /
         ("sky130_fd_sc_hd__" + corner + ".lib");
}

double rail(const KitHeader& header, const std::string& name) {
  for (const auto& [rail_name, voltage] : header.voltage_map)
    if (rail_name == name) return voltage;
  throw Error("voltage_map has no " + name);
}

// Expect an Error whose message holds every fragment
void expect_error(const std::string& file, const std::vector<std::string>& fragments) {
  try {
    read_kit_header(case_file(file));
    FAIL() << file << " was read without an error";
  } catch (const Error& error) {
    std::string message = error.what();
    for (const auto& fragment : fragments)
      EXPECT_NE(message.find(fragment), std::string::npos) << "\"" << fragment << "\" not in: " << message;
  }
}

}  // namespace

TEST(LibertyHeader, KitTypical) {
  KitHeader header = read_kit_header(kit_liberty("tt_025C_1v80"));
  EXPECT_EQ(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.leakage_power_unit, "1nW");
  EXPECT_EQ(header.current_unit, "1mA");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_DOUBLE_EQ(header.capacitive_load_value, 1.0);
  EXPECT_EQ(header.capacitive_load_unit, "pf");
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 25);
  EXPECT_EQ(header.default_operating_conditions, "tt_025C_1v80");
  ASSERT_EQ(header.operating_conditions.size(), 1u);
  EXPECT_DOUBLE_EQ(header.operating_conditions[0].voltage, 1.8);
  EXPECT_DOUBLE_EQ(header.operating_conditions[0].temperature, 25);
  EXPECT_EQ(header.operating_conditions[0].tree_type, "balanced_tree");
  EXPECT_DOUBLE_EQ(rail(header, "VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(rail(header, "VGND"), 0);
}

TEST(LibertyHeader, KitHot) {
  KitHeader header = read_kit_header(kit_liberty("tt_100C_1v80"));
  EXPECT_EQ(header.leakage_power_unit, "1nW");
  EXPECT_EQ(header.default_operating_conditions, "tt_100C_1v80");
  ASSERT_EQ(header.operating_conditions.size(), 1u);
  EXPECT_DOUBLE_EQ(header.operating_conditions[0].voltage, 1.8);
  EXPECT_DOUBLE_EQ(header.operating_conditions[0].temperature, 100);
  EXPECT_DOUBLE_EQ(header.nom_temperature, 100);
  EXPECT_DOUBLE_EQ(rail(header, "VPWR"), 1.8);
  EXPECT_DOUBLE_EQ(rail(header, "VGND"), 0);
}

TEST(LibertyHeader, StopsAtFirstCell) {
  // The case file holds comments, a continued line and text after the cell that is not Liberty
  KitHeader header = read_kit_header(case_file("small_header.lib"));
  EXPECT_EQ(header.library, "small");
  EXPECT_EQ(header.leakage_power_unit, "1pW");
  EXPECT_EQ(header.default_operating_conditions, "typical");
  ASSERT_EQ(header.operating_conditions.size(), 2u);
  EXPECT_EQ(header.operating_conditions[0].name, "typical");
  EXPECT_DOUBLE_EQ(header.operating_conditions[0].temperature, 25);
  EXPECT_EQ(header.operating_conditions[1].name, "other");
  EXPECT_DOUBLE_EQ(header.operating_conditions[1].voltage, 1.6);
  EXPECT_TRUE(header.operating_conditions[1].tree_type.empty());
  ASSERT_EQ(header.voltage_map.size(), 4u);
  EXPECT_EQ(header.voltage_map[2].first, "VPB");
}

TEST(LibertyHeader, MissingFile) {
  expect_error("absent.lib", {"absent.lib"});
}

TEST(LibertyHeader, GarbledStructure) {
  expect_error("garbled_unbalanced.lib", {"garbled_unbalanced.lib:26:", "not closed", "line 41"});
  expect_error("extra_brace.lib", {"extra_brace.lib:21:", "before any cell"});
  expect_error("truncated.lib", {"truncated.lib:", "end of file"});
  expect_error("no_cell.lib", {"no_cell.lib:41:", "before any cell"});
}

TEST(LibertyHeader, GarbledTokens) {
  expect_error("unclosed_quote.lib", {"unclosed_quote.lib:6:", "quoted string"});
  expect_error("unclosed_comment.lib", {"unclosed_comment.lib:28:", "comment"});
  expect_error("bad_statement.lib", {"bad_statement.lib:7:", "voltage_unit"});
  expect_error("missing_semicolon.lib", {"missing_semicolon.lib:9:", "current_unit"});
  expect_error("stray_backslash.lib", {"stray_backslash.lib:22:", "backslash"});
  expect_error("bad_number.lib", {"bad_number.lib:14:", "1.8x"});
}

TEST(LibertyHeader, MissingValues) {
  expect_error("missing_leakage_unit.lib", {"missing_leakage_unit.lib:41:", "leakage_power_unit"});
  expect_error("no_default_conditions.lib", {"no_default_conditions.lib:41:", "\"slow\""});
  expect_error("missing_voltage.lib", {"missing_voltage.lib:26:", "voltage"});
}

// The kit ships a ccsnoise file beside this corner; the reader opens the exact name it is given
TEST(LibertyHeader, ExactFileBesideCcsnoise) {
  fs::path plain = kit_liberty("ss_n40C_1v60");
  fs::path noise = kit_liberty("ss_n40C_1v60_ccsnoise");
  ASSERT_TRUE(fs::exists(noise));
  KitHeader header = read_kit_header(plain);
  EXPECT_EQ(header.file, plain);
  EXPECT_EQ(header.default_operating_conditions, "ss_n40C_1v60");
}
