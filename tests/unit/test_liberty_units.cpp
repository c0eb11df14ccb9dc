// Leakage unit and corner header tests
#include <string>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

KitHeader with_unit(const std::string& unit) {
  KitHeader header;
  header.file = "unit_case.lib";
  header.leakage_power_unit = unit;
  return header;
}

KitHeader small_header() {
  return read_kit_header(fs::path(OMLEAK_SOURCE_DIR) / "tests/cases/liberty/small_header.lib");
}

}  // namespace

TEST(LibertyUnits, Prefixes) {
  EXPECT_DOUBLE_EQ(leakage_unit_watts(with_unit("1W")), 1);
  EXPECT_DOUBLE_EQ(leakage_unit_watts(with_unit("1mW")), 1e-3);
  EXPECT_DOUBLE_EQ(leakage_unit_watts(with_unit("1uW")), 1e-6);
  EXPECT_DOUBLE_EQ(leakage_unit_watts(with_unit("1nW")), 1e-9);
  EXPECT_DOUBLE_EQ(leakage_unit_watts(with_unit("1pW")), 1e-12);
  EXPECT_DOUBLE_EQ(leakage_unit_watts(with_unit("10nW")), 1e-8);
  EXPECT_DOUBLE_EQ(leakage_unit_watts(with_unit("100pW")), 1e-10);
}

TEST(LibertyUnits, Garbled) {
  for (std::string unit : {"", "nW", "2nW", "1000nW", "1nw", "1fW", "1 nW", "1nWatt"}) {
    try {
      leakage_unit_watts(with_unit(unit));
      ADD_FAILURE() << "\"" << unit << "\" was accepted";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find("unit_case.lib"), std::string::npos) << error.what();
    }
  }
}

TEST(LibertyCorner, NewConditions) {
  KitHeader base = small_header();
  base.operating_conditions[0].process = 1.1;
  Corner corner;
  corner.name = "tt_n20C_1v45";
  corner.vdd = 1.45;
  corner.temp = -20;
  KitHeader header = header_for_corner(base, corner);

  EXPECT_EQ(header.library, "small");
  EXPECT_EQ(header.leakage_power_unit, "1pW");
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_EQ(header.default_operating_conditions, "tt_n20C_1v45");
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.45);
  EXPECT_DOUBLE_EQ(header.nom_temperature, -20);
  ASSERT_EQ(header.operating_conditions.size(), 1u);
  const OperatingConditions& conditions = header.operating_conditions[0];
  EXPECT_EQ(conditions.name, "tt_n20C_1v45");
  EXPECT_DOUBLE_EQ(conditions.process, 1.1);
  EXPECT_DOUBLE_EQ(conditions.temperature, -20);
  EXPECT_DOUBLE_EQ(conditions.voltage, 1.45);
  EXPECT_EQ(conditions.tree_type, "balanced_tree");

  // Rails keep their names and order
  std::vector<std::pair<std::string, double>> expected = {
      {"VPWR", 1.45}, {"VGND", 0}, {"VPB", 1.45}, {"VNB", 0}};
  EXPECT_EQ(header.voltage_map, expected);
}

TEST(LibertyCorner, Unusable) {
  KitHeader base = small_header();
  Corner corner;
  corner.vdd = 1.45;
  corner.temp = -20;
  EXPECT_THROW(header_for_corner(base, corner), Error);

  corner.name = "tt_n20C_1v45";
  base.default_operating_conditions = "nokit";
  EXPECT_THROW(header_for_corner(base, corner), Error);
}
