// Shipped tables without leakage, partial ones and gzipped ones
#include <gtest/gtest.h>

#include <string>

#include "calibrate/calibrate.h"
#include "util/error.h"
#include "util/files.h"
#include "gzip_case.h"

using namespace omleak;
using namespace omleak::calibrate;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;
const fs::path cases = source / "tests/cases/calibrate";

fs::path scratch(const std::string& name) {
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "calibrate_shipped_cases" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

const std::set<std::string> kit_cells = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"};

WrittenLibrary written() { return read_written(cases / "own_tt_025C_1v80.lib", kit_cells, "omleak"); }

// The error of comparing the written library with a shipped text, gzipped
std::string compare_error(const std::string& text, const fs::path& file) {
  try {
    compare_corner(written(), read_shipped(write_gzip(text, file), kit_cells), kit_cells);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw Error("the case holds no " + from);
  return text.replace(at, from.size(), to);
}

}  // namespace

TEST(CalibrateShipped, CornerWithoutLeakageGetsNoRatio) {
  fs::path folder = scratch("no_leakage");
  ShippedLibrary shipped =
      read_shipped(write_gzip(read_text(cases / "shipped_no_leakage.lib"), folder / "ss.lib.gz"), kit_cells);
  EXPECT_DOUBLE_EQ(shipped.unit_w, 1e-9);
  CornerComparison comparison = compare_corner(written(), shipped, kit_cells);
  EXPECT_TRUE(comparison.cells.empty());
  EXPECT_EQ(comparison.without_leakage, (std::vector<std::string>{"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}));
  EXPECT_TRUE(comparison.absent.empty());
}

// Unconditional groups without related_pg_pin are matched by their when, as the hdll tables hold them
TEST(CalibrateShipped, CellWithLeakageBesideOneWithoutIt) {
  fs::path folder = scratch("mixed");
  std::string text = read_text(cases / "shipped_partial.lib");
  text = replaced(text, "      value : 0.00008;\n      when : \"!A&!B\";\n    }\n    cell_leakage_power : 0.00008;",
                  "      value : 0.0;\n    }\n    cell_leakage_power : 0.0;");
  text = replaced(text, "    leakage_power () {\n      value : 0.0;\n    }\n", "");
  ShippedLibrary shipped = read_shipped(write_gzip(text, folder / "tt.lib.gz"), kit_cells);
  CornerComparison comparison = compare_corner(written(), shipped, kit_cells);
  ASSERT_EQ(comparison.cells.size(), 1u);
  EXPECT_EQ(comparison.cells[0].cell, "sky130_fd_sc_hd__inv_1");
  ASSERT_EQ(comparison.cells[0].states.size(), 2u);

  // !A: 2.5e-4 nW written against 2e-4 nW shipped, A: 3.75e-3 against 4e-3
  EXPECT_EQ(comparison.cells[0].states[0].when, "!A");
  EXPECT_NEAR(comparison.cells[0].states[0].ratio, 1.25, 1e-12);
  EXPECT_NEAR(comparison.cells[0].states[1].ratio, 0.9375, 1e-12);
  EXPECT_EQ(comparison.without_leakage, (std::vector<std::string>{"sky130_fd_sc_hd__nand2_1"}));
}

TEST(CalibrateShipped, CellWithSomeStatesFails) {
  fs::path folder = scratch("partial");
  fs::path file = folder / "partial.lib.gz";
  std::string message = compare_error(read_text(cases / "shipped_partial.lib"), file);
  EXPECT_EQ(message.rfind(file.string() + ": has no state that matches", 0), 0u) << message;

  // Every state but one
  std::string three = replaced(read_text(cases / "shipped_partial.lib"),
                               "      when : \"!A&!B\";\n    }\n",
                               "      when : \"!A&!B\";\n    }\n    leakage_power () {\n      value : 0.0002;\n"
                               "      when : \"A&!B\";\n    }\n    leakage_power () {\n      value : 0.0002;\n"
                               "      when : \"!A&B\";\n    }\n");
  message = compare_error(three, folder / "three.lib.gz");
  EXPECT_NE(message.find("has no state that matches \"A&B\""), std::string::npos) << message;
}

// A cell whose only leakage is a group without a when, or a total above 0, is no "no leakage" case
TEST(CalibrateShipped, LeakageWithoutStatesFailsAtItsLine) {
  fs::path folder = scratch("no_states");
  std::string text = read_text(cases / "shipped_no_leakage.lib");
  fs::path total = folder / "total.lib.gz";
  std::string message = compare_error(replaced(text, "cell_leakage_power : 0.0000000000;", "cell_leakage_power : 0.0000000001;"), total);
  EXPECT_EQ(message.rfind(total.string() + ":24: ", 0), 0u) << message;
  EXPECT_NE(message.find("cell_leakage_power above 0 but no leakage_power group"), std::string::npos) << message;

  fs::path group = folder / "group.lib.gz";
  message = compare_error(
      replaced(text, "    area : 3.75;\n    pin", "    area : 3.75;\n    leakage_power () {\n      value : 0.1;\n    }\n    pin"),
      group);
  EXPECT_EQ(message.rfind(group.string() + ":35: ", 0), 0u) << message;
  EXPECT_NE(message.find("leakage_power group without a when"), std::string::npos) << message;
}

TEST(CalibrateShipped, MissingCellOrFileFails) {
  fs::path folder = scratch("missing");
  std::string text = replaced(read_text(cases / "shipped_no_leakage.lib"), "cell (\"sky130_fd_sc_hd__nand2_1\")",
                              "cell (\"sky130_fd_sc_hd__nor2_1\")");
  std::string message = compare_error(text, folder / "no_nand2.lib.gz");
  EXPECT_NE(message.find("has no cell sky130_fd_sc_hd__nand2_1"), std::string::npos) << message;

  fs::path absent = folder / "nokit.lib.gz";
  try {
    read_shipped(absent, kit_cells);
    ADD_FAILURE() << "a missing shipped file was read";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), absent.string() + ": cannot be read");
  }

  // A truncated shipped file
  fs::path whole = write_gzip(read_text(cases / "shipped_partial.lib"), folder / "whole.lib.gz");
  std::string bytes = read_text(whole);
  fs::path cut = folder / "cut.lib.gz";
  write_atomic(cut, bytes.substr(0, bytes.size() - 10));
  try {
    read_shipped(cut, kit_cells);
    ADD_FAILURE() << "a truncated shipped file was read";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(cut.string() + ": gzip stream ends early"), std::string::npos) << error.what();
  }
}

TEST(CalibrateShipped, WrittenLibraryOfAnotherName) {
  WrittenLibrary library = read_written(cases / "caltest__ss_n40C_1v44.lib", {}, "caltest");
  EXPECT_EQ(library.corner, "ss_n40C_1v44");
  try {
    read_written(cases / "caltest__ss_n40C_1v44.lib", {}, "omleak");
    ADD_FAILURE() << "a library of another name was read";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("library caltest__ss_n40C_1v44 is not named omleak__CORNER"),
              std::string::npos)
        << error.what();
  }
  EXPECT_THROW(read_written(cases / "own_tt_025C_1v80.lib", {}, "caltest"), Error);
}

