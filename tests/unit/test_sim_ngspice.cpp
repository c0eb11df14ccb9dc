// Characterisation runs through ngspice
#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>
#include <unistd.h>

#include <gtest/gtest.h>

#include "sim/sim.h"
#include "sim_cells.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

using namespace omleak;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/sim/";

class SimNgspice : public ::testing::Test {
 protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("omleak_sim_ngspice_" + std::to_string(::getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
  }
  void TearDown() override { fs::remove_all(folder); }

  // Write the deck, run ngspice on it and return the log text
  std::string simulate(const RunSpec& run) {
    write_atomic(folder / "deck.sp", write_deck(run, read_text(std::string(OMLEAK_SOURCE_DIR) + "/decks/characterise.sp")));
    Job job{run.name, {"ngspice", "-b", "deck.sp"}, folder, folder / "ngspice.log"};
    auto outcome = run_jobs({job}, 1);
    EXPECT_EQ(outcome.size(), 1u);
    if (!outcome.empty()) {
      EXPECT_EQ(outcome[0].error, "") << "see " << (folder / "ngspice.log");
    }
    return read_text(folder / "ngspice.log");
  }

  fs::path folder;
};

}  // namespace

TEST_F(SimNgspice, KitInverter) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  fs::path models = expand_env("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "test");
  fs::path cells = expand_env("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", "test");
  ASSERT_TRUE(fs::exists(models)) << models;
  ASSERT_TRUE(fs::exists(cells)) << cells;

  Cell cell = inverter_cell();
  RunSpec run;
  run.name = "tt";
  run.lib_entry = "tt";
  run.models = models;
  run.includes = {cells};
  run.cells.assign(1, &cell);
  run.points = {{25, 1.8, PointKind::sample, 0}, {-40, 1.3, PointKind::sample, 0}};
  run.gmin = 1e-17;

  std::cout << "running ngspice on the kit inverter (one model load)" << std::endl;
  std::string log = simulate(run);
  auto results = parse_log(log, (folder / "ngspice.log").string(), run);
  ASSERT_EQ(results.size(), 4u);

  double power[2][2] = {};
  for (const auto& result : results) {
    std::cout << "  " << result.when << " at " << result.temp << " C " << result.vdd << " V: " << result.power_w * 1e15
              << " fW" << std::endl;
    EXPECT_TRUE(std::isfinite(result.power_w));
    EXPECT_GT(result.power_w, 0);
    power[result.point][result.state] = result.power_w;
  }
  for (int state = 0; state < 2; ++state)
    EXPECT_LT(power[1][state], power[0][state]) << "state " << state << ": -40 C must leak less than 25 C";

  // Read the table back
  write_atomic(folder / "results.tsv", format_results(run, results));
  auto back = read_results(folder / "results.tsv");
  ASSERT_EQ(back.size(), results.size());
  for (size_t i = 0; i < back.size(); ++i) EXPECT_EQ(back[i].power_w, results[i].power_w);
}

TEST_F(SimNgspice, SourceLoopFailsTheRun) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  Cell cell = inverter_cell("loop_inv");
  RunSpec run;
  run.name = "loop";
  run.lib_entry = "tt";
  run.models = cases + "no_models.lib";
  run.includes = {cases + "loop_cell.spice"};
  run.cells.assign(1, &cell);
  run.points = {{25, 1.8, PointKind::sample, 0}};
  run.gmin = 1e-17;

  std::string log = simulate(run);
  try {
    parse_log(log, "ngspice.log", run);
    FAIL() << "a run whose operating point failed was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("ngspice reports a failure"), std::string::npos) << error.what();
  }
}
