// SPICE statements and templates
#include <gtest/gtest.h>

#include <iostream>
#include <unistd.h>

#include "util/error.h"
#include "util/files.h"
#include "util/spice.h"

using namespace omleak;

TEST(SpiceStatements, JoinsContinuationsAndDropsComments) {
  std::cout << "read a netlist with comments and a continuation\n";
  fs::path file = fs::path(OMLEAK_BINARY_DIR) / ("spice_statements_" + std::to_string(::getpid()) + ".spice");
  write_atomic(file,
               "* title\n"
               ".subckt c A Y\n"
               "X0 Y A 0 0 nfet w = 1 $ a comment\n"
               "+ l=0.15\n"
               "\n"
               "C0 A Y 1f ; another\n"
               ".ends\n");
  int last = 0;
  std::vector<Statement> statements = read_statements(file, &last);
  EXPECT_EQ(last, 7);
  ASSERT_EQ(statements.size(), 4u);
  EXPECT_EQ(statements[1].line, 3);
  EXPECT_EQ(statement_words(statements[1].text),
            (std::vector<std::string>{"X0", "Y", "A", "0", "0", "nfet", "w=1", "l=0.15"}));
  EXPECT_EQ(statements[2].text, "C0 A Y 1f");

  // A continuation with nothing before it fails at its line
  write_atomic(file, "* title\n+ l=0.15\n");
  try {
    read_statements(file);
    ADD_FAILURE() << "a lone continuation was read";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()).rfind(file.string() + ":2:", 0), 0u) << error.what();
  }
  fs::remove(file);
}

TEST(SpiceTemplate, FillsKeysAndRefusesAMissingOne) {
  EXPECT_EQ(fill_template("load {layout}\nset x {unknown}\n", {{"layout", "a.mag"}}, "extract.tcl"),
            "load a.mag\nset x {unknown}\n");
  try {
    fill_template("load {layout}\n", {{"layout", "a.mag"}, {"corner", "tt"}}, "extract.tcl");
    ADD_FAILURE() << "a template without {corner} was filled";
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), "extract.tcl: the template has no {corner}");
  }
}
