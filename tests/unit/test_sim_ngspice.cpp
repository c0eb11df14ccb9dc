// Characterisation runs through ngspice
#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>
#include <unistd.h>

#include <gtest/gtest.h>
#include <fmt/format.h>

#include "corners/config.h"
#include "netlist/netlist.h"
#include "sim/sim.h"
#include "sim_cells.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"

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
    Job job{run.name, ngspice_batch("ngspice", "deck.sp"), folder, folder / "ngspice.log"};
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
  run.resolution_w = 0.2e-15;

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
  run.resolution_w = 0.2e-15;

  std::string log = simulate(run);
  try {
    parse_log(log, "ngspice.log", run);
    FAIL() << "a run whose operating point failed was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("ngspice reports a failure"), std::string::npos) << error.what();
  }
}

TEST_F(SimNgspice, InternalNodeAtMidRailFailsThePoint) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  Cell cell = inverter_cell("mid_node_inv");
  cell.subckt = read_subckt(cases + "mid_node_cell.spice", "mid_node_inv");
  ASSERT_EQ(cell.subckt.gate_nets, std::vector<std::string>{"bias"});
  RunSpec run;
  run.name = "mid";
  run.lib_entry = "tt";
  run.models = expand_env("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "test");
  run.includes = {cases + "mid_node_cell.spice"};
  run.cells.assign(1, &cell);
  run.points = {{25, 1.8, PointKind::sample, 0}};
  run.gmin = 1e-17;
  run.resolution_w = 0.2e-15;

  std::cout << "running ngspice on an inverter with a net at mid-rail" << std::endl;
  std::string log = simulate(run);
  try {
    parse_log(log, "ngspice.log", run);
    FAIL() << "a point with an internal node at mid-rail was accepted";
  } catch (const Error& error) {
    std::string message = error.what();
    EXPECT_NE(message.find("internal node bias = 0.9"), std::string::npos) << message;
    EXPECT_NE(message.find("not within 10% of VDD of either rail"), std::string::npos) << message;
  }
}

TEST_F(SimNgspice, MuxMatchesASecondDeckOfSourcePowers) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  const fs::path root = OMLEAK_SOURCE_DIR;
  Config config = load_config(root / "config/library.toml", root);
  std::vector<Cell> cells = load_cells(config, true);
  const Cell* mux = nullptr;
  for (const auto& cell : cells)
    if (cell.spec.name == "omleak_mux2t_1") mux = &cell;
  ASSERT_NE(mux, nullptr);

  // Solve the mux's states through the characterisation deck
  RunSpec run;
  run.name = "tt";
  run.lib_entry = "tt";
  run.models = expand_env("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "test");
  run.includes = {root / "cells/omleak_mux2t_1.spice"};
  run.cells.assign(1, mux);
  run.points = {{25, 1.8, PointKind::sample, 0}};
  run.gmin = 1e-18;
  run.resolution_w = 0.2e-15;
  std::cout << "running the characterisation deck on omleak_mux2t_1" << std::endl;
  auto results = parse_log(simulate(run), "ngspice.log", run);
  ASSERT_EQ(results.size(), 8u);

  // Run the second deck, in which ngspice gives each source's own power
  std::string deck = read_text(cases + "mux2t_source_powers.sp");
  for (const auto& [key, value] : std::vector<std::pair<std::string, std::string>>{
           {"@MODELS@", run.models.string()}, {"@CELL@", (root / "cells/omleak_mux2t_1.spice").string()}})
    deck.replace(deck.find(key), key.size(), value);
  write_atomic(folder / "second.sp", deck);
  Job job{"second", ngspice_batch("ngspice", "second.sp"), folder, folder / "second.log"};
  auto outcome = run_jobs({job}, 1);
  ASSERT_EQ(outcome.size(), 1u);
  ASSERT_EQ(outcome[0].error, "") << "see " << (folder / "second.log");

  // Sum the power of every source, and the input drivers' part
  std::vector<double> total(8, 0), inputs(8, 0);
  std::vector<int> terms(8, 0);
  int state = -1;
  for (const auto& line : split_lines(read_text(folder / "second.log"))) {
    auto words = split_ws(line);
    if (words.size() == 2 && words[0] == "@state") state = std::stoi(words[1]);
    if (words.size() != 3 || words[1] != "=" || words[0][0] != '@') continue;
    ASSERT_GE(state, 0) << line;
    double delivered = -std::stod(words[2]);
    total[state] += delivered;
    terms[state] += 1;
    if (words[0] == "@va0[p]" || words[0] == "@va1[p]" || words[0] == "@vs[p]") inputs[state] += delivered;
  }

  // Compare each state; the largest input share must be far above the tolerance
  const double tolerance = 0.005;
  double largest_share = 0;
  for (const auto& result : results) {
    int s = result.state;
    ASSERT_EQ(terms[s], 7) << "state " << s;
    double share = inputs[s] / total[s];
    largest_share = std::max(largest_share, share);
    std::cout << "  " << result.when << ": " << result.power_w * 1e15 << " fW, second deck " << total[s] * 1e15
              << " fW, inputs " << 100 * share << "%" << std::endl;
    EXPECT_NEAR(result.power_w, total[s], tolerance * total[s]) << result.when;
  }
  EXPECT_GT(largest_share, 4 * tolerance) << "no state would show a dropped or doubled input share";
}

// The kit's models jump by about 60% across the nfet's 0.55 um width edge at ff and 100 C. In the kit's
// compatibility mode a device at exactly 0.55 um takes the card above the edge, as the cards' limits say;
// ngspice's own mode keeps it on the card below, and 0.551 um with it.
TEST_F(SimNgspice, BinEdgeTakesTheCardItsLimitsGive) {
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  fs::path models = expand_env("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "test");
  std::string deck = "* nfet widths about a bin edge\n.lib " + models.string() + " ff\n.option gmin=1e-18\n.temp 100\n";
  const std::vector<std::string> widths = {"0.549", "0.55", "0.56"};
  for (size_t i = 0; i < widths.size(); ++i)
    deck += fmt::format("x{0} d{0} 0 0 0 sky130_fd_pr__nfet_01v8 w={1} l=0.15\nvd{0} d{0} 0 1.95\n", i, widths[i]);
  deck += ".control\nop\nprint i(vd0) i(vd1) i(vd2)\n.endc\n.end\n";
  write_atomic(folder / "edge.sp", deck);

  std::cout << "solve nfets of 0.549, 0.55 and 0.56 um at ff, 100 C, 1.95 V\n";
  auto outcome = run_jobs({{"edge", ngspice_batch("ngspice", "edge.sp"), folder, folder / "edge.log"}}, 1);
  ASSERT_EQ(outcome.size(), 1u);
  ASSERT_EQ(outcome[0].error, "") << read_text(folder / "edge.log");
  std::string log = read_text(folder / "edge.log");
  EXPECT_NE(log.find("Compatibility modes selected: hs a"), std::string::npos) << log;
  std::vector<double> current(3, 0);
  for (const auto& line : split_lines(log))
    for (size_t i = 0; i < 3; ++i) {
      std::string key = "i(vd" + std::to_string(i) + ") = ";
      if (line.rfind(key, 0) == 0) current[i] = -parse_double(line.substr(key.size()), "edge.log");
    }
  std::cout << fmt::format("0.549 um {:.4g} A, 0.55 um {:.4g} A, 0.56 um {:.4g} A\n", current[0], current[1], current[2]);
  for (double value : current) ASSERT_GT(value, 0);
  EXPECT_LT(std::abs(current[1] / current[2] - 1), 0.1);
  EXPECT_GT(current[1] / current[0], 1.3);
}
