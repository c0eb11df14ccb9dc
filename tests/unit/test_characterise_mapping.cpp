// Cells that a written corner must keep for mapping
#include <gtest/gtest.h>

#include <iostream>

#include "characterise.h"
#include "sim_cells.h"

using namespace omleak;

namespace {

// Make a one-input cell of the given output column, named as a library team may name it
Cell one_input_cell(const std::string& name, bool low, bool high) {
  Cell cell = inverter_cell(name);
  cell.spec.outputs = {{"Y", low ? "!A" : "A"}};
  cell.states[0].outputs = {low};
  cell.states[1].outputs = {high};
  return cell;
}

Cell named_nand(const std::string& name) {
  Cell cell = nand_cell();
  cell.spec.name = name;
  return cell;
}

}  // namespace

TEST(MappingGaps, CellsAreFoundByFunctionNotName) {
  std::vector<Cell> cells = {one_input_cell("row_inv", true, false), one_input_cell("row_buf", false, true),
                             named_nand("row_nand")};
  std::cout << "keep all three cells of another row\n";
  EXPECT_EQ(mapping_gaps(cells, {"row_inv", "row_buf", "row_nand"}), "");

  std::cout << "lose the buffer, then the inverter\n";
  EXPECT_EQ(mapping_gaps(cells, {"row_inv", "row_nand"}), "row_buf");
  EXPECT_EQ(mapping_gaps(cells, {"row_buf", "row_nand"}), "row_inv");
  EXPECT_EQ(mapping_gaps(cells, {}), "row_inv, row_buf, row_nand");
}

TEST(MappingGaps, AnyCellOfAFunctionServes) {
  std::vector<Cell> cells = {one_input_cell("inv_a", true, false), one_input_cell("inv_b", true, false),
                             one_input_cell("buf", false, true), named_nand("nand")};
  std::cout << "keep either of two inverters\n";
  EXPECT_EQ(mapping_gaps(cells, {"inv_a", "buf", "nand"}), "");
  EXPECT_EQ(mapping_gaps(cells, {"inv_b", "buf", "nand"}), "");
  EXPECT_EQ(mapping_gaps(cells, {"buf", "nand"}), "inv_a, inv_b");
}

TEST(MappingGaps, TwinsAndOtherFunctionsDoNotCount) {
  Cell twin = one_input_cell("buf__record", false, true);
  twin.spec.twin_of = "buf";
  Cell nor = named_nand("nor");
  nor.states[1].outputs = {false};
  nor.states[2].outputs = {false};
  nor.states[3].outputs = {false};
  std::vector<Cell> cells = {one_input_cell("inv", true, false), twin, nor};
  std::cout << "a record twin of a buffer and a NOR2 keep nothing mappable\n";
  EXPECT_EQ(mapping_gaps(cells, {"inv", "buf__record", "nor"}), "a buffer, a NAND2");
}
