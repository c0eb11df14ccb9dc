// Interactive ngspice sessions
#include <cmath>
#include <filesystem>
#include <iostream>
#include <unistd.h>

#include <gtest/gtest.h>

#include "sim/session.h"
#include "sim_cells.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

using namespace omleak;
namespace fs = std::filesystem;

namespace {

const std::string source_dir = OMLEAK_SOURCE_DIR;

class SimSession : public ::testing::Test {
 protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("omleak_sim_session_" + std::to_string(::getpid()));
    fs::remove_all(folder);
  }
  void TearDown() override { fs::remove_all(folder); }

  RunSpec inverter_run(const Cell& cell) {
    RunSpec run;
    run.name = "tt";
    run.lib_entry = "tt";
    run.models = expand_env("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "test");
    run.includes = {expand_env("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", "test")};
    run.cells.assign(1, &cell);
    run.gmin = 1e-17;
    run.resolution_w = 0.2e-15;
    run.deck_template = source_dir + "/decks/characterise.sp";
    return run;
  }

  fs::path folder;
};

}  // namespace

// Solve a first pass, add a point and solve it in the same process
TEST_F(SimSession, TwoPassesOneLoad) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{25, 1.8, PointKind::sample, 0}, {-40, 1.3, PointKind::sample, 0}};

  std::cout << "starting one ngspice session on the kit inverter" << std::endl;
  Session session(run, folder, "ngspice");
  testing::internal::CaptureStderr();
  auto first = session.solve(0, 2, "pass 1");
  std::string progress = testing::internal::GetCapturedStderr();
  std::cout << progress;
  EXPECT_EQ(progress, "simulate tt pass 1: point 1 of 2\nsimulate tt pass 1: point 2 of 2\nsimulate tt pass 1: 2 points done\n")
      << "a short pass reports each point once";
  ASSERT_EQ(first.size(), 4u);
  run.points.push_back({100, 1.8, PointKind::midpoint, 0});
  auto second = session.solve(2, 1, "pass 2");
  ASSERT_EQ(second.size(), 2u);
  session.close();

  for (const auto& result : second) {
    EXPECT_EQ(result.point, 2);
    EXPECT_EQ(result.kind, PointKind::midpoint);
    EXPECT_GT(result.power_w, 0);
  }

  // Compare each state across temperature, and the power with its source currents
  for (int state = 0; state < 2; ++state) {
    EXPECT_LT(first[2 + state].power_w, first[state].power_w) << "-40 C must leak less than 25 C";
    EXPECT_GT(second[state].power_w, first[state].power_w) << "100 C must leak more than 25 C";
  }
  for (const auto& result : first) {
    const Currents& c = result.currents;
    EXPECT_NEAR(result.power_w, result.vdd * (c.vpwr + c.vpb + c.in_high), 1e-25);
  }

  // Keep the log of both passes in the run folder
  std::string log = read_text(folder / "ngspice.log");
  EXPECT_NE(log.find("@pass 1 end"), std::string::npos);
  EXPECT_NE(log.find("@pass 2 end"), std::string::npos);
}

// A netlist that ngspice cannot solve fails the pass with the log's name
TEST_F(SimSession, FailedPointFailsThePass) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  Cell cell = inverter_cell("loop_inv");
  RunSpec run = inverter_run(cell);
  run.models = source_dir + "/tests/cases/sim/no_models.lib";
  run.includes = {source_dir + "/tests/cases/sim/loop_cell.spice"};
  run.points = {{25, 1.8, PointKind::sample, 0}};

  Session session(run, folder, "ngspice");
  try {
    session.solve(0, 1, "pass 1");
    FAIL() << "a pass whose operating point failed was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("ngspice.log"), std::string::npos) << error.what();
  }
}

// A missing simulator is named
TEST_F(SimSession, MissingSimulator) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{25, 1.8, PointKind::sample, 0}};
  try {
    Session session(run, folder, "no_such_ngspice");
    FAIL() << "a missing simulator was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("no_such_ngspice"), std::string::npos) << error.what();
  }
}

