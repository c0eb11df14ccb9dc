// Cell binding and state tests
#include <gtest/gtest.h>

#include <cstdlib>

#include "netlist/netlist.h"
#include "util/error.h"
#include "util/files.h"

using namespace omleak;

namespace {

const fs::path source_dir = OMLEAK_SOURCE_DIR;
const fs::path case_dir = source_dir / "tests/cases/netlist";

int marked_line(const fs::path& file) {
  std::vector<std::string> lines = split_lines(read_text(file));
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find("the error names this line") != std::string::npos) return static_cast<int>(i) + 1;
  return 0;
}

CellSpec nand2_spec(const std::string& name) {
  CellSpec spec;
  spec.name = name;
  spec.inputs = {"A", "B"};
  spec.outputs = {{"Y", "!(A&B)"}};
  return spec;
}

CellSpec nand4_spec() {
  CellSpec spec;
  spec.name = "omleak_nand4_1";
  spec.netlist = source_dir / "cells/omleak_nand4_1.spice";
  spec.inputs = {"A", "B", "C", "D"};
  spec.outputs = {{"Y", "!(A&B&C&D)"}};
  return spec;
}

// Expect bind_cell to fail at the .subckt line with a fragment
void expect_bind_error(const CellSpec& spec, const Subckt& subckt, const std::string& fragment) {
  std::string place = subckt.file.string() + ":" + std::to_string(subckt.line) + ": ";
  try {
    bind_cell(spec, subckt);
    ADD_FAILURE() << "no Error was thrown";
  } catch (const Error& error) {
    std::string message = error.what();
    EXPECT_EQ(message.rfind(place, 0), 0u) << message << "\nexpected it to start with " << place;
    EXPECT_NE(message.find(fragment), std::string::npos) << message << "\nexpected it to hold " << fragment;
  }
}

}  // namespace

TEST(NetlistCells, Nand2States) {
  std::vector<BoolExpr> functions = {BoolExpr::parse("!(A&B)")};
  std::vector<State> states = enumerate_states({"A", "B"}, {{"Y", "!(A&B)"}}, functions);
  ASSERT_EQ(states.size(), 4u);

  std::vector<std::string> whens = {"!A&!B", "!A&B", "A&!B", "A&B"};
  std::vector<std::vector<bool>> inputs = {{false, false}, {false, true}, {true, false}, {true, true}};
  std::vector<bool> outputs = {true, true, true, false};
  for (int index = 0; index < 4; ++index) {
    SCOPED_TRACE(index);
    EXPECT_EQ(states[index].index, index);
    EXPECT_EQ(states[index].when, whens[index]);
    EXPECT_EQ(states[index].inputs, inputs[index]);
    EXPECT_EQ(states[index].outputs, std::vector<bool>{outputs[index]});
  }
}

TEST(NetlistCells, FirstInputIsMostSignificant) {
  // An output that follows A alone tells A's bit from B's
  std::vector<BoolExpr> functions = {BoolExpr::parse("A&!B"), BoolExpr::parse("!A&B")};
  std::vector<State> states = enumerate_states({"A", "B"}, {{"X", "A&!B"}, {"Z", "!A&B"}}, functions);
  ASSERT_EQ(states.size(), 4u);
  EXPECT_EQ(states[1].outputs, (std::vector<bool>{false, true}));
  EXPECT_EQ(states[2].outputs, (std::vector<bool>{true, false}));
}

TEST(NetlistCells, Nand4StateOrder) {
  std::vector<BoolExpr> functions = {BoolExpr::parse("!(A&B&C&D)")};
  std::vector<State> states = enumerate_states({"A", "B", "C", "D"}, {{"Y", "!(A&B&C&D)"}}, functions);
  ASSERT_EQ(states.size(), 16u);
  EXPECT_EQ(states[0].when, "!A&!B&!C&!D");
  EXPECT_EQ(states[1].when, "!A&!B&!C&D");
  EXPECT_EQ(states[8].when, "A&!B&!C&!D");
  EXPECT_EQ(states[15].when, "A&B&C&D");
  for (int index = 0; index < 15; ++index) EXPECT_TRUE(states[index].outputs[0]) << index;
  EXPECT_FALSE(states[15].outputs[0]);
}

