// OpenSTA reads a written library
#include <cstdlib>
#include <string>
#include <unistd.h>

#include <gtest/gtest.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

using namespace omleak;

namespace {

KitHeader kit_header() {
  const char* root = std::getenv("PDK_ROOT");
  if (!root || !*root) throw Error("PDK_ROOT is not set, so the kit Liberty cannot be read");
  return read_kit_header(fs::path(root) /
                         "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
}

LibraryEntry two_cells() {
  Corner corner;
  corner.name = "tt_n20C_1v45";
  corner.vdd = 1.45;
  corner.temp = -20;

  LibraryEntry library;
  library.name = "omleak__tt_n20C_1v45";
  library.header = header_for_corner(kit_header(), corner);
  library.comments = {"written by the OpenSTA test"};

  CellEntry inverter;
  inverter.name = "inv_test";
  inverter.area_um2 = 3.7536;
  inverter.inputs = {"A"};
  inverter.outputs = {{"Y", "!A"}};
  inverter.states = {{"!A", 13e-15}, {"A", 2.5e-12}};

  CellEntry nand;
  nand.name = "nand2_test";
  nand.area_um2 = 3.7536;
  nand.inputs = {"A", "B"};
  nand.outputs = {{"Y", "!(A&B)"}};
  nand.states = {{"!A&!B", 1e-12}, {"!A&B", 2e-12}, {"A&!B", 4e-12}, {"A&B", 9e-12}};
  nand.comments = {"extrapolated in temperature"};

  library.cells = {inverter, nand};
  return library;
}

// Read a Liberty text with OpenSTA and return its output
std::string sta_output(const fs::path& folder, const std::string& text) {
  if (find_program("sta").empty()) throw Error("sta is not on PATH, so the library cannot be checked");
  write_atomic(folder / "library.lib", text);
  write_atomic(folder / "read.tcl",
               "read_liberty library.lib\n"
               "puts \"cells read: [llength [get_lib_cells */*]]\"\n");

  Job job;
  job.name = "sta";
  job.argv = {"sta", "-no_init", "-no_splash", "-exit", "read.tcl"};
  job.folder = folder;
  job.log = folder / "sta.log";
  JobResult result = run_jobs({job}, 1).at(0);
  std::string output = fs::exists(job.log) ? read_text(job.log) : "";
  if (!result.error.empty()) throw Error("sta did not run: " + result.error + "\n" + output);
  return output;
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

TEST(LibertyOpenSta, ReadsWithoutWarnings) {
  Scratch scratch("opensta");
  const fs::path& folder = scratch.folder;
  std::string output = sta_output(folder, format_library(two_cells()));
  std::cout << output;
  EXPECT_EQ(output.find("Warning"), std::string::npos) << output;
  EXPECT_EQ(output.find("Error"), std::string::npos) << output;
  EXPECT_NE(output.find("cells read: 2"), std::string::npos) << output;
}

TEST(LibertyOpenSta, CheckSeesAWarning) {
  // Name a pin the cell lacks in one when string, so a clean read above means something.
  // A function naming such a pin is not used here because it crashes OpenSTA 3.1.0.
  Scratch scratch("opensta_control");
  const fs::path& folder = scratch.folder;
  std::string text = format_library(two_cells());
  std::string when = "when : \"!A\";";
  size_t position = text.find(when);
  ASSERT_NE(position, std::string::npos);
  text.replace(position, when.size(), "when : \"!Q\";");
  std::string output = sta_output(folder, text);
  EXPECT_TRUE(output.find("Warning") != std::string::npos || output.find("Error") != std::string::npos)
      << output;
}