// A formula error in a cell netlist ends the parse with the deck, ngspice's lines and the netlist line
TEST_F(SimSession, FormulaErrorEndsTheParse) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  Cell cell = inverter_cell("formula_error_inv");
  RunSpec run = inverter_run(cell);
  const std::string netlist = source_dir + "/tests/cases/sim/formula_error.spice";
  run.includes.push_back(netlist);
  run.points = {{25, 1.8, PointKind::sample, 0}};

  std::cout << "starting ngspice on a netlist with an unclosed formula" << std::endl;
  try {
    Session session(run, folder, "ngspice");
    FAIL() << "a deck that ngspice could not parse was accepted";
  } catch (const Error& error) {
    const std::string text = error.what();
    std::cout << text << std::endl;
    EXPECT_NE(text.find((folder / "deck.sp").string()), std::string::npos) << "names the deck";
    EXPECT_NE(text.find("Formula() error."), std::string::npos) << "quotes ngspice";
    EXPECT_NE(text.find(netlist + ":3: X0 Y A VGND VNB"), std::string::npos) << "traces the netlist line";
  }
  EXPECT_NE(read_text(folder / "ngspice.log").find("Formula() error."), std::string::npos);
}

// An error line in a pass ends it, although ngspice goes on reading
TEST_F(SimSession, ErrorLineEndsThePass) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{25, 1.8, PointKind::sample, 0}, {50, 1.8, PointKind::sample, 0}};
  Session session(run, folder, source_dir + "/tests/cases/sim/ngspice_pass_error.sh");
  try {
    session.solve(0, 2, "pass 1");
    FAIL() << "a pass with an ngspice error was accepted";
  } catch (const Error& error) {
    const std::string text = error.what();
    std::cout << text << std::endl;
    EXPECT_NE(text.find("during pass 1"), std::string::npos);
    EXPECT_NE(text.find("Error: no such device or model name vzz"), std::string::npos);
  }
}

// A question after a parse error never waits for an answer
TEST_F(SimSession, QuestionEndsTheParse) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{25, 1.8, PointKind::sample, 0}};
  try {
    Session session(run, folder, source_dir + "/tests/cases/sim/ngspice_question.sh");
    FAIL() << "a parse that asked a question was accepted";
  } catch (const Error& error) {
    const std::string text = error.what();
    std::cout << text << std::endl;
    EXPECT_NE(text.find("during the parse"), std::string::npos);
    EXPECT_NE(text.find("Formula() error."), std::string::npos);
  }
}

// A parse that prints without end stops at the line limit
TEST_F(SimSession, EndlessParseStopsAtTheLineLimit) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{25, 1.8, PointKind::sample, 0}};
  try {
    Session session(run, folder, source_dir + "/tests/cases/sim/ngspice_flood.sh");
    FAIL() << "a parse that never ended was accepted";
  } catch (const Error& error) {
    const std::string text = error.what();
    std::cout << text << std::endl;
    EXPECT_NE(text.find("more than 200000 lines"), std::string::npos);
  }
}

// Lines of ngspice's error reports count as errors, and clean output does not
TEST(NgspiceErrors, TellsErrorLines) {
  for (const char* line : {"Netlist line no. 3:", " Formula() error.", "Undefined parameter [swx_nrds]",
                           "Numparam expansion errors: Run Spice anyway? y/n ?", "ERROR: fatal error in ngspice, exit(1)",
                           "Error: no such device or model name vzz", "echoo: no such command available in ngspice",
                           "Warning from checkvalid: vector sup is not available or has zero length.",
                           "Error: Transient op failed, timestep too small"})
    EXPECT_TRUE(is_ngspice_error(line)) << line;
  for (const auto& line : split_lines(read_text(source_dir + "/tests/cases/sim/good.log")))
    EXPECT_FALSE(is_ngspice_error(line)) << line;
  for (const char* line : {"Note: No compatibility mode selected!", "Circuit: * omleak characterisation: tt",
                           "ngspice 6587 -> alter vsup dc=1.25", "s3_error = 1.249999999866e+00",
                           "Warning: singular matrix:  check node vs0_vpwr#branch"})
    EXPECT_FALSE(is_ngspice_error(line)) << line;
}

