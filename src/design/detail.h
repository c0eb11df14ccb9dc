// Design leakage internals
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "calibrate/detail.h"

namespace omleak::design {

namespace fs = std::filesystem;

// Mapped netlist, one bit per net name ("a[1]", "carry_in", "_05_")
struct Instance {
  std::string cell;
  std::string name;
  std::vector<std::pair<std::string, std::string>> pins;   // pin, net or constant "1'b0" / "1'b1"
  int line = 0;
};

struct Netlist {
  std::string file;
  std::string top;
  std::vector<std::string> inputs;      // bits, in declaration order
  std::vector<std::string> outputs;     // bits
  std::vector<Instance> instances;
  std::map<std::string, std::string> alias;   // net -> net or constant it is assigned from
};

// Read the structural Verilog that Yosys writes; anything else fails with its line
Netlist parse_netlist(const std::string& text, const std::string& file);

// The net or constant that a net stands for once assigns are followed
std::string resolve(const Netlist& netlist, const std::string& net);

// Input vectors, one per line: NAME PORT=BITS ..., a bus written MSB first
struct Vector {
  std::string name;
  std::map<std::string, int> levels;    // by input bit
  int line = 0;
};

std::vector<Vector> read_vectors(const std::string& text, const std::string& file, const Netlist& netlist);

// Logic levels of every net, and the state of every instance, from the cells' functions
struct CellModel {
  std::vector<std::string> inputs;
  std::vector<std::pair<std::string, std::vector<bool>>> outputs;   // pin, truth table over inputs
  std::vector<std::vector<bool>> states;                            // truth table of each when
  std::vector<double> values_w;                                     // leakage of each state
};

std::map<std::string, CellModel> cell_models(const std::map<std::string, calibrate::CellLeakage>& cells,
                                             double unit_w, const std::string& file);

struct LogicResult {
  std::map<std::string, int> levels;    // every resolved net
  std::vector<size_t> states;           // per instance, index into its model's states
  double total_w = 0;                   // sum of the instances' written states
};

LogicResult simulate(const Netlist& netlist, const std::map<std::string, CellModel>& models, const Vector& vector);

// SPICE text of one mapped design: every instance with its own VPWR and VPB sources,
// VGND and VNB on node 0, and every input on its own source
struct DeckGroup {
  std::string prefix;                   // unique per (design, corner), such as d0
  std::string text;
  std::vector<std::string> supplies;    // per instance: its VPWR source, then its VPB source
  std::vector<std::string> inputs;      // source per input bit, in netlist order
  std::map<std::string, std::string> nodes;   // resolved net -> node
};

struct SubcktPorts {
  std::string name;
  std::vector<std::string> ports;
};

DeckGroup write_group(const Netlist& netlist, const std::map<std::string, SubcktPorts>& subckts,
                      const std::string& prefix);

// OpenSTA report_power output, per vector: the total leakage and each instance's leakage, in W
struct StaVector {
  std::string name;
  double total_w = 0;
  std::map<std::string, double> instances_w;
};

std::vector<StaVector> read_sta(const std::string& text, const std::string& file,
                                const std::vector<std::string>& vectors, const Netlist& netlist);

// ngspice log of one section: the "name = value" lines after each op marker, by op
struct Reading {
  double value = 0;
  int line = 0;
};

std::vector<std::map<std::string, Reading>> read_ops(const std::string& text, const std::string& file,
                                                     const std::vector<std::pair<std::string, double>>& ops);

// Comparison
double error_pct(double sta_w, double direct_w);
bool within_bound(double error_pct, double bound_pct);

// OpenSTA's total against the written-state sum, within 1e-5 of the sum
bool sums_agree(double sta_w, double sum_w);

// Index of the largest |first - second|; the first of equals
size_t largest_gap(const std::vector<double>& first, const std::vector<double>& second);

}  // namespace omleak::design
