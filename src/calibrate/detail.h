// Calibration and multiplier internals
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

namespace omleak::calibrate {

namespace fs = std::filesystem;

// Truth table of a Liberty boolean expression over `pins`; row r sets pin i to bit i of r
std::vector<bool> truth_table(const std::string& expression, const std::vector<std::string>& pins,
                              const std::string& file, int line);

// Liberty cells, leakage only
struct LeakageGroup {
  std::string when;
  double value = 0;           // leakage_power_unit
  int line = 0;
};

// For every `own` state, the index of the one `other` state with the same truth table.
// A state of either side without its partner, or two with one table, throws.
std::vector<size_t> match_states(const std::vector<LeakageGroup>& own, const std::vector<LeakageGroup>& other,
                                 const std::vector<std::string>& pins, const std::string& own_file,
                                 const std::string& other_file);

struct CellLeakage {
  std::string name;
  int line = 0;
  std::vector<std::string> inputs;      // pins with direction input, in file order
  std::vector<std::pair<std::string, std::string>> outputs;   // output pins and their functions
  std::vector<LeakageGroup> states;     // groups with a when
  std::vector<int> other_groups;        // lines of leakage_power groups without a when
  std::optional<double> cell_leakage;   // leakage_power_unit
  int cell_leakage_line = 0;
};

// Cells named in `wanted` that the file holds, or every cell when `wanted` is empty
std::map<std::string, CellLeakage> read_cells(const std::string& text, const std::string& file,
                                              const std::set<std::string>& wanted);

// match_states for two groups of one cell, which must name the same inputs and hold a state
std::vector<size_t> match_cells(const CellLeakage& own, const CellLeakage& other, const std::string& own_file,
                                const std::string& other_file);

// Ratios
double median(std::vector<double> values);

// Index of the ratio farthest from 1 on a log scale; the first of equals
size_t worst_ratio(const std::vector<double>& ratios);

// Pairs that `other` orders against `own`, counting only pairs whose two values differ by
// more than `min_difference` of the larger in both lists
struct PairCount {
  size_t counted = 0;
  size_t misranked = 0;
  std::vector<std::pair<size_t, size_t>> examples;   // misranked pairs, first few
};

PairCount misranked_pairs(const std::vector<double>& other, const std::vector<double>& own,
                          double min_difference);

// Switch-level view of a netlist
struct Device {
  std::string name;
  std::string drain, gate, source, body;
  std::string model;
  std::string parameters;     // w= l= ... as written
  bool pfet = false;
  int line = 0;
};

std::vector<Device> parse_devices(const std::string& subckt_text, const std::string& file, int first_line);

// Leakage paths of a state. Node levels start from the rails and the inputs and spread
// through devices that are on. A channel is a device that is off with one rail on each
// side; a junction is a device whose drain and source sit together at the rail away from
// its body. Empty when a device has a gate or a terminal at no rail, as in a stack of off
// devices.
struct LeakPaths {
  std::vector<size_t> channels;
  std::vector<size_t> junctions;
};

std::optional<LeakPaths> leak_paths(const std::vector<Device>& devices, const std::map<std::string, int>& known,
                                    const std::string& file);

// The kind of a device, by model and size
std::string device_kind(const Device& device);

// Kind of the same size in the twin threshold flavour, or empty when there is none
std::string twin_kind(const Device& device);

}  // namespace omleak::calibrate
