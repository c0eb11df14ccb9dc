// omleak extract on bad input
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "cli_run.h"
#include "kit/cdl.h"
#include "util/files.h"
#include "util/process.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

const fs::path cli_source = OMLEAK_SOURCE_DIR;
const fs::path extract_cases = cli_source / "tests/cases/extract";
const std::string nand2_cell = "sky130_fd_sc_hd__nand2_1";

class ExtractCli : public ::testing::Test {
 protected:
  void SetUp() override {
    const char* bin = std::getenv("OMLEAK_BIN");
    ASSERT_TRUE(bin && *bin) << "OMLEAK_BIN is not set; run through ctest or set it to the built omleak";
    binary_ = bin;
    ASSERT_TRUE(fs::is_regular_file(binary_)) << "OMLEAK_BIN names no file: " << binary_;

    // Give each test its own folder, which the case files reach through OMLEAK_TEST_OUT
    std::string name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    folder_ = fs::path(OMLEAK_BINARY_DIR) / "extract_cli" / (name + "-" + std::to_string(::getpid()));
    fs::remove_all(folder_);
    fs::create_directories(folder_);
    extracted_ = folder_ / "extract" / (nand2_cell + ".spice");
  }

  CliOutcome extract(const std::string& config) {
    std::string command = "cd " + shell_quoted(cli_source.string()) +
                          " && OMLEAK_TEST_OUT=" + shell_quoted(folder_.string()) + " exec " +
                          shell_quoted(binary_.string()) + " --root " + shell_quoted(cli_source.string()) +
                          " --config " + shell_quoted(config) + " extract -j 2 </dev/null >" +
                          shell_quoted((folder_ / "stdout.txt").string()) + " 2>" +
                          shell_quoted((folder_ / "stderr.txt").string());
    std::cout << "run: " << command << "\n" << std::flush;
    int status = std::system(command.c_str());

    CliOutcome run;
    EXPECT_NE(status, -1) << "the shell could not be started";
    if (status != -1 && WIFEXITED(status)) {
      run.exited = true;
      run.code = WEXITSTATUS(status);
    }
    run.out = read_text(folder_ / "stdout.txt");
    run.err = read_text(folder_ / "stderr.txt");
    std::cout << "exit " << run.code << "\nstdout: " << run.out << "stderr: " << run.err << std::flush;
    return run;
  }

  // Require an error exit and no extracted view
  void expect_failed(const CliOutcome& run) {
    EXPECT_TRUE(run.exited) << "omleak was ended by a signal";
    EXPECT_NE(run.code, 0) << "omleak exited with 0 on bad input";
    EXPECT_NE(run.err.find("omleak: error: "), std::string::npos) << "no error message on stderr";
    EXPECT_FALSE(fs::exists(extracted_)) << extracted_ << " was written by a failed run";
  }

  // Require "FILE:LINE:" in the message
  void expect_names(const CliOutcome& run, const std::string& file, int line) {
    ASSERT_GT(line, 0) << "the case file " << file << " lost its damaged line";
    std::string place = file + ":" + std::to_string(line) + ":";
    EXPECT_NE(run.err.find(place), std::string::npos) << "the message does not name " << place;
  }

  void require_tools() {
    ASSERT_FALSE(find_program("magic").empty()) << "magic is not on PATH";
    ASSERT_FALSE(find_program("netgen").empty()) << "netgen is not on PATH";
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";
  }

  fs::path binary_;
  fs::path folder_;
  fs::path extracted_;
};

}  // namespace

TEST_F(ExtractCli, MagicNotOnPath) {
  ASSERT_TRUE(find_program("nokit-magic").empty()) << "nokit-magic is on PATH";
  CliOutcome run = extract("tests/cases/extract/no_magic.toml");
  expect_failed(run);
  expect_names(run, "tests/cases/extract/no_magic.toml",
               first_line_holding(extract_cases / "no_magic.toml", "nokit-magic"));
  EXPECT_NE(run.err.find("'magic' in [extract] names nokit-magic, which was not found on PATH"), std::string::npos);
  EXPECT_FALSE(fs::exists(folder_ / "extract")) << "the run wrote before it found the programs";
}

