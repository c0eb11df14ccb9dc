// omleak command line on bad input
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <initializer_list>
#include <regex>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "cli_run.h"
#include "util/files.h"
#include "util/process.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;
const fs::path cases = source / "tests/cases/cli";

class CliBadInput : public ::testing::Test {
 protected:
  void SetUp() override {
    // Find the binary, which every case needs
    const char* bin = std::getenv("OMLEAK_BIN");
    ASSERT_TRUE(bin && *bin) << "OMLEAK_BIN is not set; run through ctest or set it to the built omleak";
    binary_ = bin;
    ASSERT_TRUE(fs::is_regular_file(binary_)) << "OMLEAK_BIN names no file: " << binary_;

    // Give each test and each ctest process its own folder, because ctest runs these in parallel
    std::string name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    folder_ = fs::path(OMLEAK_BINARY_DIR) / "cli_bad_input" / (name + "-" + std::to_string(::getpid()));
    fs::remove_all(folder_);
    fs::create_directories(folder_);
    out_ = folder_ / "out";
  }

  CliOutcome run(const std::vector<std::string>& arguments) {
    std::string command = "cd " + shell_quoted(source.string()) + " && exec " + shell_quoted(binary_.string());
    for (const auto& argument : arguments) command += " " + shell_quoted(argument);
    command += " </dev/null >" + shell_quoted((folder_ / "stdout.txt").string()) + " 2>" +
               shell_quoted((folder_ / "stderr.txt").string());
    std::cout << "run: " << command << "\n" << std::flush;
    int status = std::system(command.c_str());

    CliOutcome outcome;
    EXPECT_NE(status, -1) << "the shell could not be started";
    if (status != -1 && WIFEXITED(status)) {
      outcome.exited = true;
      outcome.code = WEXITSTATUS(status);
    }
    outcome.out = read_text(folder_ / "stdout.txt");
    outcome.err = read_text(folder_ / "stderr.txt");
    std::cout << "exit " << outcome.code << ", stderr: " << outcome.err << std::flush;
    return outcome;
  }

  CliOutcome characterise(const std::string& config) {
    return run({"--root", source.string(), "--config", config, "--out", out_.string(), "-j", "2", "characterise"});
  }

  CliOutcome verify(const fs::path& library) {
    return run({"--root", source.string(), "--config", "tests/cases/characterise/small.toml", "--out",
                out_.string(), "verify", library.string()});
  }

  // Require an error exit and no library written
  void expect_failed(const CliOutcome& outcome) {
    EXPECT_TRUE(outcome.exited) << "omleak was ended by a signal";
    EXPECT_NE(outcome.code, 0) << "omleak exited with 0 on bad input";
    EXPECT_NE(outcome.err.find("omleak: error: "), std::string::npos) << "no error message on stderr";
    EXPECT_FALSE(fs::exists(out_ / "lib")) << out_ / "lib" << " was written by a failed run";
  }

  // Require "FILE:LINE:" in the message, FILE given from the root
  void expect_names(const CliOutcome& outcome, const std::string& file, int line) {
    ASSERT_GT(line, 0) << "the case file " << file << " lost its damaged line";
    std::string place = file + ":" + std::to_string(line) + ":";
    EXPECT_NE(outcome.err.find(place), std::string::npos) << "the message does not name " << place;
  }

  fs::path binary_;
  fs::path folder_;
  fs::path out_;
};

TEST_F(CliBadInput, TomlSyntaxError) {
  CliOutcome outcome = characterise("tests/cases/cli/bad_syntax.toml");
  expect_failed(outcome);
  expect_names(outcome, "tests/cases/cli/bad_syntax.toml", first_line_holding(cases / "bad_syntax.toml", "voltages = 2 3"));
}

TEST_F(CliBadInput, OwnCellPortWithoutRole) {
  CliOutcome outcome = characterise("tests/cases/cli/unknown_port.toml");
  expect_failed(outcome);
  expect_names(outcome, "tests/cases/cli/unknown_port.spice", first_line_holding(cases / "unknown_port.spice", ".subckt"));
  EXPECT_NE(outcome.err.find("EXTRA"), std::string::npos) << "the message does not name the port";
}

