// Cell netlists, states and functions
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "corners/config.h"

namespace omleak {

struct Subckt {
  std::string name;
  std::vector<std::string> ports;     // in the order of the .subckt line
  std::filesystem::path file;
  int line = 0;                       // of the .subckt line
  std::vector<std::string> gate_nets; // internal nets that drive a transistor gate, lower case
  int transistors = 0;                // transistor statements
};

// Find `.subckt NAME` (case-insensitive keyword, continuation lines joined).
// A missing file, a missing subckt or a subckt with no .ends throws an Error with file and line.
// A transistor is an M line, or an X line of four nodes whose model names an nfet or a pfet.
Subckt read_subckt(const std::filesystem::path& file, const std::string& name);

enum class Role { input, output, power, ground, nwell, pwell };

// Role of a port by name: VPWR power, VGND ground, VPB nwell, VNB pwell, else by the cell's spec
const char* role_name(Role role);

// Liberty boolean function: ! ' & * | + ^ ( ) and juxtaposition as AND; 0 and 1
class BoolExpr {
 public:
  static BoolExpr parse(const std::string& text);   // throws Error on a syntax error
  bool eval(const std::map<std::string, bool>& values) const;  // throws on an unknown variable
  std::vector<std::string> variables() const;       // sorted, unique
  struct Node;
 private:
  std::shared_ptr<const Node> root_;
};

struct State {
  int index = 0;                      // minterm: first input is the most significant bit
  std::vector<bool> inputs;           // in pin order
  std::vector<bool> outputs;          // by the function, in output order
  std::string when;                   // "!A&B"
};

struct Cell {
  CellSpec spec;
  Subckt subckt;
  std::vector<Role> roles;            // one per subckt port
  std::vector<BoolExpr> functions;    // one per output
  std::vector<State> states;          // 2^inputs, in minterm order
};

// Bind a spec to its netlist: every port must have a role, every spec pin must be a port,
// and every function may use only the cell's inputs. Errors name the netlist file and line.
Cell bind_cell(const CellSpec& spec, const Subckt& subckt);

// Every minterm of the inputs, in order, with full `when` strings
std::vector<State> enumerate_states(const std::vector<std::string>& inputs,
                                    const std::vector<OutputPin>& outputs,
                                    const std::vector<BoolExpr>& functions);

// Cell whose class bounds a cell: its own, or for a record twin the cell it is the twin of
const std::string& class_cell(const CellSpec& spec);

// Netlist of record of a cell with a layout, renamed CELL__record, as extract writes it
std::filesystem::path record_copy(const Config& config, const CellSpec& spec);

// Load every cell of the configuration (kit cells from the kit's SPICE). A cell with a layout is
// read from its extracted view and followed by its record twin, or with record_only, read from its
// netlist of record as if it had no layout. A missing extracted view throws.
std::vector<Cell> load_cells(const Config& config, bool record_only = false);

}  // namespace omleak
