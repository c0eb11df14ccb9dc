// Characterisation deck tests
#include <cstdlib>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "sim/sim.h"
#include "sim_cells.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

std::string deck_template() {
  return read_text(std::string(OMLEAK_SOURCE_DIR) + "/decks/characterise.sp");
}

RunSpec inverter_run(const Cell& cell) {
  RunSpec run;
  run.name = "tt";
  run.lib_entry = "tt";
  run.models = "models/sky130.lib.spice";
  run.includes = {"cells/first.spice", "cells/second.spice"};
  run.cells.assign(1, &cell);
  run.points = {{25, 1.8, PointKind::sample, 0}, {-40, 1.3, PointKind::midpoint, 1e-15}};
  run.gmin = 1e-17;
  run.resolution_w = 0.2e-15;
  return run;
}

bool has_line(const std::vector<std::string>& lines, const std::string& line) {
  for (const auto& entry : lines)
    if (entry == line) return true;
  return false;
}

// Position of the first line equal to `line` at or after `from`, or -1
int find_line(const std::vector<std::string>& lines, const std::string& line, int from) {
  for (int i = from; i < static_cast<int>(lines.size()); ++i)
    if (lines[i] == line) return i;
  return -1;
}

}  // namespace

TEST(SimDeck, SourcesFollowEachState) {
  Cell cell = inverter_cell();
  auto lines = split_lines(write_deck(inverter_run(cell), deck_template()));

  ASSERT_FALSE(lines.empty());
  EXPECT_EQ(lines[0], "* omleak characterisation: tt");
  EXPECT_TRUE(has_line(lines, ".lib \"models/sky130.lib.spice\" tt"));
  EXPECT_TRUE(has_line(lines, ".include \"cells/first.spice\""));
  EXPECT_TRUE(has_line(lines, ".include \"cells/second.spice\""));
  EXPECT_TRUE(has_line(lines, "Vsup sup 0 DC 1.8"));

  // Check the instance lines and their comments
  int first = find_line(lines, "xs0 s0_a s0_vgnd s0_vnb s0_vpb s0_vpwr s0_y sky130_fd_sc_hd__inv_1", 0);
  int second = find_line(lines, "xs1 s1_a s1_vgnd s1_vnb s1_vpb s1_vpwr s1_y sky130_fd_sc_hd__inv_1", 0);
  ASSERT_GT(first, 0);
  ASSERT_GT(second, 0);
  EXPECT_EQ(lines[first - 1], "* sky130_fd_sc_hd__inv_1 !A");
  EXPECT_EQ(lines[second - 1], "* sky130_fd_sc_hd__inv_1 A");

  // Check the source orientation: A low in state 0, high in state 1
  for (const char* line : {"vs0_a 0 s0_a DC 0", "vs0_vgnd 0 s0_vgnd DC 0", "vs0_vnb 0 s0_vnb DC 0",
                           "vs0_vpb sup s0_vpb DC 0", "vs0_vpwr sup s0_vpwr DC 0", "vs1_a sup s1_a DC 0",
                           "vs1_vgnd 0 s1_vgnd DC 0", "vs1_vnb 0 s1_vnb DC 0", "vs1_vpb sup s1_vpb DC 0",
                           "vs1_vpwr sup s1_vpwr DC 0"})
    EXPECT_TRUE(has_line(lines, line)) << line;
  for (const auto& line : lines) {
    EXPECT_EQ(line.find("vs0_y"), std::string::npos) << "output Y must stay open: " << line;
    EXPECT_EQ(line.find("vs1_y"), std::string::npos) << "output Y must stay open: " << line;
  }
}

TEST(SimDeck, PointsSolveFromACleanPlotList) {
  Cell cell = inverter_cell();
  auto lines = split_lines(write_deck(inverter_run(cell), deck_template()));

  int control = find_line(lines, ".control", 0);
  ASSERT_GE(control, 0);
  EXPECT_GE(find_line(lines, "set noaskquit", control), 0);
  EXPECT_GE(find_line(lines, "set numdgt=12", control), 0);
  int run_gmin = find_line(lines, "option gmin=1e-17", control);
  EXPECT_GE(run_gmin, 0);

  // Check that the saves hold every vector once, at most 8 to a line
  std::vector<std::string> saved;
  int at = run_gmin + 1;
  while (at < static_cast<int>(lines.size()) && lines[at].rfind("save ", 0) == 0) {
    auto words = split_ws(lines[at]);
    EXPECT_LE(words.size(), 9u) << lines[at];
    saved.insert(saved.end(), words.begin() + 1, words.end());
    ++at;
  }
  const std::vector<std::string> expected = {
      "v(sup)", "v(s0_y)", "i(vs0_a)", "i(vs0_vgnd)", "i(vs0_vnb)", "i(vs0_vpb)", "i(vs0_vpwr)",
      "v(s1_y)", "i(vs1_a)", "i(vs1_vgnd)", "i(vs1_vnb)", "i(vs1_vpb)", "i(vs1_vpwr)"};
  EXPECT_EQ(saved, expected);

  // Check the order of each point's commands, with point 1 at its own gmin
  const std::vector<std::vector<std::string>> points = {
      {"option temp=25", "alter vsup dc=1.8", "option gmin=1e-17", "destroy all", "echo \"@point 0\"", "op",
       "echo \"@plot $curplot\"", "print all"},
      {"option temp=-40", "alter vsup dc=1.3", "option gmin=1e-15", "destroy all", "echo \"@point 1\"", "op",
       "echo \"@plot $curplot\"", "print all"}};
  for (const auto& commands : points) {
    for (const auto& command : commands) {
      int found = find_line(lines, command, at);
      ASSERT_GE(found, at) << command;
      at = found + 1;
    }
  }
  int quit = find_line(lines, "quit", at);
  EXPECT_GE(quit, at);
  EXPECT_GE(find_line(lines, ".endc", quit), quit);
  EXPECT_EQ(lines.back(), ".end");
}