namespace {

// The calibration of the test inverter against gzipped shipped tables of both corners
struct CalibrationRun {
  fs::path folder;
  CalibrateOptions options;
};

CalibrationRun calibration(const std::string& name, const std::string& tt_case, const std::string& ss_case) {
  CalibrationRun run;
  run.folder = scratch(name);
  fs::path shipped = run.folder / "shipped";
  fs::create_directories(shipped);
  write_gzip(read_text(cases / tt_case), shipped / "shipped_tt_025C_1v80.lib.gz");
  write_gzip(read_text(cases / ss_case), shipped / "shipped_ss_n40C_1v44.lib.gz");
  run.options.root = source;
  run.options.config = run.folder / "caltest.toml";
  write_atomic(run.options.config, replaced(read_text(cases / "caltest.toml"), "\"SHIPPED/", "\"" + shipped.string() + "/"));
  run.options.out = run.folder / "build";
  run.options.report = run.folder / "calibration.md";
  run.options.libraries = {cases / "caltest__ss_n40C_1v44.lib", cases / "caltest__tt_025C_1v80.lib"};
  run.options.workers = 2;
  return run;
}

}  // namespace

// The ss table holds no leakage: it is listed without a ratio, and tt is compared and explained
// with single devices of the hdll lengths
TEST(CalibrateRun, ShippedCornerWithoutLeakageIsListed) {
  CalibrationRun run = calibration("listed", "shipped_caltest_tt.lib", "shipped_no_leakage.lib");
  std::cout << "calibrate: " << run.folder.string() << std::endl;
  ASSERT_EQ(run_calibrate(run.options), 0);
  std::string report = read_text(run.options.report);
  EXPECT_NE(report.find("Written corners whose shipped table holds no leakage for any kit cell, neither a "
                        "`leakage_power` group nor a `cell_leakage_power` above 0, so without a ratio: ss_n40C_1v44."),
            std::string::npos)
      << report;
  EXPECT_NE(report.find("Written corners without a shipped table, so without a ratio: none."), std::string::npos);
  EXPECT_NE(report.find("| caltest_inv_1 | tt | 1 |"), std::string::npos) << report;
  EXPECT_EQ(report.find("| ss_n40C_1v44 |"), std::string::npos) << "a corner without shipped leakage has a row";

  // !A: 3.1e-4 nW written against 6.2e-4 nW shipped
  std::string table = read_text(run.options.out / "report/calibration.tsv");
  EXPECT_NE(table.find("caltest_inv_1\ttt_025C_1v80\ttt\t!A\t3.100000e-13\t6.200000e-13\t0.5\t"), std::string::npos)
      << table;
  EXPECT_EQ(table.find("ss_n40C_1v44"), std::string::npos) << table;

  // Both devices, and the standard-threshold twin of the pfet at its length
  EXPECT_NE(report.find("pfet_01v8_hvt ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.18"), std::string::npos);
  EXPECT_NE(report.find("nfet_01v8 ad=0.1485 pd=1.64 as=0.1485 ps=1.64 w=0.55 l=0.15"), std::string::npos);
  EXPECT_NE(report.find("pfet_01v8 ad=0.2268 pd=2.22 as=0.2268 ps=2.22 w=0.84 l=0.18"), std::string::npos);
  EXPECT_NE(report.find("| the shipped tables use the standard-threshold pfet |"), std::string::npos);
}

TEST(CalibrateRun, PartialShippedCellFails) {
  CalibrationRun run = calibration("partial", "shipped_partial.lib", "shipped_no_leakage.lib");
  try {
    run_calibrate(run.options);
    ADD_FAILURE() << "a shipped cell with one of its two states was compared";
  } catch (const Error& error) {
    std::string message = error.what();
    std::string file = (run.folder / "shipped/shipped_tt_025C_1v80.lib.gz").string();
    EXPECT_EQ(message.rfind(file + ": has no state that matches \"A\"", 0), 0u) << message;
  }
  EXPECT_FALSE(fs::exists(run.options.report)) << "a failed run wrote its report";
}

TEST(CalibrateRun, NoCornerWithShippedLeakageFails) {
  CalibrationRun run = calibration("none", "shipped_no_leakage.lib", "shipped_no_leakage.lib");
  try {
    run_calibrate(run.options);
    ADD_FAILURE() << "a calibration without any shipped leakage passed";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("shipped without leakage: ss_n40C_1v44, tt_025C_1v80"), std::string::npos)
        << error.what();
  }
  EXPECT_FALSE(fs::exists(run.options.report));
}