TEST_F(CliBadInput, MissingNetlist) {
  ASSERT_FALSE(fs::exists(cases / "no_such_cell.spice"));
  CliOutcome outcome = characterise("tests/cases/cli/missing_netlist.toml");
  expect_failed(outcome);

  // Accept the configuration line or the netlist path
  int line = first_line_holding(cases / "missing_netlist.toml", "no_such_cell.spice");
  ASSERT_GT(line, 0);
  bool names_config = outcome.err.find("tests/cases/cli/missing_netlist.toml:" + std::to_string(line) + ":") !=
                      std::string::npos;
  bool names_netlist = outcome.err.find("tests/cases/cli/no_such_cell.spice") != std::string::npos;
  EXPECT_TRUE(names_config || names_netlist)
      << "the message names neither line " << line << " of the configuration nor the netlist";
}

TEST_F(CliBadInput, GarbledKitHeader) {
  const fs::path kit_file = cases / "kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
  ASSERT_NE(first_line_holding(kit_file, "cell ("), 0) << "the damaged header must still reach a cell group";
  CliOutcome outcome = characterise("tests/cases/cli/garbled_kit_header.toml");
  expect_failed(outcome);
  expect_names(outcome, "tests/cases/cli/kit_lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
               first_line_holding(kit_file, "nom_voltage 1.8;"));
}

TEST_F(CliBadInput, NgspiceNotFound) {
  ASSERT_TRUE(find_program("nokit-ngspice").empty()) << "nokit-ngspice is on PATH";
  CliOutcome outcome = characterise("tests/cases/cli/no_ngspice.toml");
  expect_failed(outcome);
  EXPECT_NE(outcome.err.find("tests/cases/cli/no_ngspice.toml"), std::string::npos)
      << "the message does not name the configuration";
  EXPECT_NE(outcome.err.find("nokit-ngspice"), std::string::npos) << "the message does not name the program";
  EXPECT_NE(outcome.err.find("not found"), std::string::npos) << "the message does not say the program is missing";
}

TEST_F(CliBadInput, OutputOnWrongRail) {
  // Check the tools, because this case runs ngspice over the kit
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";

  CliOutcome outcome = characterise("tests/cases/cli/wrong_function.toml");
  expect_failed(outcome);

  // Find the log line in the message and look at it
  std::smatch match;
  ASSERT_TRUE(std::regex_search(outcome.err, match, std::regex(R"((/\S*/runs/tt-1/ngspice\.log):([0-9]+):)")))
      << "the message names no line of the ngspice log";
  fs::path log = match[1].str();
  int line = std::stoi(match[2].str());
  EXPECT_EQ(log.lexically_normal(), (out_ / "runs/tt-1/ngspice.log").lexically_normal());
  ASSERT_TRUE(fs::is_regular_file(log));
  auto lines = split_lines(read_text(log));
  ASSERT_GE(line, 1) << "line 0 is no line of the log";
  ASSERT_LE(line, static_cast<int>(lines.size()));
  EXPECT_EQ(lines[line - 1].rfind("s0_y = ", 0), 0u) << "log line " << line << " holds no output voltage: " << lines[line - 1];
  EXPECT_NE(outcome.err.find("sky130_fd_sc_hd__inv_1"), std::string::npos) << "the message does not name the cell";
}

TEST_F(CliBadInput, EarlierLibrarySurvives) {
  // Place a library from an earlier run
  const fs::path earlier = out_ / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib";
  const std::string text = "/* library of an earlier run */\nlibrary (\"omleak__tt_025C_1v80\") {\n}\n";
  write_atomic(earlier, text);

  CliOutcome outcome = characterise("tests/cases/cli/bad_syntax.toml");
  EXPECT_TRUE(outcome.exited);
  EXPECT_NE(outcome.code, 0);
  expect_names(outcome, "tests/cases/cli/bad_syntax.toml", first_line_holding(cases / "bad_syntax.toml", "voltages = 2 3"));

  // Require the library folder exactly as it was
  ASSERT_TRUE(fs::is_regular_file(earlier)) << earlier << " was removed";
  EXPECT_EQ(read_text(earlier), text) << earlier << " was changed";
  std::vector<fs::path> files;
  for (const auto& entry : fs::recursive_directory_iterator(out_ / "lib"))
    if (!entry.is_directory()) files.push_back(entry.path());
  EXPECT_EQ(files, std::vector<fs::path>{earlier});
}

TEST_F(CliBadInput, VerifyMissingLibrary) {
  const fs::path library = cases / "no_such_library.lib";
  ASSERT_FALSE(fs::exists(library));
  CliOutcome outcome = verify(library);
  expect_failed(outcome);
  EXPECT_NE(outcome.err.find("tests/cases/cli/no_such_library.lib"), std::string::npos)
      << "the message does not name the library";
  EXPECT_FALSE(fs::exists(out_ / "verify/report.md")) << "a report was written for a failed check";
}

