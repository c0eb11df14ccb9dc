// Extraction report internals
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "calibrate/detail.h"
#include "verify/detail.h"

namespace omleak::viewratios {

namespace fs = std::filesystem;

// States of a cell: every input combination, the first input as the most significant bit
struct State {
  std::string when;           // !A&B
  std::vector<int> levels;    // one per input, in pin order
};

std::vector<State> cell_states(const std::vector<std::string>& inputs);

// One row of build/report/predictions.tsv
struct Prediction {
  std::string corner, cell, when;
  double power_w = 0;
  bool extrapolated = false;
  bool floor = false;
  int line = 0;
};

// Read the predictions. The header names the columns corner, cell, when, power_w, position and
// level in any order. A row is refused with its line when a field is missing or garbled, when its
// level disagrees with power_w against `floor_w`, or when it repeats a row.
std::vector<Prediction> read_predictions(const std::string& text, const std::string& file, double floor_w);

// Suffix of the netlist of record's rows
inline const std::string record_suffix = "__record";

struct RatioPoint {
  std::string corner;
  double extracted_w = 0, record_w = 0;
  bool floor = false;         // either view at the floor
  bool extrapolated = false;  // either view
  double ratio = 0;           // extracted over record, when neither is at the floor
};

struct StateRatios {
  State state;
  std::vector<RatioPoint> points;          // in corner order
  std::optional<size_t> least, greatest;   // first of equals; empty when every point is at the floor
};

// Ratio of CELL over CELL__record at every corner and state. A missing row throws naming the file.
std::vector<StateRatios> cell_ratios(const std::vector<Prediction>& rows, const std::string& file,
                                     const std::string& cell, const std::vector<std::string>& inputs,
                                     const std::vector<std::string>& corners);

// Transistors of `.subckt CELL` in a netlist. Capacitors are dropped, because they carry no DC
// current, and a resistor is refused, because a DC view has its resistors shorted.
struct View {
  std::string file;
  std::string subckt;
  std::vector<calibrate::Device> devices;
};

View read_view(const std::string& text, const std::string& file, const std::string& cell);

// Devices that carry a state's leakage. A channel is an off device with one rail on each side, a
// junction is a device with drain and source at the rail away from its body, and a stack is every
// device joined through nodes that no on device ties to a rail, when the stack reaches both rails.
struct Group {
  std::string role;                 // channel, junction or stack
  std::vector<size_t> devices;      // indices into the view's devices
};

struct StateDevices {
  std::map<std::string, int> levels;   // node levels after spreading through on devices
  std::vector<Group> groups;
};

// Levels of the supplies and inputs in one state
std::map<std::string, int> known_levels(const std::vector<std::string>& inputs, const std::vector<int>& levels);

StateDevices leak_groups(const std::vector<calibrate::Device>& devices, const std::map<std::string, int>& known,
                         const std::string& file);

// Devices of a group, named as the view names them: "X2 X3 stack"
std::string group_text(const View& view, const Group& group);

// One group alone, with a high and a low source of its own and the same device lines
verify::Probe group_probe(size_t index, const std::string& label, const View& view, const StateDevices& state,
                          const Group& group);

// Every corner of one model section, solved in turn over one model load
struct SectionRun {
  std::string name;
  std::string lib_entry;
  std::vector<verify::CornerRun> corners;
};

struct DeviceSetup {
  fs::path models;
  std::string ngspice = "ngspice";
  double gmin = 0;
  fs::path deck_template;       // decks/extraction.sp
  fs::path folder;              // one subfolder per section
  fs::path copies;              // model copies
  std::vector<SectionRun> sections;
  int workers = 1;
};

// Power in W of every probe at every corner of the setup, by corner name
std::map<std::string, std::vector<double>> simulate_probes(const std::vector<verify::Probe>& probes,
                                                           const DeviceSetup& setup);

// Both views of a cell and the groups of every state
struct CellDevices {
  std::string cell;
  std::vector<std::string> inputs;
  std::vector<State> states;
  View record, extracted;
  std::vector<StateDevices> record_groups, extracted_groups;   // per state
};

CellDevices cell_devices(const std::string& cell, const std::vector<std::string>& inputs, View record,
                         View extracted);

// Device sums of one state at one corner, with the power of each group
struct DeviceSum {
  double record_w = 0, extracted_w = 0;
  std::vector<double> record_groups_w, extracted_groups_w;
  double estimate() const { return extracted_w / record_w; }
  bool at_floor(double floor_w) const { return record_w < floor_w || extracted_w < floor_w; }
};

// Device sums [cell][state] by corner name
std::vector<std::vector<std::map<std::string, DeviceSum>>> device_sums(const std::vector<CellDevices>& cells,
                                                                      const DeviceSetup& setup);

// Cell ratio over the device estimate at every corner where neither is at the floor
struct Agreement {
  std::vector<double> quotients;            // alongside the compared corners
  std::vector<std::string> corners;
  size_t floor = 0;                         // corners whose cell ratio is at the floor
  std::vector<std::string> device_floor;    // corners with a cell ratio whose device sum is at the floor
  std::vector<std::string> outside;         // corners outside a factor of 2
  bool holds() const { return !quotients.empty() && outside.empty() && device_floor.empty(); }
};

Agreement agreement(const StateRatios& ratios, const std::map<std::string, DeviceSum>& sums, double floor_w);

}  // namespace omleak::viewratios