TEST(NetlistCells, FunctionCountMustMatchOutputs) {
  EXPECT_THROW(enumerate_states({"A"}, {{"Y", "!A"}}, {}), Error);
}

TEST(NetlistCells, BindsKitNand2) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  fs::path file = fs::path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

  CellSpec spec = nand2_spec("sky130_fd_sc_hd__nand2_1");
  spec.kit = true;
  Cell cell = bind_cell(spec, read_subckt(file, spec.name));
  std::vector<Role> roles = {Role::input, Role::input,  Role::ground, Role::pwell,
                             Role::nwell, Role::power, Role::output};
  EXPECT_EQ(cell.roles, roles);
  ASSERT_EQ(cell.states.size(), 4u);
  EXPECT_EQ(cell.states[1].when, "!A&B");
  EXPECT_EQ(cell.functions.size(), 1u);
}

TEST(NetlistCells, RoleNames) {
  EXPECT_STREQ(role_name(Role::input), "input");
  EXPECT_STREQ(role_name(Role::output), "output");
  EXPECT_STREQ(role_name(Role::power), "power");
  EXPECT_STREQ(role_name(Role::ground), "ground");
  EXPECT_STREQ(role_name(Role::nwell), "nwell");
  EXPECT_STREQ(role_name(Role::pwell), "pwell");
}

TEST(NetlistCells, BindsContinuedPorts) {
  Cell cell = bind_cell(nand2_spec("omleak_case_nand2"),
                        read_subckt(case_dir / "continuation.spice", "omleak_case_nand2"));
  EXPECT_EQ(cell.roles.size(), 7u);
  EXPECT_EQ(cell.roles.back(), Role::output);
}

TEST(NetlistCells, UnknownPortThrows) {
  fs::path file = case_dir / "unknown_port.spice";
  Subckt subckt = read_subckt(file, "omleak_case_nand2");
  EXPECT_EQ(subckt.line, marked_line(file));
  expect_bind_error(nand2_spec("omleak_case_nand2"), subckt, "port EN has no role");
}

TEST(NetlistCells, ContinuedUnknownPortThrows) {
  fs::path file = case_dir / "continuation_unknown_port.spice";
  Subckt subckt = read_subckt(file, "omleak_case_nand2");
  EXPECT_EQ(subckt.line, marked_line(file));
  expect_bind_error(nand2_spec("omleak_case_nand2"), subckt, "port VSUB has no role");
}

TEST(NetlistCells, MissingSupplyThrows) {
  fs::path file = case_dir / "missing_supply.spice";
  Subckt subckt = read_subckt(file, "omleak_case_nand2");
  EXPECT_EQ(subckt.line, marked_line(file));
  expect_bind_error(nand2_spec("omleak_case_nand2"), subckt, "pwell VNB is not a port");
}

TEST(NetlistCells, DuplicatePortThrows) {
  fs::path file = case_dir / "duplicate_port.spice";
  Subckt subckt = read_subckt(file, "omleak_case_nand2");
  EXPECT_EQ(subckt.line, marked_line(file));
  expect_bind_error(nand2_spec("omleak_case_nand2"), subckt, "port A appears twice");
}

TEST(NetlistCells, SpecPinNotAPortThrows) {
  Subckt subckt = read_subckt(source_dir / "cells/omleak_nand4_1.spice", "omleak_nand4_1");
  CellSpec spec = nand4_spec();
  spec.inputs.push_back("E");
  spec.outputs[0].function = "!(A&B&C&D&E)";
  expect_bind_error(spec, subckt, "input E is not a port");

  spec = nand4_spec();
  spec.outputs.push_back({"Z", "A"});
  expect_bind_error(spec, subckt, "output Z is not a port");
}

