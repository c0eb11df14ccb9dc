// Extraction of the kit cells with Magic and netgen
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <iostream>
#include <tuple>
#include <unistd.h>

#include "corners/config.h"
#include "extract/extract.h"
#include "netlist/netlist.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"

using namespace omleak;

namespace {

const fs::path tools_source = OMLEAK_SOURCE_DIR;
const fs::path tools_scratch = fs::path(OMLEAK_BINARY_DIR) / "extract_tools";

}  // namespace

TEST(ExtractTools, KitCellsMatchTheKit) {
  // Check the tools, because a missing one must fail this test
  ASSERT_FALSE(find_program("magic").empty()) << "magic is not on PATH";
  ASSERT_FALSE(find_program("netgen").empty()) << "netgen is not on PATH";
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";

  // Point the library's extraction at a folder of this test
  Config config = load_config(tools_source / "config/library.toml", tools_source);
  ASSERT_TRUE(config.extract.has_value());
  fs::path folder = tools_scratch / std::to_string(::getpid());
  fs::remove_all(folder);
  config.extract->folder = folder;
  std::vector<std::string> expected;
  for (CellSpec& cell : config.cells) {
    if (cell.layout.empty()) continue;
    cell.extracted = folder / (cell.name + ".spice");
    expected.push_back(cell.name);
  }
  EXPECT_EQ(expected, (std::vector<std::string>{"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1",
                                                "sky130_fd_sc_hd__nand2_1"}));

  std::cout << "extract the kit cells into " << folder << "\n" << std::flush;
  std::vector<Extraction> results = extract_views(config, 3);
  ASSERT_EQ(results.size(), expected.size());

  for (size_t i = 0; i < results.size(); ++i) {
    const Extraction& result = results[i];
    SCOPED_TRACE(result.cell);
    EXPECT_EQ(result.cell, expected[i]);
    std::cout << "check " << result.extracted << "\n";
    Subckt kit = read_subckt(config.kit.cells_spice, result.cell);

    // Hold the DC view to the kit's subckt
    MagicNetlist view = read_magic_netlist(result.extracted, result.cell);
    EXPECT_EQ(view.ports, kit.ports) << "the port order differs from the kit's";
    EXPECT_EQ(view.transistors(), kit.transistors);
    EXPECT_TRUE(view.resistors.empty());
    EXPECT_EQ(static_cast<int>(view.capacitors.size()), result.capacitors);
    EXPECT_EQ(result.devices, kit.transistors);
    EXPECT_GT(result.resistors, 0) << "Magic's resistive view had no resistor to short";

    // Check the lines themselves
    std::vector<std::string> lines = split_lines(read_text(result.extracted));
    ASSERT_FALSE(lines.empty());
    EXPECT_EQ(lines.front().rfind("* DC view of " + result.cell + " written by omleak extract", 0), 0u);
    for (const std::string& line : lines) {
      std::string text = trim(line);
      if (text.empty()) continue;
      char letter = static_cast<char>(std::tolower(static_cast<unsigned char>(text[0])));
      EXPECT_NE(letter, 'r') << "a resistor is left: " << text;
      if (letter == 'x') {
        EXPECT_NE(text.find(" ad="), std::string::npos) << "a device lacks ad=: " << text;
        EXPECT_NE(text.find(" nrd=0 nrs=0"), std::string::npos) << "a diffusion resistance is left: " << text;
      }
    }

    // Check the renamed record
    EXPECT_EQ(result.record, folder / result.cell / "record.spice");
    std::vector<std::string> record = split_lines(read_text(result.record));
    ASSERT_GE(record.size(), 3u);
    EXPECT_EQ(record.front().rfind("* ", 0), 0u);
    EXPECT_NE(record.front().find(result.cell + "__record"), std::string::npos);
    Subckt renamed = read_subckt(result.record, result.cell + "__record");
    EXPECT_EQ(renamed.ports, kit.ports);
    EXPECT_EQ(renamed.transistors, kit.transistors);
    EXPECT_EQ(record.size(), static_cast<size_t>(kit.transistors) + 3) << "comment, .subckt, devices and .ends";

    // Check netgen's report
    NetgenReport report = read_netgen_report(result.report);
    EXPECT_TRUE(report.match);
    std::cout << result.cell << ": " << result.devices << " devices, " << result.resistors << " resistors shorted, "
              << result.capacitors << " capacitors kept, " << result.dropped << " dropped, " << result.seconds
              << " s\n";
  }

  // Load each extracted cell from its view, with its record twin right behind it
  std::cout << "load the library's cells from the views\n";
  std::vector<Cell> cells = load_cells(config);
  ASSERT_EQ(cells.size(), 12u);
  for (size_t i = 0; i < expected.size(); ++i) {
    const Cell& view = cells[2 * i];
    const Cell& twin = cells[2 * i + 1];
    EXPECT_EQ(view.spec.name, expected[i]);
    EXPECT_EQ(view.subckt.file, folder / (expected[i] + ".spice"));
    EXPECT_TRUE(view.spec.twin_of.empty());
    EXPECT_EQ(twin.spec.name, expected[i] + "__record");
    EXPECT_EQ(twin.spec.twin_of, expected[i]);
    EXPECT_EQ(class_cell(twin.spec), expected[i]);
    EXPECT_FALSE(twin.spec.kit);
    EXPECT_TRUE(twin.spec.extracted.empty());
    EXPECT_EQ(twin.subckt.file, folder / expected[i] / "record.spice");
    EXPECT_EQ(twin.subckt.ports, view.subckt.ports);
    EXPECT_EQ(twin.subckt.transistors, view.subckt.transistors);
    EXPECT_EQ(twin.states.size(), view.states.size());
  }
  EXPECT_EQ(cells[6].spec.name, "omleak_nand4_1");

  // Read the netlists of record alone, as the floor study does
  std::vector<Cell> record = load_cells(config, true);
  ASSERT_EQ(record.size(), 9u);
  EXPECT_EQ(record[2].subckt.file, config.kit.cells_spice);

  // Refuse a view that extract has not written
  config.cells[0].extracted = folder / "absent.spice";
  try {
    load_cells(config);
    ADD_FAILURE() << "a missing view was read";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("the extracted view of sky130_fd_sc_hd__inv_1 does not exist"),
              std::string::npos)
        << error.what();
    EXPECT_NE(std::string(error.what()).find("run omleak extract"), std::string::npos) << error.what();
  }
}