TEST_F(ExtractCli, NetgenNotOnPath) {
  ASSERT_TRUE(find_program("nokit-netgen").empty()) << "nokit-netgen is on PATH";
  CliOutcome run = extract("tests/cases/extract/no_netgen.toml");
  expect_failed(run);
  expect_names(run, "tests/cases/extract/no_netgen.toml",
               first_line_holding(extract_cases / "no_netgen.toml", "nokit-netgen"));
  EXPECT_NE(run.err.find("'netgen' in [extract] names nokit-netgen, which was not found on PATH"), std::string::npos);
  EXPECT_FALSE(fs::exists(folder_ / "extract")) << "the run wrote before it found the programs";
}

TEST_F(ExtractCli, MissingLayout) {
  ASSERT_FALSE(fs::exists(extract_cases / "nokit_nand2_1.mag"));
  CliOutcome run = extract("tests/cases/extract/missing_layout.toml");
  expect_failed(run);
  expect_names(run, "tests/cases/extract/missing_layout.toml",
               first_line_holding(extract_cases / "missing_layout.toml", "nokit_nand2_1.mag"));
  EXPECT_NE(run.err.find("tests/cases/extract/nokit_nand2_1.mag"), std::string::npos) << "the layout is not named";
  EXPECT_FALSE(fs::exists(folder_ / "extract"));
}

TEST_F(ExtractCli, LayoutDoesNotMatchTheRecord) {
  require_tools();

  // Place a view from an earlier run, which the failed match must remove
  write_atomic(extracted_, "* DC view of an earlier run\n");

  CliOutcome run = extract("tests/cases/extract/three_devices.toml");
  expect_failed(run);
  fs::path report = folder_ / "extract" / nand2_cell / "lvs.out";
  EXPECT_NE(run.err.find(report.string()), std::string::npos) << "the message does not name netgen's report";
  EXPECT_NE(run.err.find("tests/cases/extract/nand2_three_devices.spice"), std::string::npos)
      << "the message does not name the netlist of record";
  EXPECT_NE(run.err.find(nand2_cell + ": netgen does not match the layout's devices uniquely to "), std::string::npos);
  EXPECT_EQ(run.err.find("property errors"), std::string::npos) << "a mismatch is called a property error";
  EXPECT_NE(run.err.find("Final result: Top level cell failed pin matching."), std::string::npos);
  EXPECT_NE(run.err.find("Netlists do not match."), std::string::npos);
  EXPECT_NE(run.out.find("extract " + nand2_cell + ": failed"), std::string::npos);
}

TEST_F(ExtractCli, PropertyErrorsAreRefused) {
  require_tools();
  CliOutcome run = extract("tests/cases/extract/long_devices.toml");
  expect_failed(run);
  EXPECT_NE(run.err.find((folder_ / "extract" / nand2_cell / "lvs.out").string()), std::string::npos);
  EXPECT_NE(run.err.find(nand2_cell + ": netgen finds property errors in the layout's devices against "),
            std::string::npos);
  EXPECT_NE(run.err.find("Final result: Circuits match uniquely."), std::string::npos);
  EXPECT_NE(run.err.find("Property errors were found."), std::string::npos);
  EXPECT_NE(run.err.find("l circuit1: 0.15   circuit2: 0.18"), std::string::npos);
}

TEST_F(ExtractCli, GarbledExtractedNetlist) {
  ASSERT_FALSE(find_program("netgen").empty()) << "netgen is not on PATH";
  ASSERT_EQ(::access((extract_cases / "garbling_magic").c_str(), X_OK), 0) << "the stand-in Magic cannot be run";
  CliOutcome run = extract("tests/cases/extract/garbled_rc.toml");
  expect_failed(run);
  fs::path rc = folder_ / "extract" / nand2_cell / "rc.spice";
  expect_names(run, rc.string(), first_line_holding(extract_cases / "garbled_rc.spice", "R5 Y.n1 Y"));
  EXPECT_NE(run.err.find("resistor R5 needs two nodes and a finite value above 0"), std::string::npos);
}

