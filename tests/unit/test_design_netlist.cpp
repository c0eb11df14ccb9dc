// Mapped netlists, vectors and the deck writer of the design check
#include <gtest/gtest.h>

#include <string>

#include "design/detail.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;
using namespace omleak::design;

namespace {

const std::string cases = std::string(OMLEAK_SOURCE_DIR) + "/tests/cases/design/";

Netlist two_cells() { return parse_netlist(read_text(cases + "two_cells.v"), cases + "two_cells.v"); }

std::string vectors_error(const std::string& name) {
  try {
    read_vectors(read_text(cases + name), cases + name, two_cells());
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

std::string netlist_error(const std::string& text) {
  try {
    parse_netlist(text, "bad.v");
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

const std::map<std::string, SubcktPorts> subckts = {
    {"sky130_fd_sc_hd__nand2_1", {"sky130_fd_sc_hd__nand2_1", {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}}},
    {"sky130_fd_sc_hd__inv_1", {"sky130_fd_sc_hd__inv_1", {"A", "VGND", "VNB", "VPB", "VPWR", "Y"}}},
};

}  // namespace

TEST(DesignNetlist, ReadsTheMappedNetlist) {
  Netlist netlist = two_cells();
  EXPECT_EQ(netlist.top, "two_cells");
  EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"a", "b"}));
  EXPECT_EQ(netlist.outputs, (std::vector<std::string>{"y"}));
  ASSERT_EQ(netlist.instances.size(), 2u);
  EXPECT_EQ(netlist.instances[1].cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(netlist.instances[1].pins[0], (std::pair<std::string, std::string>{"A", "n"}));
}

TEST(DesignNetlist, BusesAssignsAndConstants) {
  Netlist netlist = parse_netlist(
      "module m (a, y, z);\n input [1:0] a;\n output [1:0] y;\n output z;\n wire w;\n"
      " sky130_fd_sc_hd__inv_1 u (.A(a[1]), .Y(w));\n assign y = {w, a[0]};\n assign z = 1'b0;\nendmodule\n",
      "m.v");
  EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"a[1]", "a[0]"}));
  EXPECT_EQ(resolve(netlist, "y[1]"), "w");
  EXPECT_EQ(resolve(netlist, "y[0]"), "a[0]");
  EXPECT_EQ(resolve(netlist, "z"), "1'b0");
}

TEST(DesignNetlist, GarbledNetlistsFailWithTheirLine) {
  EXPECT_NE(netlist_error("module m (a);\n input a;\n inv u (.A(b));\nendmodule\n").find("bad.v:3"), std::string::npos);
  EXPECT_NE(netlist_error("module m (a);\n input a;\n inv u (.A(a))\nendmodule\n").find("bad.v:4"), std::string::npos);
  EXPECT_NE(netlist_error("module m (a);\n input a;\n").find("bad.v:"), std::string::npos);
  EXPECT_NE(netlist_error("module m (a);\n input [1:0] a;\n inv u (.A(a));\nendmodule\n").find("2 bits"), std::string::npos);
  EXPECT_NE(netlist_error("module m (a);\n (* keep *) input a;\nendmodule\n").find("-noattr"), std::string::npos);
}

TEST(DesignNetlist, VectorsSetEveryInputOnce) {
  std::vector<Vector> vectors = read_vectors(read_text(cases + "two_cells.vectors"), "two_cells.vectors", two_cells());
  ASSERT_EQ(vectors.size(), 2u);
  EXPECT_EQ(vectors[1].name, "b_only");
  EXPECT_EQ(vectors[1].levels.at("a"), 0);
  EXPECT_EQ(vectors[1].levels.at("b"), 1);
}

TEST(DesignNetlist, VectorWithMissingOrExtraInputFails) {
  EXPECT_NE(vectors_error("missing_input.vectors").find("missing_input.vectors:2: vector both leaves out b"),
            std::string::npos)
      << vectors_error("missing_input.vectors");
  EXPECT_NE(vectors_error("extra_input.vectors").find("extra_input.vectors:2: vector both sets c"), std::string::npos)
      << vectors_error("extra_input.vectors");
  EXPECT_NE(vectors_error("garbled_level.vectors").find("garbled_level.vectors:2:"), std::string::npos)
      << vectors_error("garbled_level.vectors");
  EXPECT_NE(vectors_error("no_such.vectors").find("no_such.vectors"), std::string::npos);
}

TEST(DesignNetlist, DeckOfTwoInstances) {
  DeckGroup group = write_group(two_cells(), subckts, "d0");
  std::vector<std::string> lines = split_lines(group.text);

  // Inputs take the first nodes, the inner net the next one, the output the last
  EXPECT_EQ(group.nodes.at("a"), "d0_n0");
  EXPECT_EQ(group.nodes.at("b"), "d0_n1");
  EXPECT_EQ(group.nodes.at("n"), "d0_n2");
  EXPECT_EQ(group.nodes.at("y"), "d0_n3");

  // Each instance in its subckt's port order, with its own VPWR and VPB sources
  auto has = [&](const std::string& line) { return std::find(lines.begin(), lines.end(), line) != lines.end(); };
  EXPECT_TRUE(has("xd0_0 d0_n0 d0_n1 0 0 d0_0_pb d0_0_pwr d0_n2 sky130_fd_sc_hd__nand2_1")) << group.text;
  EXPECT_TRUE(has("xd0_1 d0_n2 0 0 d0_1_pb d0_1_pwr d0_n3 sky130_fd_sc_hd__inv_1")) << group.text;
  EXPECT_TRUE(has("vd0_0_pwr d0_0_pwr 0 DC {vdd}"));
  EXPECT_TRUE(has("vd0_1_pb d0_1_pb 0 DC {vdd}"));
  EXPECT_TRUE(has("vd0_in0 d0_n0 0 DC 0"));
  EXPECT_TRUE(has("vd0_in1 d0_n1 0 DC 0"));
  EXPECT_EQ(group.supplies, (std::vector<std::string>{"vd0_0_pwr", "vd0_0_pb", "vd0_1_pwr", "vd0_1_pb"}));
  EXPECT_EQ(group.inputs, (std::vector<std::string>{"vd0_in0", "vd0_in1"}));
}

TEST(DesignNetlist, UnknownCellFailsWithItsName) {
  Netlist netlist = parse_netlist(read_text(cases + "unknown_cell.v"), "unknown_cell.v");
  try {
    write_group(netlist, subckts, "d0");
    ADD_FAILURE() << "a cell without a netlist was written";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("unknown_cell.v:12: cell nokit_inv_1 of instance u2"), std::string::npos)
        << error.what();
  }
}
