// Parts of a section
#include <gtest/gtest.h>

#include <filesystem>
#include <iostream>
#include <regex>
#include <set>
#include <string>
#include <unistd.h>
#include <vector>

#include "characterise.h"
#include "section.h"
#include "util/error.h"
#include "util/files.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;

// A cell of the given name with `states` states of `transistors` transistors each
Cell sized_cell(const std::string& name, int states, int transistors) {
  Cell cell;
  cell.spec.name = name;
  cell.subckt.name = name;
  cell.subckt.transistors = transistors;
  cell.states.resize(static_cast<size_t>(states));
  return cell;
}

std::vector<std::vector<std::string>> names_of(const std::vector<std::vector<const Cell*>>& parts) {
  std::vector<std::vector<std::string>> names;
  for (const auto& part : parts) {
    names.emplace_back();
    for (const Cell* cell : part) names.back().push_back(cell->spec.name);
  }
  return names;
}

using Names = std::vector<std::vector<std::string>>;

}  // namespace

// Deck transistors are states times transistors, and a cell is never split
TEST(SplitParts, WholeCellsInOrder) {
  const std::vector<Cell> cells = {sized_cell("inv", 2, 2), sized_cell("buf", 2, 4), sized_cell("nand2", 4, 4),
                                   sized_cell("aoi", 32, 10)};
  EXPECT_EQ(deck_transistors(cells[3]), 320);
  EXPECT_EQ(names_of(split_parts(cells, 1000)), (Names{{"inv", "buf", "nand2", "aoi"}}));
  EXPECT_EQ(names_of(split_parts(cells, 28)), (Names{{"inv", "buf", "nand2"}, {"aoi"}}));
  for (int limit : {1, 5, 27, 100, 347, 348})
    for (const auto& part : split_parts(cells, limit)) EXPECT_FALSE(part.empty()) << limit;
}

// A limit just below and just above a cell boundary moves that cell
TEST(SplitParts, JustBelowAndAboveABoundary) {
  const std::vector<Cell> cells = {sized_cell("inv", 2, 2), sized_cell("buf", 2, 4), sized_cell("nand2", 4, 4)};
  EXPECT_EQ(names_of(split_parts(cells, 12)), (Names{{"inv", "buf"}, {"nand2"}}));
  EXPECT_EQ(names_of(split_parts(cells, 11)), (Names{{"inv"}, {"buf"}, {"nand2"}}));
  EXPECT_EQ(names_of(split_parts(cells, 28)), (Names{{"inv", "buf", "nand2"}}));
  EXPECT_EQ(names_of(split_parts(cells, 27)), (Names{{"inv", "buf"}, {"nand2"}}));
}

// A cell larger than the limit gets a part of its own, and the next cell starts another
TEST(SplitParts, CellLargerThanTheLimit) {
  const std::vector<Cell> cells = {sized_cell("inv", 2, 2), sized_cell("aoi", 32, 10), sized_cell("buf", 2, 4)};
  EXPECT_EQ(names_of(split_parts(cells, 100)), (Names{{"inv"}, {"aoi"}, {"buf"}}));
  EXPECT_EQ(names_of(split_parts({sized_cell("aoi", 32, 10)}, 1)), (Names{{"aoi"}}));
}

// A limit below one transistor is refused
TEST(SplitParts, LimitBelowOne) {
  const std::vector<Cell> cells = {sized_cell("inv", 2, 2)};
  EXPECT_THROW(split_parts(cells, 0), Error);
  EXPECT_THROW(split_parts(cells, -1), Error);
  EXPECT_TRUE(split_parts({}, 10).empty());
}

namespace {

class PartsRun : public ::testing::Test {
 protected:
  static fs::path folder(const std::string& name) {
    fs::path out = fs::path(OMLEAK_BINARY_DIR) / "parts_cases" / (name + "-" + std::to_string(::getpid()));
    fs::remove_all(out);
    return out;
  }