TEST_F(CliBadInput, VerifyGarbledLibrary) {
  CliOutcome outcome = verify(cases / "garbled_cell.lib");
  expect_failed(outcome);
  expect_names(outcome, "tests/cases/cli/garbled_cell.lib", first_line_holding(cases / "garbled_cell.lib", "value 1.0"));
  EXPECT_FALSE(fs::exists(out_ / "verify/report.md")) << "a report was written for a failed check";
}

}  // namespace

// Take -j before or after the subcommand, and refuse a count that is no whole number above 0
TEST_F(CliBadInput, JobCountInEitherPosition) {
  for (const auto& arguments :
       {std::vector<std::string>{"-j", "2", "characterise"}, std::vector<std::string>{"characterise", "-j", "2"}}) {
    std::vector<std::string> command{"--root", source.string(), "--config", "tests/cases/cli/bad_syntax.toml",
                                     "--out", out_.string()};
    command.insert(command.end(), arguments.begin(), arguments.end());
    CliOutcome outcome = run(command);
    EXPECT_EQ(outcome.err.find("-j"), std::string::npos) << "the job count was refused";
    EXPECT_NE(outcome.err.find("bad_syntax.toml"), std::string::npos) << "the run did not reach the configuration";
  }
  for (const auto& arguments : {std::vector<std::string>{"-j", "0", "characterise"},
                                std::vector<std::string>{"characterise", "-j", "x"},
                                std::vector<std::string>{"verify", "-j", "2x"}}) {
    std::vector<std::string> command{"--root", source.string(), "--out", out_.string()};
    command.insert(command.end(), arguments.begin(), arguments.end());
    CliOutcome outcome = run(command);
    expect_failed(outcome);
    EXPECT_NE(outcome.err.find("-j wants a whole number of ngspice processes"), std::string::npos);
  }
}

// Refuse an empty benchmark sample and a study of a section that is not configured
TEST_F(CliBadInput, BenchAndStudyInputs) {
  CliOutcome bench = run({"--root", source.string(), "--out", out_.string(), "bench", "--sample", "0",
                       "--report", (out_ / "bench.md").string()});
  expect_failed(bench);
  EXPECT_NE(bench.err.find("at least one (state, corner) pair"), std::string::npos);
  EXPECT_FALSE(fs::exists(out_ / "bench.md"));

  CliOutcome study = run({"--root", source.string(), "--out", out_.string(), "study", "--section", "nokit",
                       "--report", (out_ / "study.md").string()});
  expect_failed(study);
  EXPECT_NE(study.err.find("no section named 'nokit'"), std::string::npos);
  EXPECT_FALSE(fs::exists(out_ / "study.md"));
}

TEST_F(CliBadInput, CalibrateOnALibraryOmleakDidNotWrite) {
  CliOutcome outcome = run({"--root", source.string(), "--out", out_.string(), "calibrate", "--report",
                         (folder_ / "calibration.md").string(), "tests/cases/calibrate/shipped_tt_025C_1v80.lib"});
  expect_failed(outcome);
  EXPECT_NE(outcome.err.find("is not named omleak__CORNER"), std::string::npos);
  EXPECT_FALSE(fs::exists(folder_ / "calibration.md")) << "a failed run wrote its report";
}

TEST_F(CliBadInput, MultiplierWithoutTheBaseCorner) {
  CliOutcome outcome = run({"--root", source.string(), "--out", out_.string(), "multiplier", "--report",
                         (folder_ / "multiplier.md").string(), "tests/cases/calibrate/own_tt_100C_1v80.lib"});
  expect_failed(outcome);
  EXPECT_NE(outcome.err.find("no written library of the base corner tt_025C_1v80"), std::string::npos);
  EXPECT_FALSE(fs::exists(folder_ / "multiplier.md")) << "a failed run wrote its report";
}

