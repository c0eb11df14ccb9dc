// Library configuration tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <ostream>

#include "corners/config.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;
const fs::path case_dir = source_dir / "tests/cases/config";
const std::string marker = "# the error names this line";

std::string pdk_root() {
  const char* value = std::getenv("PDK_ROOT");
  return value ? value : "";
}

int marked_line(const fs::path& file) {
  std::vector<std::string> lines = split_lines(read_text(file));
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find(marker) != std::string::npos) return static_cast<int>(i) + 1;
  return 0;
}

// Expect an Error that starts with FILE:LINE and holds a fragment
void expect_error_at(const std::function<void()>& load, const fs::path& file, int line,
                     const std::string& fragment) {
  SCOPED_TRACE(file.string());
  ASSERT_GT(line, 0) << "case has no marked line";
  try {
    load();
    ADD_FAILURE() << "no Error was thrown";
  } catch (const Error& error) {
    std::string message = error.what();
    std::string place = file.string() + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(message.rfind(place, 0), 0u) << message << "\nexpected it to start with " << place;
    EXPECT_NE(message.find(fragment), std::string::npos) << message << "\nexpected it to hold " << fragment;
  }
}

Config load_library() {
  return load_config(source_dir / "config/library.toml", source_dir);
}

}  // namespace

TEST(CornersConfig, LoadsLibraryConfiguration) {
  ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
  Config config = load_library();

  EXPECT_EQ(config.kit.models, fs::path(pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice"));
  EXPECT_EQ(config.kit.cells_spice,
            fs::path(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"));
  EXPECT_EQ(config.kit.header_template, "tt_025C_1v80");
  EXPECT_EQ(config.kit_liberty("ss_n40C_1v28"),
            pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib");

  EXPECT_EQ(config.ngspice, "ngspice");
  EXPECT_DOUBLE_EQ(config.gmin, 1e-18);
  EXPECT_DOUBLE_EQ(config.resolution_fw, 0.2);
  EXPECT_EQ(config.plan.temperatures, 9);
  EXPECT_DOUBLE_EQ(config.plan.temp_low, -40);
  EXPECT_DOUBLE_EQ(config.plan.temp_high, 125);
  EXPECT_EQ(config.plan.voltages, 3);
  EXPECT_DOUBLE_EQ(config.plan.voltage_step, 0.25);
  EXPECT_DOUBLE_EQ(config.plan.vdd_margin, 0.05);
  EXPECT_EQ(config.plan.form, "split");
  EXPECT_EQ(config.plan.checks, "lines");
  EXPECT_EQ(config.plan.refine_limit, 3);

  EXPECT_EQ(config.sections.size(), 7u);
  EXPECT_EQ(config.cells.size(), 9u);
  EXPECT_EQ(config.corners.size(), 28u);
  EXPECT_TRUE(config.left_out.empty());
}

TEST(CornersConfig, SectionsAndSurrogates) {
  Config config = load_library();
  EXPECT_EQ(config.section("tt").lib_entry, "tt");
  EXPECT_TRUE(config.section("tt").surrogate.empty());
  EXPECT_TRUE(config.section("tt").build);
  EXPECT_EQ(config.section("hh").surrogate, "tt");
  EXPECT_TRUE(config.section("ss").build);

  Corner hh = config.corners[20];
  ASSERT_EQ(hh.name, "hh_025C_1v80");
  EXPECT_EQ(hh.res, "high");
  EXPECT_EQ(hh.cap, "high");
  EXPECT_EQ(config.surrogate_section(hh).name, "tt");

  Corner ss = config.corners[4];
  ASSERT_EQ(ss.name, "ss_n40C_1v28");
  EXPECT_DOUBLE_EQ(ss.vdd, 1.28);
  EXPECT_DOUBLE_EQ(ss.temp, -40);
  EXPECT_EQ(config.surrogate_section(ss).name, "ss");

  EXPECT_THROW(config.section("nokit"), Error);
}

TEST(CornersConfig, CornersOfSectionInFileOrder) {
  Config config = load_library();
  std::vector<std::string> names;
  for (const Corner& corner : config.corners_of("tt")) names.push_back(corner.name);
  std::vector<std::string> expected = {"tt_025C_1v80", "tt_100C_1v80", "tt_n20C_1v45", "tt_060C_1v60",
                                       "tt_085C_1v30", "tt_110C_1v90", "tt_040C_1v95", "tt_150C_1v80"};
  EXPECT_EQ(names, expected);
  EXPECT_EQ(config.corners_of("ll").size(), 1u);
  EXPECT_TRUE(config.corners_of("nokit").empty());
}

TEST(CornersConfig, Cells) {
  Config config = load_library();
  const CellSpec& inverter = config.cell("sky130_fd_sc_hd__inv_1");
  EXPECT_TRUE(inverter.kit);
  EXPECT_TRUE(inverter.netlist.empty());
  EXPECT_EQ(inverter.inputs, std::vector<std::string>{"A"});
  ASSERT_EQ(inverter.outputs.size(), 1u);
  EXPECT_EQ(inverter.outputs[0].pin, "Y");
  EXPECT_EQ(inverter.outputs[0].function, "!A");
  EXPECT_FALSE(inverter.area_um2.has_value());

  const CellSpec& nand4 = config.cell("omleak_nand4_1");
  EXPECT_FALSE(nand4.kit);
  EXPECT_EQ(nand4.netlist, source_dir / "cells/omleak_nand4_1.spice");
  EXPECT_EQ(nand4.verilog, source_dir / "cells/omleak_nand4_1.v");
  EXPECT_EQ(nand4.inputs, (std::vector<std::string>{"A", "B", "C", "D"}));
  ASSERT_TRUE(nand4.area_um2.has_value());
  EXPECT_DOUBLE_EQ(*nand4.area_um2, 7.5072);

  EXPECT_THROW(config.cell("nokit_inv_1"), Error);
}

TEST(CornersConfig, MinimalCaseLoads) {
  Config config = load_config(case_dir / "minimal.toml", source_dir);
  EXPECT_EQ(config.sections.size(), 1u);
  EXPECT_EQ(config.cells.size(), 2u);
  EXPECT_EQ(config.corners.size(), 1u);
}

TEST(CornersConfig, MissingFileThrows) {
  fs::path file = case_dir / "nokit.toml";
  try {
    load_config(file, source_dir);
    ADD_FAILURE() << "no Error was thrown";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(file.string()), std::string::npos) << error.what();
  }
}

// Garbled configurations, each with its faulty line marked
struct GarbledCase {
  const char* file;
  const char* fragment;
};

std::ostream& operator<<(std::ostream& out, const GarbledCase& garbled) { return out << garbled.file; }

class CornersGarbled : public testing::TestWithParam<GarbledCase> {};

TEST_P(CornersGarbled, ThrowsAtMarkedLine) {
  fs::path file = case_dir / GetParam().file;
  expect_error_at([&] { load_config(file, source_dir); }, file, marked_line(file), GetParam().fragment);
}

INSTANTIATE_TEST_SUITE_P(
    Cases, CornersGarbled,
    testing::Values(GarbledCase{"bad_syntax.toml", "string"},
                    GarbledCase{"unknown_key.toml", "unknown key 'vddd'"},
                    GarbledCase{"missing_key.toml", "has no 'temp'"},
                    GarbledCase{"unknown_section.toml", "section 'zz'"},
                    GarbledCase{"kit_netlist.toml", "must not name a netlist"},
                    GarbledCase{"wrong_type.toml", "'vdd' must be a number"},
                    GarbledCase{"duplicate_corner.toml", "listed twice"},
                    GarbledCase{"duplicate_section.toml", "listed twice"},
                    GarbledCase{"duplicate_cell.toml", "listed twice"},
                    GarbledCase{"surrogate_chain.toml", "takes another section's surrogate"},
                    GarbledCase{"surrogate_unknown.toml", "'zz', which is not a section"},
                    GarbledCase{"surrogate_self.toml", "names itself as its surrogate"},
                    GarbledCase{"output_unknown_key.toml", "unknown key 'drive'"},
                    GarbledCase{"missing_netlist.toml", "does not exist"},
                    GarbledCase{"missing_verilog.toml", "does not exist"},
                    GarbledCase{"missing_verilog_key.toml", "has no 'verilog'"},
                    GarbledCase{"unknown_table.toml", "unknown key 'libraries'"},
                    GarbledCase{"library_unknown_key.toml", "unknown key 'cells' in [library]"},
                    GarbledCase{"missing_table.toml", "has no 'plan'"},
                    GarbledCase{"duplicate_pin.toml", "pin A twice"},
                    GarbledCase{"left_out_unknown.toml", "corner 'nokit_025C_1v80'"}),
    [](const testing::TestParamInfo<GarbledCase>& info) {
      std::string name = info.param.file;
      return name.substr(0, name.find('.'));
    });

// Values just past each limit, written over a copy of the minimal case
struct Limit {
  const char* name;
  std::string old_text;
  std::string new_text;
  const char* fragment;
};

// A [library] table after the kit's last line, so that its name is the changed text's last line
const char* const range_line = "vdd_range_v = [1.28, 1.95]";

std::string library_table(const std::string& name) {
  return std::string(range_line) + "\n\n[library]\nname = " + name;
}

std::ostream& operator<<(std::ostream& out, const Limit& limit) { return out << limit.name; }

class CornersLimit : public testing::TestWithParam<Limit> {};

TEST_P(CornersLimit, ThrowsAtChangedLine) {
  const Limit& limit = GetParam();
  std::string text = read_text(case_dir / "minimal.toml");
  size_t at = text.find(limit.old_text);
  ASSERT_NE(at, std::string::npos) << limit.old_text;
  text.replace(at, limit.old_text.size(), limit.new_text);
  std::string changed = limit.new_text;
  int line = 1 + static_cast<int>(std::count(text.begin(), text.begin() + static_cast<long>(at), '\n') +
                                  std::count(changed.begin(), changed.end(), '\n'));

  fs::path file = fs::path(OMLEAK_BINARY_DIR) / "corners_config_cases" / (std::string(limit.name) + ".toml");
  write_atomic(file, text);
  expect_error_at([&] { load_config(file, source_dir); }, file, line, limit.fragment);
}

INSTANTIATE_TEST_SUITE_P(
    Cases, CornersLimit,
    testing::Values(
        Limit{"gmin_zero", "gmin = 1e-17", "gmin = 0.0", "'gmin' must be above 0"},
        Limit{"resolution_zero", "resolution_fw = 0.2", "resolution_fw = 0.0", "above 0 fW"},
        Limit{"one_temperature", "temperatures = 12", "temperatures = 1", "at least 2"},
        Limit{"temperatures_float", "temperatures = 12", "temperatures = 12.0", "must be an integer"},
        Limit{"no_voltages", "voltages = 6", "voltages = 0", "at least 1"},
        Limit{"negative_margin", "vdd_margin = 0.05", "vdd_margin = -0.001", "must not be negative"},
        Limit{"negative_step", "voltage_step = 0.25", "voltage_step = -0.001", "must not be negative"},
        Limit{"unknown_form", "form = \"split\"", "form = \"splines\"", "'form' must be spline, split"},
        Limit{"unknown_checks", "checks = \"edges\"", "checks = \"edge\"", "'checks' must be lines, edges, lean or all"},
        Limit{"negative_refine", "refine_limit = 3", "refine_limit = -1", "must not be negative"},
        Limit{"zero_part", "part_transistors = 400", "part_transistors = 0", "'part_transistors' must be at least 1"},
        Limit{"negative_part", "part_transistors = 400", "part_transistors = -1", "must be at least 1"},
        Limit{"garbled_part", "part_transistors = 400", "part_transistors = \"many\"", "must be an integer"},
        Limit{"fractional_part", "part_transistors = 400", "part_transistors = 400.5", "must be an integer"},
        Limit{"refine_float", "refine_limit = 3", "refine_limit = 1.5", "must be an integer"},
        Limit{"equal_range", "temp_range_c = [-40.0, 125.0]", "temp_range_c = [25.0, 25.0]", "low to high"},
        Limit{"reversed_range", "temp_range_c = [-40.0, 125.0]", "temp_range_c = [125.0, -40.0]", "low to high"},
        Limit{"short_range", "temp_range_c = [-40.0, 125.0]", "temp_range_c = [-40.0]", "two temperatures"},
        Limit{"no_placeholder", "sky130_fd_sc_hd__{corner}.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib",
              "{corner}"},
        Limit{"bz2_liberty", "sky130_fd_sc_hd__{corner}.lib\"", "sky130_fd_sc_hd__{corner}.lib.bz2\"",
              "must end in .lib, or in .lib.gz"},
        Limit{"gz_without_lib", "sky130_fd_sc_hd__{corner}.lib\"", "sky130_fd_sc_hd__{corner}.gz\"",
              "must end in .lib, or in .lib.gz"},
        Limit{"empty_library_name", range_line, library_table("\"\""), "library name is empty"},
        Limit{"spaced_library_name", range_line, library_table("\"omleak hdll\""), "only letters, digits"},
        Limit{"slashed_library_name", range_line, library_table("\"omleak/hdll\""), "only letters, digits"},
        Limit{"quoted_library_name", range_line, library_table("\"omleak\\\"hdll\""), "only letters, digits"},
        Limit{"digit_library_name", range_line, library_table("\"1omleak\""), "must start with a letter"},
        Limit{"doubled_underscore_name", range_line, library_table("\"omleak__hdll\""), "two underscores in a row"},
        Limit{"trailing_underscore_name", range_line, library_table("\"omleak_\""), "must not end with an underscore"},
        Limit{"long_library_name", range_line, library_table("\"" + std::string(65, 'a') + "\""),
              "longer than 64 characters"},
        Limit{"number_library_name", range_line, library_table("3"), "'name' must be a string"},
        Limit{"nameless_library", range_line, std::string(range_line) + "\n\n[library]", "[library] has no 'name'"},
        Limit{"zero_vdd", "vdd = 1.80", "vdd = 0.0", "vdd must be above 0"},
        Limit{"vdd_above_range", "vdd = 1.80", "vdd = 1.951", "vdd 1.951 V lies outside the devices' range"},
        Limit{"vdd_below_range", "vdd = 1.80", "vdd = 1.279", "vdd 1.279 V lies outside the devices' range"},
        Limit{"vdd_far_above_range", "vdd = 1.80", "vdd = 2.5", "of 1.28 V to 1.95 V"},
        Limit{"reversed_vdd_range", "vdd_range_v = [1.28, 1.95]", "vdd_range_v = [1.95, 1.28]", "low to high"},
        Limit{"zero_vdd_range", "vdd_range_v = [1.28, 1.95]", "vdd_range_v = [0.0, 1.95]", "above 0 V"},
        Limit{"short_vdd_range", "vdd_range_v = [1.28, 1.95]", "vdd_range_v = [1.95]", "two voltages"},
        Limit{"garbled_vdd_range", "vdd_range_v = [1.28, 1.95]", "vdd_range_v = [1.28, \"high\"]",
              "must be a number"},
        Limit{"nokit_process", "process = \"tt\"", "process = \"nokit\"", "unknown process 'nokit'"},
        Limit{"medium_res", "process = \"tt\"", "process = \"tt\"\nres = \"medium\"", "'medium'"},
        Limit{"zero_area", "verilog = \"cells/omleak_nand4_1.v\"",
              "verilog = \"cells/omleak_nand4_1.v\"\narea_um2 = 0.0", "must be above 0"},
        Limit{"no_inputs", "inputs = [\"A\"]", "inputs = []", "has no inputs"},
        Limit{"unset_variable", "$PDK_ROOT/sky130A/libs.tech", "$OMLEAK_NOKIT_ROOT/sky130A/libs.tech",
              "OMLEAK_NOKIT_ROOT is not set"}),
    [](const testing::TestParamInfo<Limit>& info) { return std::string(info.param.name); });

// A corner at either end of the devices' range loads
TEST(CornersConfig, VddAtTheEndsOfTheRange) {
  for (const char* vdd : {"vdd = 1.95", "vdd = 1.28"}) {
    std::string text = read_text(case_dir / "minimal.toml");
    size_t at = text.find("vdd = 1.80");
    ASSERT_NE(at, std::string::npos);
    text.replace(at, 10, vdd);
    fs::path file = fs::path(OMLEAK_BINARY_DIR) / "corners_config_cases" / "vdd_at_end.toml";
    write_atomic(file, text);
    EXPECT_NO_THROW(load_config(file, source_dir)) << vdd;
  }
}

TEST(CornersConfig, LeftOutEntriesAreRead) {
  std::string text = read_text(case_dir / "minimal.toml");
  text += "\n[[left_out]]\ncorner = \"tt_025C_1v80\"\ncell = \"omleak_nand4_1\"\nreason = \"misses by 7%\"\n";
  fs::path file = fs::path(OMLEAK_BINARY_DIR) / "corners_config_cases" / "left_out.toml";
  write_atomic(file, text);

  Config config = load_config(file, source_dir);
  ASSERT_EQ(config.left_out.size(), 1u);
  EXPECT_EQ(config.left_out[0].corner, "tt_025C_1v80");
  EXPECT_EQ(config.left_out[0].cell, "omleak_nand4_1");
  EXPECT_EQ(config.left_out[0].reason, "misses by 7%");
}

// A configuration without [library] names its libraries omleak, and one with it takes its name
TEST(CornersConfig, LibraryNameDefaultsAndLoads) {
  EXPECT_EQ(load_config(case_dir / "minimal.toml", source_dir).library_name, "omleak");
  for (const std::string& name : {std::string("omleak_hdll"), std::string("L2"), std::string(64, 'a')}) {
    std::string text = read_text(case_dir / "minimal.toml");
    size_t at = text.find(range_line);
    ASSERT_NE(at, std::string::npos);
    text.replace(at, std::string(range_line).size(), library_table("\"" + name + "\""));
    fs::path file = fs::path(OMLEAK_BINARY_DIR) / "corners_config_cases" / "library_name.toml";
    write_atomic(file, text);
    EXPECT_EQ(load_config(file, source_dir).library_name, name);
  }
}

// A gzipped kit Liberty pattern loads and names its files as written
TEST(CornersConfig, GzippedLibertyPatternLoads) {
  std::string text = read_text(case_dir / "minimal.toml");
  const std::string plain = "sky130_fd_sc_hd__{corner}.lib\"";
  size_t at = text.find(plain);
  ASSERT_NE(at, std::string::npos);
  text.replace(at, plain.size(), "sky130_fd_sc_hd__{corner}.lib.gz\"");
  fs::path file = fs::path(OMLEAK_BINARY_DIR) / "corners_config_cases" / "gzipped_liberty.toml";
  write_atomic(file, text);
  Config config = load_config(file, source_dir);
  EXPECT_EQ(config.kit_liberty("tt_025C_1v80"),
            pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib.gz");
}
