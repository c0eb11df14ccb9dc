// Result table tests
#include <filesystem>
#include <string>
#include <vector>
#include <unistd.h>

#include <gtest/gtest.h>

#include "sim/sim.h"
#include "sim_cells.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;
namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/sim/";

RunSpec inverter_run(const Cell& cell) {
  RunSpec run;
  run.name = "tt";
  run.lib_entry = "tt";
  run.cells.assign(1, &cell);
  run.points = {{25, 1.8, PointKind::sample, 0}, {-12.345678901234567, 1.3, PointKind::floor, 1e-19}};
  run.gmin = 1e-17;
  run.resolution_w = 0.2e-15;
  return run;
}

std::vector<Result> inverter_results() {
  std::vector<Result> results;
  const char* when[] = {"!A", "A"};
  const double power[2][2] = {{2.2184950431642201e-13, 2.7246275557106101e-12},
                              {1.3214022700131499e-14, 3.6411498816055998e-14}};
  for (int point = 0; point < 2; ++point)
    for (int state = 0; state < 2; ++state) {
      Result result;
      result.cell = "sky130_fd_sc_hd__inv_1";
      result.state = state;
      result.when = when[state];
      result.point = point;
      result.kind = point == 0 ? PointKind::sample : PointKind::floor;
      result.temp = point == 0 ? 25 : -12.345678901234567;
      result.vdd = point == 0 ? 1.8 : 1.3;
      result.gmin = point == 0 ? 1e-17 : 1e-19;
      result.power_w = power[point][state];
      results.push_back(result);
    }
  return results;
}

// Expect an Error whose text starts with "FILE:LINE:" and holds `what`
void expect_failure(const fs::path& file, int line, const std::string& what) {
  try {
    read_results(file);
    ADD_FAILURE() << file << " was accepted";
  } catch (const Error& error) {
    std::string message = error.what();
    std::string where = file.string() + ":" + std::to_string(line) + ":";
    EXPECT_EQ(message.rfind(where, 0), 0u) << message;
    EXPECT_NE(message.find(what), std::string::npos) << message;
  }
}

class SimResults : public ::testing::Test {
 protected:
  void SetUp() override {
    folder = fs::temp_directory_path() / ("omleak_sim_results_" + std::to_string(::getpid()));
    fs::create_directories(folder);
  }
  void TearDown() override { fs::remove_all(folder); }

  // Write a table made from good rows with one edit
  fs::path edited(const std::string& name, const std::string& from, const std::string& to) {
    std::string text = read_text(cases + "results_good.tsv");
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    write_atomic(folder / name, text);
    return folder / name;
  }

  fs::path folder;
};

}  // namespace

TEST(SimKind, NamesReadBack) {
  for (PointKind kind : {PointKind::sample, PointKind::midpoint, PointKind::identity, PointKind::floor})
    EXPECT_EQ(parse_kind(kind_name(kind)), kind);
  EXPECT_STREQ(kind_name(PointKind::midpoint), "midpoint");
  EXPECT_THROW(parse_kind("Sample"), Error);
  EXPECT_THROW(parse_kind(""), Error);
}

TEST_F(SimResults, RoundTrip) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  auto results = inverter_results();
  std::string text = format_results(run, results);
  auto lines = split_lines(text);
  ASSERT_EQ(lines.size(), 6u);
  EXPECT_EQ(lines[0], "# omleak results run=tt lib=tt gmin=1e-17 points=2 states=2");
  EXPECT_EQ(lines[1], "cell\tstate\twhen\tpoint\tkind\ttemp_c\tvdd\tgmin\tpower_w\ti_vpwr\ti_vpb\ti_in_high\ti_vgnd\ti_vnb\ti_in_low");

  write_atomic(folder / "results.tsv", text);
  auto back = read_results(folder / "results.tsv");
  ASSERT_EQ(back.size(), results.size());
  for (size_t i = 0; i < back.size(); ++i) {
    EXPECT_EQ(back[i].cell, results[i].cell);
    EXPECT_EQ(back[i].state, results[i].state);
    EXPECT_EQ(back[i].when, results[i].when);
    EXPECT_EQ(back[i].point, results[i].point);
    EXPECT_EQ(back[i].kind, results[i].kind);
    EXPECT_EQ(back[i].temp, results[i].temp);
    EXPECT_EQ(back[i].vdd, results[i].vdd);
    EXPECT_EQ(back[i].gmin, results[i].gmin);
    EXPECT_EQ(back[i].power_w, results[i].power_w);
  }
}

