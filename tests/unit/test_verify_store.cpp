// Verify's direct-value store
#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <map>
#include <string>
#include <unistd.h>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "verify/detail.h"
#include "verify/verify.h"
#include "verify_library.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;

// ctest runs each test as a process of its own, so each gets its own folder
const fs::path work = fs::path(OMLEAK_BINARY_DIR) / "verify_store_work" / std::to_string(::getpid());

const char* const inverter_cell = "sky130_fd_sc_hd__inv_1";
const char* const buffer_cell = "sky130_fd_sc_hd__buf_1";

// The kit's inverter as an own netlist, so that a test can resize a device in a copy
const char* const inverter_netlist =
    "* inverter case of the store tests\n"
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
    "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n"
    ".ends\n";

// Written values of a one-input cell in nW, A low and A high
struct CellValues {
  std::string name;
  double low_nw = 1e-3;
  double high_nw = 1e-3;
};

std::string cell_text(const CellValues& cell, bool states_reversed) {
  bool buffer = cell.name == buffer_cell;
  std::string low = fmt::format("{:.6e}", cell.low_nw);
  std::string high = fmt::format("{:.6e}", cell.high_nw);
  double mean = (std::stod(low) + std::stod(high)) / 2;
  std::string state_low = fmt::format(
      "    leakage_power () {{\n      when : \"!A\";\n      related_pg_pin : \"VPWR\";\n      value : {};\n    }}\n", low);
  std::string state_high = fmt::format(
      "    leakage_power () {{\n      when : \"A\";\n      related_pg_pin : \"VPWR\";\n      value : {};\n    }}\n", high);
  return fmt::format(
      "  cell (\"{0}\") {{\n"
      "    area : 3.7536;\n"
      "    cell_leakage_power : {1:.6e};\n"
      "{2}"
      "    pin (\"A\") {{\n"
      "      direction : \"input\";\n"
      "    }}\n"
      "    pin (\"{3}\") {{\n"
      "      direction : \"output\";\n"
      "      function : \"{4}\";\n"
      "    }}\n"
      "  }}\n",
      cell.name, mean, states_reversed ? state_high + state_low : state_low + state_high, buffer ? "X" : "Y",
      buffer ? "A" : "(!A)");
}

std::string library_text(const Condition& condition, const std::vector<CellValues>& cells,
                         bool states_reversed = false) {
  std::string text;
  for (const auto& cell : cells) text += cell_text(cell, states_reversed);
  return library_head(condition.corner, condition.vdd, condition.temp, true) + text + "}\n";
}

// A library configuration with the inverter read from `netlist` and the kit's buffer
fs::path write_config(const fs::path& folder, const fs::path& netlist) {
  std::string text = read_text(source_dir / "tests" / "cases" / "verify" / "record.toml");
  size_t cells = text.find("[[cell]]");
  if (cells == std::string::npos) throw Error("record.toml has no [[cell]]");
  text = text.substr(0, cells) + fmt::format(
                                     "[[cell]]\n"
                                     "name = \"{}\"\n"
                                     "netlist = \"{}\"\n\n"
                                     "[[cell]]\n"
                                     "name = \"{}\"\n"
                                     "kit = true\n",
                                     inverter_cell, netlist.string(), buffer_cell);
  fs::path file = folder / "library.toml";
  write_atomic(file, text);
  return file;
}

struct Case {
  fs::path folder;
  fs::path netlist;
  VerifyOptions options;
};

Case make_case(const std::string& name) {
  Case result;
  result.folder = work / name;
  fs::remove_all(result.folder);
  result.netlist = result.folder / "inv_1.spice";
  write_atomic(result.netlist, inverter_netlist);
  result.options.root = source_dir;
  result.options.config = write_config(result.folder, result.netlist);
  result.options.bounds = source_dir / "spec" / "leakage.toml";
  result.options.direct = result.folder / "direct";
  result.options.workers = 1;
  return result;
}

fs::path write_library(const Case& test, const std::string& name, const std::string& text) {
  fs::path file = test.folder / "lib" / name;
  write_atomic(file, text);
  return file;
}

struct Outcome {
  int code = -1;
  std::string progress;     // standard error
};