TEST(SimDeck, StatesAreCountedAcrossCells) {
  Cell inverter = inverter_cell();
  Cell nand = nand_cell();
  RunSpec run = inverter_run(inverter);
  run.cells = {&inverter, &nand};
  auto lines = split_lines(write_deck(run, deck_template()));

  EXPECT_TRUE(has_line(lines, "xs2 s2_a s2_b s2_vgnd s2_vnb s2_vpb s2_vpwr s2_y nand2_test"));
  EXPECT_TRUE(has_line(lines, "xs5 s5_a s5_b s5_vgnd s5_vnb s5_vpb s5_vpwr s5_y nand2_test"));
  EXPECT_FALSE(has_line(lines, "xs6 s6_a s6_b s6_vgnd s6_vnb s6_vpb s6_vpwr s6_y nand2_test"));

  // Check both orders of unequal inputs: !A&B is state 3, A&!B is state 4
  int third = find_line(lines, "xs3 s3_a s3_b s3_vgnd s3_vnb s3_vpb s3_vpwr s3_y nand2_test", 0);
  ASSERT_GT(third, 0);
  EXPECT_EQ(lines[third - 1], "* nand2_test !A&B");
  EXPECT_TRUE(has_line(lines, "vs3_a 0 s3_a DC 0"));
  EXPECT_TRUE(has_line(lines, "vs3_b sup s3_b DC 0"));
  EXPECT_TRUE(has_line(lines, "vs4_a sup s4_a DC 0"));
  EXPECT_TRUE(has_line(lines, "vs4_b 0 s4_b DC 0"));
}

TEST(SimDeck, NumbersReadBackExactly) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points = {{12.345678901234567, 1.6180339887498949, PointKind::sample, 0}};
  auto lines = split_lines(write_deck(run, deck_template()));

  int temp = -1, vdd = -1;
  for (int i = 0; i < static_cast<int>(lines.size()); ++i) {
    if (lines[i].rfind("option temp=", 0) == 0) temp = i;
    if (lines[i].rfind("alter vsup dc=", 0) == 0) vdd = i;
  }
  ASSERT_GE(temp, 0);
  ASSERT_GE(vdd, 0);
  EXPECT_EQ(std::strtod(lines[temp].c_str() + 12, nullptr), 12.345678901234567);
  EXPECT_EQ(std::strtod(lines[vdd].c_str() + 14, nullptr), 1.6180339887498949);
}

TEST(SimDeck, TemplateWithoutPlaceholderThrows) {
  Cell cell = inverter_cell();
  std::string text = deck_template();
  size_t at = text.find("{points}");
  ASSERT_NE(at, std::string::npos);
  text.erase(at, 8);
  try {
    write_deck(inverter_run(cell), text);
    FAIL() << "a template without {points} was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("{points}"), std::string::npos) << error.what();
  }
}

TEST(SimDeck, MismatchedCellThrows) {
  Cell cell = inverter_cell();
  cell.roles.pop_back();
  EXPECT_THROW(write_deck(inverter_run(cell), deck_template()), Error);

  Cell renamed = inverter_cell();
  renamed.spec.inputs = {"B"};
  try {
    write_deck(inverter_run(renamed), deck_template());
    FAIL() << "an input port with no input pin was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("inverter.spice:1:"), std::string::npos) << error.what();
  }
}

TEST(SimDeck, BadRunThrows) {
  Cell cell = inverter_cell();
  RunSpec run = inverter_run(cell);
  run.points[1].vdd = 0;
  EXPECT_THROW(write_deck(run, deck_template()), Error);

  run = inverter_run(cell);
  run.gmin = 0;
  EXPECT_THROW(write_deck(run, deck_template()), Error);

  run = inverter_run(cell);
  run.points.clear();
  EXPECT_THROW(write_deck(run, deck_template()), Error);
}