  static int characterise(const fs::path& config, const fs::path& out, int workers) {
    CharacteriseOptions options;
    options.root = source;
    options.config = config;
    options.bounds = source / "spec/leakage.toml";
    options.out = out;
    options.workers = workers;
    std::cout << "characterise " << config.filename() << " with -j " << workers << " into " << out << std::endl;
    return run_characterise(options);
  }

  // Text of each cell group of a library, by cell name
  static std::map<std::string, std::string> cell_groups(const fs::path& library) {
    std::map<std::string, std::string> groups;
    const std::string text = read_text(library);
    std::regex start(R"re(\n  cell \("?([A-Za-z0-9_]+)"?\) \{)re");
    for (std::sregex_iterator it(text.begin(), text.end(), start), end; it != end; ++it) {
      size_t from = static_cast<size_t>(it->position(0));
      size_t to = text.find("\n  }\n", from);
      groups[(*it)[1]] = text.substr(from, to - from);
    }
    return groups;
  }
};

const fs::path parts_case = source / "tests/cases/characterise/parts_refine.toml";
const std::vector<std::string> corners = {"tt_025C_1v80", "tt_100C_1v80"};

fs::path library_of(const fs::path& out, const std::string& corner) {
  return out / "lib" / corner / ("omleak__" + corner + ".lib");
}

}  // namespace

// Two parts refine differently, each keeps its own states, and -j does not change a byte
TEST_F(PartsRun, RefineApartAndAlike) {
  const fs::path one = folder("j1"), four = folder("j4"), alone = folder("alone");
  ASSERT_EQ(characterise(parts_case, one, 1), 0);

  // Only the second part adds a sample line
  const std::string report = read_text(one / "report/characterise.md");
  EXPECT_NE(report.find("Run tt-1 samples 9 temperatures"), std::string::npos) << report;
  EXPECT_NE(report.find("Run tt-2 samples 10 temperatures"), std::string::npos) << report;
  const std::string first_table = read_text(one / "runs/tt-1/results.tsv");
  EXPECT_EQ(first_table.find("omleak_aoi221_1"), std::string::npos) << "the first part holds no aoi221 state";
  EXPECT_EQ(read_text(one / "runs/tt-2/results.tsv").find("sky130_fd_sc_hd__inv_1"), std::string::npos);

  // Run again with four workers
  ASSERT_EQ(characterise(parts_case, four, 4), 0);
  for (const auto& corner : corners)
    EXPECT_EQ(read_text(library_of(four, corner)), read_text(library_of(one, corner))) << corner;

  // Refit the first part's cells alone from its own table: their states must not move
  std::string text = read_text(parts_case);
  size_t from = text.find("[[cell]]\nname = \"omleak_aoi221_1\"");
  size_t to = text.find("[[corner]]", from);
  ASSERT_NE(from, std::string::npos);
  fs::path alone_config = folder("alone_config") / "parts_alone.toml";
  write_atomic(alone_config, text.erase(from, to - from));
  fs::create_directories(alone / "runs/tt-1");
  fs::copy_file(one / "runs/tt-1/results.tsv", alone / "runs/tt-1/results.tsv");
  testing::internal::CaptureStdout();
  ASSERT_EQ(characterise(alone_config, alone, 2), 0);
  std::string printed = testing::internal::GetCapturedStdout();
  std::cout << printed;
  EXPECT_NE(printed.find("reuse tt-1"), std::string::npos) << "the first part's table serves the cells alone";
  for (const auto& corner : corners) {
    auto with_second = cell_groups(library_of(one, corner));
    auto without = cell_groups(library_of(alone, corner));
    ASSERT_EQ(without.size(), 3u) << corner;
    EXPECT_EQ(with_second.size(), 4u) << corner;
    for (const auto& [cell, group] : without) EXPECT_EQ(with_second[cell], group) << corner << " " << cell;
  }
}