Outcome run_case(Case& test, const std::string& run, const std::vector<fs::path>& libraries) {
  test.options.out = test.folder / run;
  test.options.libraries = libraries;
  std::printf("[ store    ] verify %s of %s\n", run.c_str(), test.folder.filename().c_str());
  std::fflush(stdout);
  testing::internal::CaptureStderr();
  Outcome outcome;
  try {
    outcome.code = run_verify(test.options);
  } catch (...) {
    std::cout << testing::internal::GetCapturedStderr();
    throw;
  }
  outcome.progress = testing::internal::GetCapturedStderr();
  std::cout << outcome.progress;
  return outcome;
}

std::string error_of(Case& test, const std::string& run, const std::vector<fs::path>& libraries) {
  try {
    run_case(test, run, libraries);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// Rows of points.tsv by "cell when corner", each as its columns
std::map<std::string, std::vector<std::string>> points_of(const Case& test) {
  std::vector<std::string> lines = split_lines(read_text(test.options.out / "points.tsv"));
  if (lines.empty() || split_tabs(lines[0]).at(6) != "direct") throw Error("points.tsv has no column direct");
  std::map<std::string, std::vector<std::string>> rows;
  for (size_t i = 1; i < lines.size(); ++i) {
    std::vector<std::string> columns = split_tabs(lines[i]);
    rows[columns.at(2) + " " + columns.at(3) + " " + columns.at(1)] = columns;
  }
  return rows;
}

// Stored power in W of a cell by "when corner"
std::map<std::string, double> stored_of(const Case& test, const std::string& cell) {
  fs::path file = test.options.direct / (cell + ".tsv");
  std::map<std::string, double> powers;
  std::vector<std::string> lines = split_lines(read_text(file));
  for (size_t i = 1; i < lines.size(); ++i) {
    std::vector<std::string> columns = split_tabs(lines[i]);
    powers[columns.at(2) + " " + columns.at(1)] = parse_double(columns.at(3), file.string());
  }
  return powers;
}

// An ngspice ahead of the real one on PATH that notes each call and fails
class NgspiceStandIn {
 public:
  explicit NgspiceStandIn(const fs::path& folder) : calls_(folder / "ngspice-calls.txt") {
    const char* path = std::getenv("PATH");
    path_ = path ? path : "";
    fs::path program = folder / "stand-in" / "ngspice";
    write_atomic(program, "#!/bin/sh\necho \"$*\" >> '" + calls_.string() + "'\nexit 1\n");
    fs::permissions(program, fs::perms::owner_all);
    ::setenv("PATH", (program.parent_path().string() + ":" + path_).c_str(), 1);
    if (find_program("ngspice") != program.string()) throw Error("the ngspice stand-in is not first on PATH");
  }
  ~NgspiceStandIn() { ::setenv("PATH", path_.c_str(), 1); }
  bool called() const { return fs::exists(calls_); }

 private:
  fs::path calls_;
  std::string path_;
};

void require_tools() {
  if (find_program("ngspice").empty()) throw Error("ngspice is not on PATH");
  if (!std::getenv("PDK_ROOT")) throw Error("PDK_ROOT is not set");
}

}  // namespace

class VerifyStore : public ::testing::Test {
 protected:
  static void SetUpTestSuite() { fs::remove_all(work); }

  // Keep the folder of a failing run for inspection
  static void TearDownTestSuite() {
    if (!::testing::UnitTest::GetInstance()->failed_test_count()) fs::remove_all(work);
  }
};

TEST_F(VerifyStore, SecondRunTakesEveryValueFromTheStore) {
  require_tools();
  Case test = make_case("second");
  fs::path library = write_library(test, "room.lib", library_text(room, {{inverter_cell}, {buffer_cell}}));

  Outcome first = run_case(test, "first", {library});
  EXPECT_NE(first.progress.find("verify tt: 2 cells simulated (sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1), "
                                "0 took stored values\n"),
            std::string::npos)
      << first.progress;
  auto simulated = points_of(test);
  ASSERT_EQ(simulated.size(), 4u);
  for (const auto& [name, columns] : simulated) EXPECT_EQ(columns[6], "run") << name;

  // Start no ngspice: a stand-in on PATH fails the run if anything calls it
  {
    NgspiceStandIn stand_in(test.folder);
    Outcome second = run_case(test, "second", {library});
    EXPECT_FALSE(stand_in.called());
    EXPECT_EQ(second.code, first.code);
    EXPECT_NE(second.progress.find("verify tt: 0 cells simulated, 2 took stored values\n"), std::string::npos)
        << second.progress;
    EXPECT_EQ(second.progress.find("ngspice run"), std::string::npos) << second.progress;
    EXPECT_FALSE(fs::exists(test.options.out / "runs" / "tt" / "verify.sp"));
    auto stored = points_of(test);
    ASSERT_EQ(stored.size(), 4u);
    for (const auto& [name, columns] : stored) {
      EXPECT_EQ(columns[6], "stored") << name;
      EXPECT_EQ(columns[5], simulated.at(name)[5]) << name;
    }
    EXPECT_NE(read_text(test.options.out / "report.md").find("| stored |"), std::string::npos);

    // The key holds for another order of the cells and of their states
    fs::path reordered =
        write_library(test, "reordered.lib", library_text(room, {{buffer_cell}, {inverter_cell}}, true));
    Outcome third = run_case(test, "reordered", {reordered});
    EXPECT_FALSE(stand_in.called());
    EXPECT_NE(third.progress.find("verify tt: 0 cells simulated, 2 took stored values\n"), std::string::npos)
        << third.progress;
  }

  // The store holds each value with every digit
  std::map<std::string, double> powers = stored_of(test, inverter_cell);
  ASSERT_EQ(powers.size(), 2u);
  EXPECT_EQ(fmt::format("{:.9e}", powers.at("A tt_025C_1v80")), simulated.at("sky130_fd_sc_hd__inv_1 A tt_025C_1v80")[5]);
}

// A state is stored as its minterm, so a library that spaces its when strings still finds it
TEST_F(VerifyStore, SpacedWhenIsStoredAsItsMinterm) {
  require_tools();
  Case test = make_case("spaced");
  std::string text = library_text(room, {{inverter_cell}, {buffer_cell}});
  for (size_t at = text.find("when : \"!A\""); at != std::string::npos; at = text.find("when : \"!A\"", at))
    text.replace(at, 11, "when : \"! A\"");
  fs::path library = write_library(test, "spaced.lib", text);
  run_case(test, "first", {library});
  std::map<std::string, double> powers = stored_of(test, inverter_cell);
  EXPECT_EQ(powers.count("!A tt_025C_1v80"), 1u);

  NgspiceStandIn stand_in(test.folder);
  Outcome second = run_case(test, "second", {library});
  EXPECT_FALSE(stand_in.called());
  EXPECT_NE(second.progress.find("verify tt: 0 cells simulated, 2 took stored values\n"), std::string::npos)
      << second.progress;
}

TEST_F(VerifyStore, ChangedNetlistSimulatesThatCellOnly) {
  require_tools();
  Case test = make_case("changed");
  fs::path library = write_library(test, "room.lib", library_text(room, {{inverter_cell}, {buffer_cell}}));
  run_case(test, "first", {library});
  std::map<std::string, double> before = stored_of(test, inverter_cell);

  // Widen the inverter's nfet in the netlist that verify includes
  std::string text = read_text(test.netlist);
  size_t width = text.find("w=650000u");
  ASSERT_NE(width, std::string::npos);
  write_atomic(test.netlist, text.replace(width, 9, "w=1300000u"));

  Outcome second = run_case(test, "second", {library});
  EXPECT_NE(second.progress.find("verify tt: 1 cell simulated (sky130_fd_sc_hd__inv_1), 1 took stored values\n"),
            std::string::npos)
      << second.progress;
  auto points = points_of(test);
  EXPECT_EQ(points.at("sky130_fd_sc_hd__inv_1 !A tt_025C_1v80")[6], "run");
  EXPECT_EQ(points.at("sky130_fd_sc_hd__inv_1 A tt_025C_1v80")[6], "run");
  EXPECT_EQ(points.at("sky130_fd_sc_hd__buf_1 !A tt_025C_1v80")[6], "stored");
  EXPECT_EQ(points.at("sky130_fd_sc_hd__buf_1 A tt_025C_1v80")[6], "stored");
  std::string deck = read_text(test.options.out / "runs" / "tt" / "verify.sp");
  EXPECT_NE(deck.find("* sky130_fd_sc_hd__inv_1 !A\n"), std::string::npos) << deck;
  EXPECT_EQ(deck.find("sky130_fd_sc_hd__buf_1"), std::string::npos) << deck;

  // With A low the wider nfet leaks more, and the store takes the new value under the new key
  std::map<std::string, double> after = stored_of(test, inverter_cell);
  ASSERT_EQ(after.size(), 2u);
  EXPECT_GT(after.at("!A tt_025C_1v80"), 1.2 * before.at("!A tt_025C_1v80"));
}

TEST_F(VerifyStore, OtherCornerIsSimulated) {
  require_tools();
  Case test = make_case("corner");
  fs::path room_library = write_library(test, "room.lib", library_text(room, {{inverter_cell}, {buffer_cell}}));
  fs::path warm_library = write_library(test, "warm.lib", library_text(warm, {{inverter_cell}, {buffer_cell}}));
  run_case(test, "room", {room_library});

  Outcome warm_run = run_case(test, "warm", {warm_library});
  EXPECT_NE(warm_run.progress.find("verify tt: 2 cells simulated"), std::string::npos) << warm_run.progress;
  for (const auto& [name, columns] : points_of(test)) EXPECT_EQ(columns[6], "run") << name;

  // The rows of the first corner stay beside those of the second
  std::map<std::string, double> powers = stored_of(test, inverter_cell);
  EXPECT_EQ(powers.size(), 4u);
  EXPECT_GT(powers.at("!A tt_060C_1v60"), powers.at("!A tt_025C_1v80"));

  NgspiceStandIn stand_in(test.folder);
  Outcome both = run_case(test, "both", {room_library, warm_library});
  EXPECT_FALSE(stand_in.called());
  EXPECT_NE(both.progress.find("verify tt: 0 cells simulated, 2 took stored values\n"), std::string::npos)
      << both.progress;
  EXPECT_EQ(points_of(test).size(), 8u);
}

// The store is trusted: a wrong value stored under the current key is not simulated again, and the
// written value is compared with it, so verify reports a miss against the stored value
TEST_F(VerifyStore, WrongStoredValueIsCompared) {
  require_tools();
  Case test = make_case("trusted");
  fs::path first = write_library(test, "first.lib", library_text(room, {{inverter_cell}, {buffer_cell}}));
  run_case(test, "first", {first});

  // Write the simulated values, which pass
  std::map<std::string, double> inverter = stored_of(test, inverter_cell);
  std::map<std::string, double> buffer = stored_of(test, buffer_cell);
  fs::path library = write_library(
      test, "room.lib",
      library_text(room, {{inverter_cell, inverter.at("!A tt_025C_1v80") * 1e9, inverter.at("A tt_025C_1v80") * 1e9},
                          {buffer_cell, buffer.at("!A tt_025C_1v80") * 1e9, buffer.at("A tt_025C_1v80") * 1e9}}));
  NgspiceStandIn stand_in(test.folder);
  EXPECT_EQ(run_case(test, "good", {library}).code, 0);

  // Plant three times the inverter's value with A high
  fs::path file = test.options.direct / (std::string(inverter_cell) + ".tsv");
  std::string text = read_text(file);
  std::string value = fmt::format("{:.17g}", inverter.at("A tt_025C_1v80"));
  size_t at = text.find("\tA\t" + value + "\n");
  ASSERT_NE(at, std::string::npos) << text;
  write_atomic(file, text.replace(at + 3, value.size(), fmt::format("{:.17g}", 3 * inverter.at("A tt_025C_1v80"))));

  testing::internal::CaptureStdout();
  int code = run_case(test, "planted", {library}).code;
  std::string printed = testing::internal::GetCapturedStdout();
  std::cout << printed;
  EXPECT_FALSE(stand_in.called());
  EXPECT_EQ(code, 1);
  EXPECT_NE(printed.find("verify: MISS tt_025C_1v80 sky130_fd_sc_hd__inv_1 A:"), std::string::npos) << printed;
  auto points = points_of(test);
  EXPECT_EQ(points.at("sky130_fd_sc_hd__inv_1 A tt_025C_1v80")[6], "stored");
  EXPECT_EQ(points.at("sky130_fd_sc_hd__inv_1 A tt_025C_1v80").back(), "miss");
  EXPECT_EQ(points.at("sky130_fd_sc_hd__inv_1 !A tt_025C_1v80").back(), "pass");
}

// A garbled store fails before any simulation, with the file and line
TEST_F(VerifyStore, GarbledStoreLineFails) {
  Case test = make_case("garbled");
  fs::path library = write_library(test, "room.lib", library_text(room, {{inverter_cell}, {buffer_cell}}));
  fs::path file = test.options.direct / (std::string(inverter_cell) + ".tsv");
  const std::string header = "key\tcorner\twhen\tpower_w\n";
  const std::string good = "0123456789abcdef\ttt_025C_1v80\t!A\t2.5e-13\n";
  struct Garbled {
    std::string text, where, says;
  };
  const std::vector<Garbled> cases = {
      {header + good + "0123456789abcdef\ttt_025C_1v80\tA\n", ":3:", "expected 4 columns, found 3"},
      {header + good + "0123456789abcdef\ttt_025C_1v80\tA\t2.5e-13\textra\n", ":3:", "expected 4 columns, found 5"},
      {header + "0123456789abcdeg\ttt_025C_1v80\t!A\t2.5e-13\n", ":2:", "is not 16 hex digits"},
      {header + "0123456789abcde\ttt_025C_1v80\t!A\t2.5e-13\n", ":2:", "is not 16 hex digits"},
      {header + "0123456789abcdef\t\t!A\t2.5e-13\n", ":2:", "garbled corner"},
      {header + "0123456789abcdef\ttt_025C_1v80\t\t2.5e-13\n", ":2:", "garbled when"},
      {header + good + good, ":3:", "is stored twice"},
      {header + good + "0123456789abcdef\ttt_025C_1v80\tA\t2.5e-1", ":3:", "truncated"},
      {"key\tcorner\twhen\n" + good, ":1:", "wrong column header"},
      {"", ":1:", "empty store file"},
  };
  for (const auto& garbled : cases) {
    write_atomic(file, garbled.text);
    std::string error = error_of(test, "garbled", {library});
    EXPECT_NE(error.find(file.string() + garbled.where), std::string::npos) << garbled.text << "\n" << error;
    EXPECT_NE(error.find(garbled.says), std::string::npos) << garbled.text << "\n" << error;
  }

  // A store that is not a folder fails as well
  fs::remove_all(test.options.direct);
  write_atomic(test.options.direct, "not a folder\n");
  std::string error = error_of(test, "file", {library});
  EXPECT_NE(error.find("is not a folder"), std::string::npos) << error;
}

TEST_F(VerifyStore, StoredPowerNotFiniteFails) {
  Case test = make_case("finite");
  fs::path library = write_library(test, "room.lib", library_text(room, {{inverter_cell}, {buffer_cell}}));
  fs::path file = test.options.direct / (std::string(buffer_cell) + ".tsv");
  for (const std::string power : {"nan", "inf", "-inf", "1e999", "2.5e-13x", "", " 2.5e-13"}) {
    write_atomic(file, "key\tcorner\twhen\tpower_w\n0123456789abcdef\ttt_025C_1v80\t!A\t2.5e-13\n"
                       "0123456789abcdef\ttt_025C_1v80\tA\t" + power + "\n");
    std::string error = error_of(test, "finite", {library});
    EXPECT_NE(error.find(file.string() + ":3:"), std::string::npos) << power << ": " << error;
    EXPECT_TRUE(error.find("number") != std::string::npos || error.find("garbled power") != std::string::npos)
        << power << ": " << error;
  }

  // The smallest normal and the largest finite value are read back exactly
  write_atomic(file, "key\tcorner\twhen\tpower_w\n0123456789abcdef\ttt_025C_1v80\t!A\t2.2250738585072014e-308\n"
                     "0123456789abcdef\ttt_025C_1v80\tA\t-1.7976931348623157e+308\n");
  std::vector<verify::StoredValue> rows = verify::read_store(file);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].power_w, std::numeric_limits<double>::min());
  EXPECT_EQ(rows[1].power_w, -std::numeric_limits<double>::max());
  EXPECT_EQ(rows[1].line, 3);
  EXPECT_EQ(verify::format_store(rows), read_text(file));
}
