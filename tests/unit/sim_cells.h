// Cells for the sim tests
#pragma once

#include <string>
#include <vector>

#include "netlist/netlist.h"

namespace omleak {

// Make an inverter shaped like the kit's inv_1 (ports A VGND VNB VPB VPWR Y)
inline Cell inverter_cell(const std::string& name = "sky130_fd_sc_hd__inv_1") {
  Cell cell;
  cell.spec.name = name;
  cell.spec.kit = true;
  cell.spec.inputs = {"A"};
  cell.spec.outputs = {{"Y", "!A"}};
  cell.subckt.name = name;
  cell.subckt.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.subckt.file = "inverter.spice";
  cell.subckt.line = 1;
  cell.subckt.transistors = 2;
  cell.roles = {Role::input, Role::ground, Role::pwell, Role::nwell, Role::power, Role::output};
  cell.states = {{0, {false}, {true}, "!A"}, {1, {true}, {false}, "A"}};
  return cell;
}

// Make a two-input NAND with the kit's port order (A B VGND VNB VPB VPWR Y)
inline Cell nand_cell() {
  Cell cell;
  cell.spec.name = "nand2_test";
  cell.spec.inputs = {"A", "B"};
  cell.spec.outputs = {{"Y", "!(A&B)"}};
  cell.subckt.name = "nand2_test";
  cell.subckt.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"};
  cell.subckt.file = "nand2.spice";
  cell.subckt.line = 1;
  cell.subckt.transistors = 4;
  cell.roles = {Role::input, Role::input, Role::ground, Role::pwell, Role::nwell, Role::power, Role::output};
  cell.states = {{0, {false, false}, {true}, "!A&!B"},
                 {1, {false, true}, {true}, "!A&B"},
                 {2, {true, false}, {true}, "A&!B"},
                 {3, {true, true}, {false}, "A&B"}};
  return cell;
}

}  // namespace omleak
