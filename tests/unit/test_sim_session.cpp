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
