// Verify internals
#pragma once

#include <cstddef>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "models/bins.h"
#include "util/hash.h"

namespace omleak::verify {

namespace fs = std::filesystem;

// Configuration
struct ConfigCorner {
  std::string name;
  double vdd = 0;             // V
  double temp = 0;            // C
  std::string section;
};

struct ConfigSection {
  std::string name;
  std::string lib;            // .lib entry of the combined models
  std::string surrogate;      // the section whose surrogate it takes, or empty
};

struct ConfigCell {
  std::string name;
  bool kit = false;
  fs::path netlist;           // own cells, absolute
  fs::path extracted;         // the view its values were written from, absolute, when it has a layout
};

struct VerifyConfig {
  fs::path file;
  std::string library_name = "omleak";   // libraries are NAME__CORNER
  fs::path models;
  fs::path cells_spice;
  std::string kit_liberty;    // shipped Liberty, {corner} standing for the corner's name
  std::string ngspice = "ngspice";
  double gmin = 0;            // S
  std::vector<ConfigSection> sections;
  std::vector<ConfigCorner> corners;
  std::vector<ConfigCell> cells;

  const ConfigCorner* corner(const std::string& name) const;
  const ConfigSection* section(const std::string& name) const;
  const ConfigCell* cell(const std::string& name) const;
  // The section whose surrogate a section's corners take: its own, or the one it names
  const std::string& surrogate_of(const std::string& section) const;
};

// Read config/library.toml; relative netlist paths start at root
VerifyConfig read_config(const fs::path& file, const fs::path& root);

// Bounds
struct CellClass {
  std::string name;
  double absolute_fw = 0;
};

struct Spec {
  fs::path file;
  double relative_pct = 0;
  double characterised_low = 0, characterised_high = 0;   // C
  std::map<std::string, CellClass> class_of;                // by cell name
};

Spec read_spec(const fs::path& file);

// Liberty cells
struct LibPin {
  std::string name;
  std::string direction;      // input or output
  std::string function;       // outputs only
  int line = 0;
};

struct LibState {
  std::string when;
  std::vector<int> levels;    // one per input, in pin order
  double value = 0;           // leakage_power_unit
  int line = 0;
};

struct LibCell {
  std::string name;
  int line = 0;
  std::vector<LibPin> pins;
  std::vector<LibState> states;
  double cell_leakage = 0;    // leakage_power_unit
  int cell_leakage_line = 0;

  std::vector<std::string> inputs() const;
};

struct SampleGrid {
  std::vector<double> temps_c;
  std::vector<double> vdds;
};

struct LibText {
  std::string file;
  std::string section;                // from the omleak section comment, if any
  std::optional<SampleGrid> grid;     // from the omleak sample comments
  std::vector<LibCell> cells;
};

// Parse the cell groups and the library comments ahead of the first cell
LibText parse_library(const std::string& text, const std::string& file);

// Input levels of a `when` minterm such as "!A&B"
std::vector<int> parse_when(const std::string& when, const std::vector<std::string>& inputs,
                            const std::string& file, int line);

// Value of a Liberty function for the given input levels
bool evaluate_function(const std::string& function, const std::vector<std::string>& inputs,
                       const std::vector<int>& levels, const std::string& file, int line);

// Comparison
struct Comparison {
  double liberty_w = 0;
  double direct_w = 0;
  double error_w = 0;
  double error_pct = 0;
  double allowed_w = 0;
  bool within = false;
};

Comparison compare_point(double liberty_w, double direct_w, double relative_pct,
                         double absolute_fw);

// Index of the point with the largest error relative to its allowed error
std::size_t worst_index(const std::vector<Comparison>& points);

// cell_leakage_power against the mean of the written states, within 1e-6 relative
bool mean_matches(double cell_leakage, const std::vector<double>& values);

struct GridPosition {
  std::string text;           // "off-grid both, last interval (T)", "unknown", ...
  bool held_out = false;      // false on a sample point or without a grid
};

GridPosition grid_position(const std::optional<SampleGrid>& grid, double temp_c, double vdd);

// Range points: one in each cell of a section's first-pass sample grid, a third of the way across it
struct RangePlace {
  std::string name;
  double temp_c = 0;
  double vdd = 0;
  size_t temp_cell = 0;       // from the coldest
  size_t vdd_cell = 0;        // from the lowest
};

// The places a third of the way across each cell in 1/T and in VDD, by temperature cell, then voltage cell; on a
// grid of one voltage, on that voltage
std::vector<RangePlace> third_points(const SampleGrid& grid);

struct RangeRow {
  std::string point;
  double temp_c = 0, vdd = 0;
  std::string cell, when;
  double power_w = 0;         // the surrogate's prediction, as written
  int line = 0;
};

struct RangeFile {
  fs::path file;
  std::string section;
  SampleGrid grid;                    // the first pass's
  std::vector<RangePlace> points;     // in order of first use
  std::vector<RangeRow> rows;
};

// Read a range file. A missing file, a garbled line, a point off the third of a cell, a cell of the grid
// without a point and a state given twice at a point throw with file and line.
RangeFile read_range_file(const fs::path& file);

// Throw unless the range's section owns a surrogate and its grid spans the characterised temperatures and
// every corner that the surrogate serves
void check_range_covers(const RangeFile& range, const VerifyConfig& config, const Spec& spec);

// Decks
struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::string text;           // .subckt to .ends
  int line = 0;
};

