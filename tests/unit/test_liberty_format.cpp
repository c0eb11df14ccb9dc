// Liberty writer tests
#include <cmath>
#include <limits>
#include <string>
#include <unistd.h>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

KitHeader nanowatt_header() {
  KitHeader header;
  header.file = "constructed.lib";
  header.library = "constructed";
  header.time_unit = "1ns";
  header.voltage_unit = "1V";
  header.leakage_power_unit = "1nW";
  header.current_unit = "1mA";
  header.pulling_resistance_unit = "1kohm";
  header.capacitive_load_value = 1;
  header.capacitive_load_unit = "pf";
  header.nom_process = 1;
  header.nom_temperature = -20;
  header.nom_voltage = 1.45;
  header.default_operating_conditions = "tt_n20C_1v45";
  header.operating_conditions = {{"tt_n20C_1v45", 1, -20, 1.45, "balanced_tree"}};
  header.voltage_map = {{"VPWR", 1.45}, {"VGND", 0}, {"VPB", 1.45}, {"VNB", 0}};
  return header;
}

// Two cells whose states differ, given out of sorted order
LibraryEntry two_cells() {
  LibraryEntry library;
  library.name = "omleak__tt_n20C_1v45";
  library.header = nanowatt_header();
  library.comments = {"written by the writer tests"};

  CellEntry inverter;
  inverter.name = "inv_test";
  inverter.area_um2 = 3.7536;
  inverter.inputs = {"A"};
  inverter.outputs = {{"Y", "!A"}};
  inverter.states = {{"A", 2.5e-12}, {"!A", 13e-15}};
  inverter.comments = {"extrapolated in temperature"};

  CellEntry nand;
  nand.name = "nand2_test";
  nand.area_um2 = 3.7536;
  nand.inputs = {"A", "B"};
  nand.outputs = {{"Y", "!(A&B)"}};
  nand.states = {{"A&B", 9e-12}, {"!A&!B", 1e-12}, {"A&!B", 4e-12}, {"!A&B", 2e-12}};

  library.cells = {inverter, nand};
  return library;
}

// Temporary folder removed when the test ends, whether it passes or not
struct Scratch {
  fs::path folder;
  explicit Scratch(const std::string& name)
      : folder(fs::temp_directory_path() / ("omleak_liberty_" + name + "_" + std::to_string(::getpid()))) {
      fs::create_directories(folder);
  }
  ~Scratch() {
    std::error_code ignored;
    fs::remove_all(folder, ignored);
  }
};

}  // namespace

TEST(LibertyFormat, ValuesAndMean) {
  std::string text = format_library(two_cells());

  // Written in nW with seven significant digits
  EXPECT_NE(text.find("when : \"!A\";\n      related_pg_pin : \"VPWR\";\n      value : 1.300000e-05;"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("value : 2.500000e-03;"), std::string::npos);

  // (2.5e-3 + 1.3e-5) / 2 and (9 + 1 + 4 + 2) / 4 * 1e-3
  EXPECT_NE(text.find("cell_leakage_power : 1.256500e-03;"), std::string::npos) << text;
  EXPECT_NE(text.find("cell_leakage_power : 4.000000e-03;"), std::string::npos) << text;
  EXPECT_NE(text.find("function : \"(!(A&B))\";"), std::string::npos);
  EXPECT_NE(text.find("area : 3.7536;"), std::string::npos);
  EXPECT_EQ(text.rfind("library (\"omleak__tt_n20C_1v45\") {\n  /* written by the writer tests */\n", 0), 0u);
  EXPECT_NE(text.find("    /* extrapolated in temperature */\n"), std::string::npos);
}

TEST(LibertyFormat, StatesInGivenOrder) {
  std::string text = format_library(two_cells());
  size_t position = text.find("cell (\"nand2_test\")");
  ASSERT_NE(position, std::string::npos);
  for (std::string when : {"A&B", "!A&!B", "A&!B", "!A&B"}) {
    size_t next = text.find("when : \"" + when + "\";", position);
    ASSERT_NE(next, std::string::npos) << when;
    position = next;
  }
}

TEST(LibertyFormat, BadCells) {
  LibraryEntry library = two_cells();
  library.cells[1].states[2].power_w = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(format_library(library), Error);

  library = two_cells();
  library.cells[0].states[0].power_w = std::numeric_limits<double>::infinity();
  EXPECT_THROW(format_library(library), Error);

  library = two_cells();
  library.cells[0].states[1].power_w = -1e-15;
  EXPECT_THROW(format_library(library), Error);

  library = two_cells();
  library.cells[1].states.clear();
  EXPECT_THROW(format_library(library), Error);

  library = two_cells();
  library.cells[0].name.clear();
  EXPECT_THROW(format_library(library), Error);
}

TEST(LibertyFormat, BadHeader) {
  LibraryEntry library = two_cells();
  library.header.voltage_map.pop_back();
  EXPECT_THROW(format_library(library), Error);

  library = two_cells();
  library.header.leakage_power_unit = "1nw";
  EXPECT_THROW(format_library(library), Error);

  library = two_cells();
  library.cells[1].states[3].when = "!A&!B";
  EXPECT_THROW(format_library(library), Error);
}

TEST(LibertyFormat, FailedWriteLeavesNothing) {
  Scratch scratch("failed");
  const fs::path& folder = scratch.folder;
  LibraryEntry library = two_cells();
  library.cells[0].states[0].power_w = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(write_library(folder / "broken.lib", library), Error);
  EXPECT_TRUE(fs::is_empty(folder));
}

TEST(LibertyFormat, RoundTrip) {
  Scratch scratch("round_trip");
  const fs::path& folder = scratch.folder;
  fs::path file = folder / "omleak__tt_n20C_1v45.lib";
  write_library(file, two_cells());
  EXPECT_TRUE(fs::exists(file));
  EXPECT_EQ(std::distance(fs::directory_iterator(folder), fs::directory_iterator()), 1);

  KitHeader header = read_kit_header(file);
  EXPECT_EQ(header.library, "omleak__tt_n20C_1v45");
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.leakage_power_unit, "1nW");
  EXPECT_EQ(header.current_unit, "1mA");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(header.capacitive_load_unit, "pf");
  EXPECT_EQ(header.default_operating_conditions, "tt_n20C_1v45");
  ASSERT_EQ(header.operating_conditions.size(), 1u);
  EXPECT_DOUBLE_EQ(header.operating_conditions[0].voltage, 1.45);
  EXPECT_DOUBLE_EQ(header.operating_conditions[0].temperature, -20);
  EXPECT_EQ(header.operating_conditions[0].tree_type, "balanced_tree");
  EXPECT_EQ(header.voltage_map, nanowatt_header().voltage_map);
}