TEST(NetlistCells, FunctionOverNonInputThrows) {
  Subckt subckt = read_subckt(source_dir / "cells/omleak_nand4_1.spice", "omleak_nand4_1");
  CellSpec spec = nand4_spec();
  spec.outputs[0].function = "!(A&B&C&E)";
  expect_bind_error(spec, subckt, "uses E, which is not an input");

  spec.outputs[0].function = "!(A&B&C&Y)";
  expect_bind_error(spec, subckt, "uses Y, which is not an input");

  spec.outputs[0].function = "!(A&B&C&";
  expect_bind_error(spec, subckt, "output Y: function");
}

TEST(NetlistCells, PinNamedAsSupplyThrows) {
  Subckt subckt = read_subckt(source_dir / "cells/omleak_nand4_1.spice", "omleak_nand4_1");
  CellSpec spec = nand4_spec();
  spec.inputs[3] = "VPWR";
  spec.outputs[0].function = "!(A&B&C&VPWR)";
  expect_bind_error(spec, subckt, "input VPWR clashes");
}

TEST(NetlistCells, LoadsLibraryCells) {
  const char* root = std::getenv("PDK_ROOT");
  ASSERT_TRUE(root && *root) << "PDK_ROOT is not set";
  Config config = load_config(source_dir / "config/library.toml", source_dir);
  std::vector<Cell> cells = load_cells(config, true);
  ASSERT_EQ(cells.size(), 9u);

  EXPECT_EQ(cells[0].spec.name, "sky130_fd_sc_hd__inv_1");
  EXPECT_TRUE(cells[0].subckt.gate_nets.empty());
  EXPECT_EQ(cells[0].subckt.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  EXPECT_EQ(cells[0].states.size(), 2u);
  EXPECT_EQ(cells[0].states[0].outputs, std::vector<bool>{true});

  EXPECT_EQ(cells[1].spec.name, "sky130_fd_sc_hd__buf_1");
  EXPECT_EQ(cells[1].subckt.ports.back(), "X");
  EXPECT_EQ(cells[1].subckt.gate_nets, std::vector<std::string>{"a_27_47#"});
  EXPECT_EQ(cells[1].states[0].outputs, std::vector<bool>{false});

  EXPECT_EQ(cells[2].spec.name, "sky130_fd_sc_hd__nand2_1");
  ASSERT_EQ(cells[2].states.size(), 4u);
  EXPECT_EQ(cells[2].states[3].when, "A&B");
  EXPECT_EQ(cells[2].states[3].outputs, std::vector<bool>{false});

  EXPECT_EQ(cells[3].spec.name, "omleak_nand4_1");
  EXPECT_EQ(cells[3].subckt.file, source_dir / "cells/omleak_nand4_1.spice");
  EXPECT_EQ(cells[3].states.size(), 16u);
  EXPECT_TRUE(cells[3].subckt.gate_nets.empty());

  // Check the team's other cells and the nets between their stages
  const std::vector<std::tuple<std::string, size_t, std::vector<std::string>>> own = {
      {"omleak_nand4_4", 16, {}},
      {"omleak_aoi221_1", 32, {}},
      {"omleak_maj3_1", 8, {"xb"}},
      {"omleak_xnor2_1", 4, {"nb"}},
      {"omleak_mux2t_1", 8, {"sb"}}};
  for (size_t i = 0; i < own.size(); ++i) {
    const Cell& cell = cells[4 + i];
    EXPECT_EQ(cell.spec.name, std::get<0>(own[i]));
    EXPECT_EQ(cell.states.size(), std::get<1>(own[i])) << cell.spec.name;
    EXPECT_EQ(cell.subckt.gate_nets, std::get<2>(own[i])) << cell.spec.name;
  }
}

TEST(NetlistSubckt, FindsInternalGateNets) {
  Subckt subckt = read_subckt(case_dir / "gate_nets.spice", "two_stage");
  EXPECT_EQ(subckt.gate_nets, std::vector<std::string>{"mid"});
}