// The netlist line is traced only when one included file holds it
TEST(NgspiceErrors, TracesTheNetlistLine) {
  const fs::path bad = source_dir + "/tests/cases/sim/formula_error.spice";
  const fs::path loop = source_dir + "/tests/cases/sim/loop_cell.spice";
  const std::vector<std::string> lines = {"Circuit: * test", "Netlist line no. 3:", " Expression err: (150000u} 1 0",
                                          "Netlist line no. 3:", " Formula() error."};
  EXPECT_EQ(trace_netlist_line(lines, 4, {loop, bad}),
            bad.string() + ":3: X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=(150000u");
  EXPECT_EQ(trace_netlist_line(lines, 4, {bad, loop}),
            bad.string() + ":3: X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=(150000u");
  EXPECT_EQ(trace_netlist_line(lines, 4, {bad, bad}), "") << "two files hold it";
  EXPECT_EQ(trace_netlist_line({"Formula() error."}, 0, {bad}), "") << "no line number";
  EXPECT_EQ(trace_netlist_line({"Netlist line no. 3:", " Expression err: (2u}"}, 0, {bad}), "")
      << "the quoted expression is on no included line";
  EXPECT_EQ(trace_netlist_line({"Netlist line no. 99:", "Formula() error."}, 1, {bad}), "") << "past the end";
}

// A point that prints without end stops the pass at the line limit
TEST_F(SimSession, EndlessPointStopsAtTheLineLimit) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{25, 1.8, PointKind::sample, 0}};
  Session session(run, folder, source_dir + "/tests/cases/sim/ngspice_pass_flood.sh");
  try {
    session.solve(0, 1, "pass 1");
    FAIL() << "a pass that never ended was accepted";
  } catch (const Error& error) {
    const std::string text = error.what();
    std::cout << text << std::endl;
    EXPECT_NE(text.find("more than 200000 lines after point 1 of 1 began"), std::string::npos);
  }
}

// The CPU time and peak memory taken at the end agree with /proc read just before it
TEST_F(SimSession, UsageOfTheChild) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{25, 1.8, PointKind::sample, 0}, {-40, 1.3, PointKind::sample, 0}};
  Session session(run, folder, "ngspice");
  session.solve(0, 2, "pass 1");

  // Read the live process: utime and stime in clock ticks, and the high-water mark in kB
  const pid_t pid = session.pid();
  auto fields = split_ws(read_text("/proc/" + std::to_string(pid) + "/stat").substr(
      read_text("/proc/" + std::to_string(pid) + "/stat").rfind(')') + 2));
  const double ticks = static_cast<double>(::sysconf(_SC_CLK_TCK));
  const double cpu_before = (std::stod(fields[11]) + std::stod(fields[12])) / ticks;
  long hwm_kb = 0;
  for (const auto& line : split_lines(read_text("/proc/" + std::to_string(pid) + "/status")))
    if (line.rfind("VmHWM:", 0) == 0) hwm_kb = std::stol(split_ws(line)[1]);
  session.close();

  std::cout << "before the end: " << cpu_before << " s, " << hwm_kb << " kB; at the end: " << session.cpu_seconds()
            << " s, " << session.peak_kb() << " kB" << std::endl;
  ASSERT_GT(cpu_before, 1.0) << "the model load alone takes seconds";
  EXPECT_GE(session.cpu_seconds(), cpu_before - 0.02);
  EXPECT_LT(session.cpu_seconds(), cpu_before * 1.2 + 0.5);
  ASSERT_GT(hwm_kb, 10000);
  EXPECT_GE(session.peak_kb(), hwm_kb);
  EXPECT_LT(session.peak_kb(), hwm_kb * 1.2);
}