// Find a .subckt by name (case-insensitive) in netlist text
Subckt find_subckt(const std::string& text, const std::string& name, const std::string& file);

struct SourceProbe {
  std::string name;           // voltage source, lower case
  std::string node;
  bool high = false;          // at VDD, else at 0 V
};

struct OutputProbe {
  std::string pin;
  std::string node;
  bool high = false;          // rail that the function gives
};

struct Probe {
  std::string cell;
  std::string when;
  std::vector<int> levels;
  std::string instance;       // SPICE text of the instance and its sources
  std::vector<SourceProbe> sources;
  std::vector<OutputProbe> outputs;
};

// One instance of a cell in one state, numbered `index`, with its own sources
Probe make_probe(int index, const LibCell& cell, const LibState& state, const Subckt& subckt,
                 const std::string& file);

struct CornerRun {
  std::string name;
  double vdd = 0;
  double temp = 0;
};

struct DeckInput {
  fs::path models;
  std::string lib_entry;
  std::vector<std::string> netlists;  // subckt text or .include lines
  std::vector<Probe> probes;
  std::vector<CornerRun> corners;
  double gmin = 0;
};

// Point the input at a copy of its models cut to the sizes of its netlists and probes, written
// under `copies`
ModelCopy use_model_copy(DeckInput& input, const std::string& deck_name, const fs::path& copies);

// Fill the deck template's placeholders
std::string build_deck(const std::string& deck_template, const std::string& template_file,
                       const DeckInput& input);

// Power in W of every probe at every corner, indexed [corner][probe]
std::vector<std::vector<double>> read_log(const std::string& text, const std::string& log_file,
                                          const std::vector<CornerRun>& corners,
                                          const std::vector<Probe>& probes);

// Direct-value store
struct StoredValue {
  std::string key;            // of the cell at the corner
  std::string corner;
  std::string when;
  double power_w = 0;         // W
  int line = 0;               // in its store file
};

// The shipped models that a verify deck of the section stands for: the copy it loads holds the
// shipped cards that its sizes use, which omleak bins holds against the shipped files
std::string models_key(const VerifyConfig& config, const ConfigSection& section);

// What every cell of a section's verify deck shares: models, gmin, ngspice and the deck template
Fingerprint deck_inputs(const VerifyConfig& config, const ConfigSection& section, const std::string& deck_template);

// Key of one cell at each corner, over the deck inputs, the netlist text that the deck includes for
// the cell and its probes. The states are numbered from 1 in the order of their levels, so that a
// key holds wherever the cell sits in the deck and in whatever order its library lists its states.
std::vector<std::string> direct_keys(const Fingerprint& inputs, const std::string& netlist, const LibCell& cell,
                                     const Subckt& subckt, const std::vector<CornerRun>& corners,
                                     const std::string& file);

// Rows of one cell's store file. A missing file holds none, and a garbled, truncated or unparsable
// one throws with file and line.
std::vector<StoredValue> read_store(const fs::path& file);

std::string format_store(const std::vector<StoredValue>& rows);

}  // namespace omleak::verify
