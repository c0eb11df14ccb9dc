// Verify Liberty reader, when parser and function evaluator
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "util/error.h"
#include "util/files.h"
#include "verify/detail.h"

using namespace omleak;
using namespace omleak::verify;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/verify/";

// Line number of the first line holding a piece of text
int line_of(const std::string& file, const std::string& needle) {
  std::vector<std::string> lines = split_lines(read_text(file));
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find(needle) != std::string::npos) return static_cast<int>(i + 1);
  return 0;
}

std::string error_of(const std::string& file) {
  try {
    parse_library(read_text(file), file);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

bool eval(const std::string& function, std::vector<int> levels) {
  return evaluate_function(function, {"A", "B", "C"}, levels, "test.lib", 7);
}

}  // namespace

TEST(VerifyWhen, ParsesMinterm) {
  EXPECT_EQ(parse_when("!A&B&!C", {"A", "B", "C"}, "test.lib", 3), (std::vector<int>{0, 1, 0}));
  EXPECT_EQ(parse_when("C & !A & B", {"A", "B", "C"}, "test.lib", 3), (std::vector<int>{0, 1, 1}));
  EXPECT_EQ(parse_when("A", {"A"}, "test.lib", 3), (std::vector<int>{1}));
}

TEST(VerifyWhen, MissingInputThrows) {
  try {
    parse_when("!A&B", {"A", "B", "C"}, "test.lib", 12);
    FAIL() << "a when without C was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("test.lib:12:"), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("leaves out C"), std::string::npos) << error.what();
  }
}

TEST(VerifyWhen, RepeatedInputThrows) {
  EXPECT_THROW(parse_when("A&!A", {"A", "B"}, "test.lib", 4), Error);
  EXPECT_THROW(parse_when("A&B&A", {"A", "B"}, "test.lib", 4), Error);
}

TEST(VerifyWhen, GarbledThrows) {
  for (const char* when : {"", "A&&B", "A|B", "A&", "!", "A&!!B", "A&2", "A&Z"})
    EXPECT_THROW(parse_when(when, {"A", "B"}, "test.lib", 4), Error) << when;
}

TEST(VerifyFunction, Inversion) {
  EXPECT_FALSE(eval("!A", {1, 0, 0}));
  EXPECT_TRUE(eval("!A", {0, 1, 1}));
  EXPECT_TRUE(eval("A'", {0, 0, 0}));
  EXPECT_TRUE(eval("(!A)", {0, 0, 0}));
}

TEST(VerifyFunction, AndInBothOrders) {
  for (const char* function : {"A&B", "A*B", "A B"}) {
    EXPECT_FALSE(eval(function, {1, 0, 0})) << function;
    EXPECT_FALSE(eval(function, {0, 1, 0})) << function;
    EXPECT_TRUE(eval(function, {1, 1, 0})) << function;
    EXPECT_FALSE(eval(function, {0, 0, 0})) << function;
  }
}

TEST(VerifyFunction, OrInBothOrders) {
  for (const char* function : {"A|B", "A+B"}) {
    EXPECT_TRUE(eval(function, {1, 0, 0})) << function;
    EXPECT_TRUE(eval(function, {0, 1, 0})) << function;
    EXPECT_FALSE(eval(function, {0, 0, 1})) << function;
  }
}

TEST(VerifyFunction, XorInBothOrders) {
  EXPECT_TRUE(eval("A^B", {1, 0, 0}));
  EXPECT_TRUE(eval("A^B", {0, 1, 0}));
  EXPECT_FALSE(eval("A^B", {1, 1, 0}));
  EXPECT_FALSE(eval("!(A^B)", {1, 0, 0}));
  EXPECT_FALSE(eval("!(A^B)", {0, 1, 0}));
}

TEST(VerifyFunction, ParenthesesAndPrecedence) {
  // AND binds tighter than OR, XOR tighter than AND
  EXPECT_TRUE(eval("A|B&C", {1, 0, 0}));
  EXPECT_FALSE(eval("(A|B)&C", {1, 0, 0}));
  EXPECT_TRUE(eval("A&B^C", {1, 1, 0}));
  EXPECT_FALSE(eval("A&B^C", {1, 1, 1}));
  EXPECT_TRUE(eval("(A&B)|(B&C)|(A&C)", {1, 0, 1}));
  EXPECT_FALSE(eval("(A&B)|(B&C)|(A&C)", {0, 0, 1}));
  EXPECT_TRUE(eval("!((A&B)|C)", {1, 0, 0}));
  EXPECT_TRUE(eval("A !B", {1, 0, 0}));
}

TEST(VerifyFunction, GarbledThrows) {
  for (const char* function : {"", "A&", "(A|B", "A|B)", "A#B", "Z", "!"})
    EXPECT_THROW(eval(function, {1, 0, 0}), Error) << function;
}

TEST(VerifyLiberty, ReadsGoodLibrary) {
  LibText text = parse_library(read_text(cases + "good.lib"), cases + "good.lib");
  EXPECT_EQ(text.section, "tt");
  ASSERT_TRUE(text.grid.has_value());
  EXPECT_EQ(text.grid->temps_c.size(), 9u);
  EXPECT_DOUBLE_EQ(text.grid->temps_c.front(), -40);
  EXPECT_DOUBLE_EQ(text.grid->temps_c.back(), 125);
  EXPECT_EQ(text.grid->vdds, (std::vector<double>{1.25, 1.4, 1.55, 1.7, 1.85, 2}));

  ASSERT_EQ(text.cells.size(), 2u);
  const LibCell& nand2 = text.cells[0];
  EXPECT_EQ(nand2.name, "sky130_fd_sc_hd__nand2_1");
  EXPECT_EQ(nand2.inputs(), (std::vector<std::string>{"A", "B"}));
  ASSERT_EQ(nand2.states.size(), 4u);
  EXPECT_EQ(nand2.states[2].when, "A&!B");
  EXPECT_EQ(nand2.states[2].levels, (std::vector<int>{1, 0}));
  EXPECT_DOUBLE_EQ(nand2.states[2].value, 3e-5);
  EXPECT_DOUBLE_EQ(nand2.cell_leakage, 2.5e-5);
  ASSERT_EQ(nand2.pins.size(), 3u);
  EXPECT_EQ(nand2.pins[2].function, "(!(A&B))");

  const LibCell& inv = text.cells[1];
  EXPECT_EQ(inv.states[1].levels, (std::vector<int>{0}));
  EXPECT_DOUBLE_EQ(inv.states[1].value, 2.2e-4);
}

TEST(VerifyLiberty, GarbledValueThrowsAtItsLine) {
  std::string file = cases + "bad_value.lib";
  int line = line_of(file, "3.0000O0e-05");
  ASSERT_GT(line, 0);
  std::string error = error_of(file);
  EXPECT_NE(error.find(file + ":" + std::to_string(line) + ":"), std::string::npos) << error;
}

TEST(VerifyLiberty, MissingRelatedPgPinThrowsAtItsGroup) {
  std::string file = cases + "no_pg_pin.lib";
  int when_line = line_of(file, "when : \"!A\";");
  ASSERT_GT(when_line, 0);
  std::string error = error_of(file);
  EXPECT_NE(error.find(file + ":" + std::to_string(when_line - 1) + ":"), std::string::npos) << error;
  EXPECT_NE(error.find("related_pg_pin"), std::string::npos) << error;
}

TEST(VerifyLiberty, DuplicateWhenThrowsAtTheSecond) {
  std::string file = cases + "duplicate_when.lib";
  int when_line = line_of(file, "when : \"B&!A\";");
  ASSERT_GT(when_line, 0);
  std::string error = error_of(file);
  EXPECT_NE(error.find(file + ":" + std::to_string(when_line - 1) + ":"), std::string::npos) << error;
  EXPECT_NE(error.find("repeats"), std::string::npos) << error;
}

TEST(VerifyLiberty, OtherPgPinThrows) {
  std::string text = read_text(cases + "good.lib");
  size_t at = text.find("related_pg_pin : \"VPWR\";");
  text.replace(at, 24, "related_pg_pin : \"VPB\";");
  EXPECT_THROW(parse_library(text, "other_pg_pin.lib"), Error);
}

TEST(VerifyLiberty, CellWithoutLeakageThrows) {
  std::string text =
      "library (\"x\") {\n  cell (\"c\") {\n    cell_leakage_power : 1;\n"
      "    pin (\"A\") { direction : \"input\"; }\n"
      "    pin (\"Y\") { direction : \"output\"; function : \"!A\"; }\n  }\n}\n";
  try {
    parse_library(text, "empty.lib");
    FAIL() << "a cell without leakage_power was accepted";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("empty.lib:2:"), std::string::npos) << error.what();
  }
}

TEST(VerifyLiberty, MissingStateThrows) {
  std::string text = read_text(cases + "good.lib");
  size_t begin = text.find("    leakage_power () {\n      when : \"A&B\";");
  size_t end = text.find("}\n", begin) + 2;
  text.erase(begin, end - begin);
  EXPECT_THROW(parse_library(text, "three_states.lib"), Error);
}

TEST(VerifyLiberty, GarbledSampleCommentThrows) {
  std::string text = read_text(cases + "good.lib");
  size_t at = text.find("1.25 1.4");
  text.replace(at, 8, "1.25 1.x");
  EXPECT_THROW(parse_library(text, "garbled_grid.lib"), Error);
}

TEST(VerifyLiberty, LibraryWithoutGridReadsAsUnknown) {
  std::string text = read_text(cases + "good.lib");
  for (const char* key : {"  /* omleak sample temps_c:", "  /* omleak sample vdds:"}) {
    size_t begin = text.find(key);
    text.erase(begin, text.find('\n', begin) + 1 - begin);
  }
  LibText library = parse_library(text, "no_grid.lib");
  EXPECT_FALSE(library.grid.has_value());
}