TEST_F(SimResults, CommittedTableReads) { EXPECT_EQ(read_results(cases + "results_good.tsv").size(), 4u); }

TEST_F(SimResults, WrongResultCountIsNotWritten) {
  Cell cell = inverter_cell();
  auto results = inverter_results();
  results.pop_back();
  EXPECT_THROW(format_results(inverter_run(cell), results), Error);
}

TEST_F(SimResults, MissingRowThrows) { expect_failure(cases + "results_missing_row.tsv", 5, "3 rows"); }

TEST_F(SimResults, NanThrows) { expect_failure(cases + "results_nan.tsv", 4, "power_w \"nan\" is not a finite number"); }

TEST_F(SimResults, GarbledHeaderThrows) {
  expect_failure(cases + "results_bad_header.tsv", 2, "missing or wrong column header");
}

TEST_F(SimResults, MissingFileThrows) { expect_failure(folder / "absent.tsv", 0, "result table missing"); }

TEST_F(SimResults, GarbledRowsThrow) {
  expect_failure(edited("columns.tsv", "\t1e-17\t2.21849504316422e-13", "\t2.21849504316422e-13"), 3,
                 "14 columns, expected 15");
  expect_failure(edited("kind.tsv", "\tmidpoint\t-40\t1.3\t1e-17\t1.32140227001315e-14",
                        "\tmiddle\t-40\t1.3\t1e-17\t1.32140227001315e-14"),
                 5, "unknown point kind \"middle\"");
  expect_failure(edited("number.tsv", "\t25\t1.8\t1e-17\t2.21849504316422e-13", "\t25C\t1.8\t1e-17\t2.21849504316422e-13"),
                 3, "temp_c \"25C\" is not a finite number");
  expect_failure(edited("infinite.tsv", "\t-40\t1.3\t1e-17\t3.64114988160560e-14", "\t-40\t1.3\t1e-17\tinf"), 6,
                 "power_w \"inf\"");
  expect_failure(edited("point.tsv", "!A\t1\tmidpoint", "!A\t2\tmidpoint"), 5, "point 2 is not one of the 2 points");
  expect_failure(edited("duplicate.tsv", "\t1\tA\t1\tmidpoint", "\t0\tA\t1\tmidpoint"), 6,
                 "second row for sky130_fd_sc_hd__inv_1 state 0 point 1");
}

TEST_F(SimResults, GarbledRunLineThrows) {
  expect_failure(edited("title.tsv", "# omleak results", "# leakage results"), 1, "not an omleak result table");
  expect_failure(edited("count.tsv", "points=2", "points=two"), 1, "garbled points=two");
  expect_failure(edited("states.tsv", "states=2", "states=3"), 6, "4 rows, the run line gives 2 points x 3 states");
}

TEST_F(SimResults, FingerprintIsWrittenAndRead) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.fingerprint = "0123456789abcdef";
  std::string text = format_results(run, inverter_results());
  EXPECT_EQ(split_lines(text)[0], "# omleak results run=tt lib=tt gmin=1e-17 points=2 states=2 fingerprint=0123456789abcdef");
  write_atomic(folder / "results.tsv", text);
  EXPECT_EQ(read_results(folder / "results.tsv").size(), 4u);
}

TEST_F(SimResults, UnknownHeaderFieldThrows) {
  expect_failure(edited("extra.tsv", "states=2", "states=2 seed=7"), 1, "unknown field seed=");
}

// Tab fields keep an empty field at either end and between two tabs
TEST(SplitTabs, KeepsEmptyFields) {
  EXPECT_EQ(omleak::split_tabs("a\tb"), (std::vector<std::string>{"a", "b"}));
  EXPECT_EQ(omleak::split_tabs("\ta\t\tb\t"), (std::vector<std::string>{"", "a", "", "b", ""}));
  EXPECT_EQ(omleak::split_tabs(""), (std::vector<std::string>{""}));
  EXPECT_EQ(omleak::split_tabs("a b"), (std::vector<std::string>{"a b"}));
}