TEST_F(ExtractCli, KitNand2IsWritten) {
  require_tools();
  CliOutcome run = extract("tests/cases/extract/kit_nand2.toml");
  EXPECT_TRUE(run.exited);
  EXPECT_EQ(run.code, 0);
  EXPECT_EQ(run.err, "");
  EXPECT_TRUE(fs::is_regular_file(extracted_)) << extracted_ << " was not written";
  EXPECT_TRUE(fs::is_regular_file(folder_ / "extract" / nand2_cell / "record.spice"));
  EXPECT_NE(run.out.find("extract " + nand2_cell + ": start"), std::string::npos);
  EXPECT_NE(run.out.find("extract " + nand2_cell + ": matched, 4 devices"), std::string::npos);
  EXPECT_NE(run.out.find("Extracted 1 cell in "), std::string::npos);
}

TEST_F(ExtractCli, GdsWithoutTheCell) {
  require_tools();
  CliOutcome run = extract("tests/cases/extract/gds_without_the_cell.toml");
  expect_failed(run);
  expect_names(run, "tests/cases/extract/gds_without_the_cell.toml",
               first_line_holding(extract_cases / "gds_without_the_cell.toml", "layout ="));
  const std::string gds = std::string(std::getenv("PDK_ROOT")) + "/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds";
  EXPECT_NE(run.err.find("layout of sky130_fd_sc_hdll__nokit_1 is the GDS " + gds +
                         ", which holds no cell sky130_fd_sc_hdll__nokit_1"),
            std::string::npos);
  EXPECT_FALSE(fs::exists(folder_ / "extract")) << "the run wrote before it checked the GDS";
}

TEST_F(ExtractCli, HdllPfetOfAnotherLengthIsRefused) {
  require_tools();

  // Write a netlist of record from the converted CDL, with the pfet at 0.15 um
  const std::string cell = "sky130_fd_sc_hdll__inv_1";
  fs::path converted = folder_ / "kit/hdll_cells.spice";
  write_converted_cdl(fs::path(std::getenv("PDK_ROOT")) / "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl", {cell},
                      converted);
  std::string text;
  int shortened = 0;
  for (std::string line : split_lines(read_text(converted))) {
    size_t at = line.find(" l=0.18");
    if (line.find("sky130_fd_pr__pfet_01v8_hvt") != std::string::npos && at != std::string::npos) {
      line.replace(at, 7, " l=0.15");
      ++shortened;
    }
    text += line + "\n";
  }
  ASSERT_EQ(shortened, 1) << "the converted inv_1 holds no single pfet of 0.18 um:\n" << read_text(converted);
  fs::path record = folder_ / "kit/hdll_short_pfet.spice";
  write_atomic(record, text);

  CliOutcome run = extract("tests/cases/extract/hdll_short_pfet.toml");
  expect_failed(run);
  EXPECT_NE(run.err.find("omleak: error: " + cell + ": netgen finds property errors in the layout's devices against " +
                         record.string() + " (a device of another size), so no extracted view is written."),
            std::string::npos);
  EXPECT_NE(run.err.find((folder_ / "extract" / cell / "lvs.out").string()), std::string::npos);
  EXPECT_NE(run.err.find("l circuit1: 0.18   circuit2: 0.15"), std::string::npos);
  EXPECT_NE(run.err.find("Property errors were found."), std::string::npos);
  EXPECT_NE(run.out.find("extract " + cell + ": failed"), std::string::npos);
  EXPECT_FALSE(fs::exists(folder_ / "extract" / (cell + ".spice"))) << "a view was written";
}