namespace {

struct Size {
  std::string model;
  double w = 0;
  double l = 0;
  bool operator<(const Size& other) const {
    return std::tie(model, w, l) < std::tie(other.model, other.w, other.l);
  }
};

// Model, W and L of every device, in um, sorted
std::vector<Size> sizes_of(const MagicNetlist& netlist) {
  std::vector<Size> sizes;
  for (const Element& device : netlist.devices) {
    Size size{device.model};
    for (const std::string& parameter : device.parameters) {
      std::string name = parameter.substr(0, parameter.find('='));
      std::string value = parameter.substr(parameter.find('=') + 1);
      if (name == "w") {
        EXPECT_TRUE(spice_value(value, size.w)) << parameter;
      } else if (name == "l") {
        EXPECT_TRUE(spice_value(value, size.l)) << parameter;
      }
    }
    sizes.push_back(size);
  }
  std::sort(sizes.begin(), sizes.end());
  return sizes;
}

}  // namespace

TEST(ExtractTools, HdllKitCellsMatchTheKit) {
  ASSERT_FALSE(find_program("magic").empty()) << "magic is not on PATH";
  ASSERT_FALSE(find_program("netgen").empty()) << "netgen is not on PATH";
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";

  // Load the hdll case, which converts the kit's CDL into the test's folder
  fs::path folder = tools_scratch / ("hdll-" + std::to_string(::getpid()));
  fs::remove_all(folder);
  ::setenv("OMLEAK_TEST_OUT", folder.c_str(), 1);
  Config config = load_config(tools_source / "tests/cases/extract/hdll_kit.toml", tools_source);
  const fs::path gds = fs::path(std::getenv("PDK_ROOT")) / "sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds";
  EXPECT_EQ(config.kit.cells_spice, folder / "kit/hdll_cells.spice");

  const std::vector<std::pair<std::string, std::vector<std::string>>> expected = {
      {"sky130_fd_sc_hdll__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}},
      {"sky130_fd_sc_hdll__buf_1", {"A", "VGND", "VNB", "VPB", "VPWR", "X"}},
      {"sky130_fd_sc_hdll__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}}};
  ASSERT_EQ(config.cells.size(), expected.size());
  for (const CellSpec& cell : config.cells) EXPECT_EQ(cell.layout, gds) << cell.name;

  std::cout << "extract the hdll kit cells from " << gds << " into " << folder << "\n" << std::flush;
  std::vector<Extraction> results = extract_views(config, 3);
  ASSERT_EQ(results.size(), expected.size());

  for (size_t i = 0; i < results.size(); ++i) {
    const Extraction& result = results[i];
    SCOPED_TRACE(result.cell);
    EXPECT_EQ(result.cell, expected[i].first);
    std::cout << "check " << result.extracted << "\n";

    // Hold the ports and devices to the converted CDL
    MagicNetlist record = read_magic_netlist(config.kit.cells_spice, result.cell);
    MagicNetlist view = read_magic_netlist(result.extracted, result.cell);
    EXPECT_EQ(record.ports, expected[i].second);
    EXPECT_EQ(view.ports, expected[i].second) << "the ports differ from the converted CDL's";
    EXPECT_EQ(view.transistors(), record.transistors());
    EXPECT_EQ(result.devices, record.transistors());
    EXPECT_TRUE(view.resistors.empty());
    EXPECT_EQ(static_cast<int>(view.capacitors.size()), result.capacitors);
    EXPECT_GT(result.resistors, 0) << "Magic's resistive view had no resistor to short";

    // Compare each device's W and L in um
    std::vector<Size> view_sizes = sizes_of(view), record_sizes = sizes_of(record);
    ASSERT_EQ(view_sizes.size(), record_sizes.size());
    for (size_t d = 0; d < view_sizes.size(); ++d) {
      EXPECT_EQ(view_sizes[d].model, record_sizes[d].model);
      EXPECT_NEAR(view_sizes[d].w, record_sizes[d].w, 1e-9);
      EXPECT_NEAR(view_sizes[d].l, record_sizes[d].l, 1e-9);
      EXPECT_NEAR(view_sizes[d].l, view_sizes[d].model.find("pfet") != std::string::npos ? 0.18 : 0.15, 1e-9)
          << view_sizes[d].model;
    }

    // Check the diffusion geometry and the shorted diffusion resistance
    for (const Element& device : view.devices) {
      std::string words;
      for (const std::string& parameter : device.parameters) words += " " + parameter;
      for (const char* name : {" ad=", " as=", " pd=", " ps="})
        EXPECT_NE(words.find(name), std::string::npos) << device.name << " lacks" << name << ":" << words;
      EXPECT_NE(words.find(" nrd=0 nrs=0"), std::string::npos) << device.name << ":" << words;
    }

    // Check netgen's report
    NetgenReport report = read_netgen_report(result.report);
    EXPECT_TRUE(report.match);
    EXPECT_FALSE(report.property_errors);
    EXPECT_EQ(report.result, "Circuits match uniquely.");
    std::cout << result.cell << ": " << result.devices << " devices, " << result.resistors << " resistors shorted, "
              << result.capacitors << " capacitors kept, " << result.dropped << " dropped, " << result.zero
              << " of value 0, " << result.seconds << " s\n";
  }
}