// Read libraries of the configuration's [library] name, and refuse them under the default name
TEST_F(CliBadInput, MultiplierTakesTheConfiguredLibraryName) {
  const std::vector<std::string> tail = {"multiplier", "--reference", "caltest_inv_1", "--plot-cell", "caltest_inv_1",
                                         "--report", (folder_ / "multiplier.md").string(),
                                         "tests/cases/calibrate/caltest__tt_025C_1v80.lib",
                                         "tests/cases/calibrate/caltest__ss_n40C_1v44.lib"};
  std::vector<std::string> unnamed = {"--root", source.string(), "--out", out_.string()};
  unnamed.insert(unnamed.end(), tail.begin(), tail.end());
  CliOutcome refused = run(unnamed);
  expect_failed(refused);
  EXPECT_NE(refused.err.find("library caltest__tt_025C_1v80 is not named omleak__CORNER"), std::string::npos)
      << refused.err;
  EXPECT_FALSE(fs::exists(folder_ / "multiplier.md"));

  std::vector<std::string> named = {"--root", source.string(), "--config", "tests/cases/calibrate/caltest.toml",
                                    "--out", out_.string()};
  named.insert(named.end(), tail.begin(), tail.end());
  CliOutcome outcome = run(named);
  EXPECT_TRUE(outcome.exited);
  EXPECT_EQ(outcome.code, 0) << outcome.err;
  EXPECT_TRUE(fs::exists(folder_ / "multiplier.md"));
}

// Name a mistyped subcommand and list the valid ones
TEST_F(CliBadInput, UnknownSubcommand) {
  CliOutcome outcome = run({"--out", out_.string(), "-j", "2", "charactrise"});
  EXPECT_TRUE(outcome.exited);
  EXPECT_NE(outcome.code, 0);
  EXPECT_EQ(outcome.err.find("A subcommand is required"), std::string::npos);
  size_t at = outcome.err.find("unknown subcommand");
  ASSERT_NE(at, std::string::npos) << "the message does not say the subcommand is unknown";
  EXPECT_NE(outcome.err.find("charactrise", at), std::string::npos) << "the message does not name the word";
  for (const char* name : {"characterise", "verify", "floor", "study", "bench", "calibrate", "multiplier", "design"})
    EXPECT_NE(outcome.err.find(std::string(" ") + name, at), std::string::npos) << "the list lacks " << name;
  EXPECT_FALSE(fs::exists(out_)) << "a mistyped subcommand wrote " << out_;
}

// Print the project version and the commit of the sources
TEST_F(CliBadInput, VersionNamesTheCommit) {
  std::smatch match;
  std::string cmake = read_text(source / "CMakeLists.txt");
  ASSERT_TRUE(std::regex_search(cmake, match, std::regex(R"(project\(omleak VERSION ([0-9.]+))")))
      << "CMakeLists.txt gives no project version";
  const std::string version = match[1];

  CliOutcome outcome = run({"--version"});
  EXPECT_TRUE(outcome.exited);
  EXPECT_EQ(outcome.code, 0);
  EXPECT_EQ(outcome.out, "omleak " + version + " (commit " + source_commit(source) + ")\n");
  EXPECT_EQ(outcome.err, "");
}

// Show the job count as a number in every help text that takes -j
TEST_F(CliBadInput, HelpShowsJobsAsACount) {
  for (const auto& arguments : {std::vector<std::string>{"--help"}, std::vector<std::string>{"verify", "--help"}}) {
    CliOutcome outcome = run(arguments);
    EXPECT_EQ(outcome.code, 0);
    EXPECT_TRUE(std::regex_search(outcome.out, std::regex(R"(-j,--jobs N +ngspice processes)"))) << outcome.out;
    EXPECT_EQ(outcome.out.find("--jobs TEXT"), std::string::npos) << outcome.out;
  }
}

// A study form or budget that does not exist stops the study before it simulates
TEST_F(CliBadInput, StudyUnknownFormOrBudget) {
  CliOutcome outcome = run({"--out", out_.string(), "study", "--form", "splined"});
  EXPECT_TRUE(outcome.exited);
  EXPECT_NE(outcome.code, 0);
  EXPECT_NE(outcome.err.find("unknown surrogate form \"splined\""), std::string::npos);

  outcome = run({"--out", out_.string(), "study", "--form", "split", "--budget", "9 T, lea"});
  EXPECT_TRUE(outcome.exited);
  EXPECT_NE(outcome.code, 0);
  EXPECT_NE(outcome.err.find("no budget \"9 T, lea\"; the budgets are"), std::string::npos);
  EXPECT_NE(outcome.err.find("\"9 T, lean\""), std::string::npos) << "the known budgets are listed";
  EXPECT_FALSE(fs::exists(out_ / "study/reference")) << "nothing is simulated";
}
