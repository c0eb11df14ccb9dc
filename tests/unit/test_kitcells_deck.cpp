// Kit cells that a user adds, in one shared deck at -40 C
#include <gtest/gtest.h>

#include <cstdlib>
#include <iostream>
#include <unistd.h>

#include "corners/config.h"
#include "extract/extract.h"
#include "models/bins.h"
#include "netlist/netlist.h"
#include "section.h"
#include "sim/sim.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"

using namespace omleak;

namespace {

const fs::path deck_source = OMLEAK_SOURCE_DIR;
const fs::path deck_scratch = fs::path(OMLEAK_BINARY_DIR) / "kitcells_deck";

}  // namespace

// The trial that first failed: five kit cells and their twins at the first point of tt
TEST(KitCellsDeck, TrialSolvesAtMinus40C) {
  ASSERT_FALSE(find_program("magic").empty()) << "magic is not on PATH";
  ASSERT_FALSE(find_program("netgen").empty()) << "netgen is not on PATH";
  ASSERT_FALSE(find_program("ngspice").empty()) << "ngspice is not on PATH";
  ASSERT_NE(std::getenv("PDK_ROOT"), nullptr) << "PDK_ROOT is not set";

  // Keep the five cells of the failed trial and extract them into a folder of this test
  Config config = load_config(deck_source / "tests/cases/kitcells/library.toml", deck_source);
  ASSERT_TRUE(config.extract.has_value());
  const std::vector<std::string> trial{"inv_1", "buf_1", "nand2_1", "nor2_1", "xor2_1"};
  std::vector<CellSpec> kept;
  for (const CellSpec& cell : config.cells)
    for (const std::string& name : trial)
      if (cell.name == "sky130_fd_sc_hd__" + name) kept.push_back(cell);
  ASSERT_EQ(kept.size(), trial.size());
  config.cells = kept;
  fs::path folder = deck_scratch / std::to_string(::getpid());
  fs::remove_all(folder);
  config.extract->folder = folder / "extract";
  for (CellSpec& cell : config.cells) cell.extracted = folder / "extract" / (cell.name + ".spice");
  std::cout << "extract " << config.cells.size() << " kit cells into " << folder << std::endl;
  extract_views(config, 3);

  // Place every state of every view and record twin in one deck
  std::vector<Cell> cells = load_cells(config);
  ASSERT_EQ(cells.size(), 2 * config.cells.size());
  std::vector<const Cell*> placed;
  for (const Cell& cell : cells) placed.push_back(&cell);
  RunSpec run;
  run.name = "trial";
  run.lib_entry = "tt";
  run.models = config.kit.models;
  run.includes = cell_includes(config, placed);
  run.cells = placed;
  run.points = {{-40, 1.75, PointKind::sample, 0}};
  run.gmin = config.gmin;
  run.resolution_w = config.resolution_fw * 1e-15;

  // Load the copy cut to the deck's sizes
  const std::string deck_template = read_text(deck_source / "decks/characterise.sp");
  ModelCopy copy = models_for_deck(config.kit.models, write_deck(run, deck_template), run.name, folder,
                                   folder / "models");
  run.models = copy.lib("tt");
  write_atomic(folder / "deck.sp", write_deck(run, deck_template));

  // Solve the point and read every state
  std::cout << "solve " << placed.size() << " cells at -40 C and 1.75 V in one deck" << std::endl;
  Job job{run.name, ngspice_batch("ngspice", "deck.sp"), folder, folder / "ngspice.log"};
  auto outcome = run_jobs({job}, 1);
  ASSERT_EQ(outcome.size(), 1u);
  ASSERT_EQ(outcome[0].error, "") << "see " << (folder / "ngspice.log");
  size_t states = 0;
  for (const Cell& cell : cells) states += cell.states.size();
  try {
    auto results = parse_log(read_text(folder / "ngspice.log"), (folder / "ngspice.log").string(), run);
    std::cout << "  " << results.size() << " states solved" << std::endl;
    EXPECT_EQ(results.size(), states);
  } catch (const Error& error) {
    ADD_FAILURE() << error.what();
  }
}
