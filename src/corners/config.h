// Library configuration
#pragma once

#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace omleak {

struct Corner {
  std::string name;        // tt_025C_1v80
  std::string process;     // tt ss ff sf fs
  double vdd = 0;          // V
  double temp = 0;         // C
  std::string res;         // "", "high" or "low"
  std::string cap;
  std::string section;     // model section that simulates it: tt, hh, ll, ...
};

struct Section {
  std::string name;        // tt
  std::string lib_entry;   // .lib entry of the combined models
  std::string surrogate;   // section whose surrogate it takes, or empty for its own
  bool build = false;      // characterised by this configuration
};

struct OutputPin {
  std::string pin;
  std::string function;    // Liberty syntax
};

struct CellSpec {
  std::string name;
  bool kit = false;                      // read from the kit's SPICE
  std::filesystem::path netlist;         // own cells: netlist of record
  std::filesystem::path verilog;         // own cells
  std::vector<std::string> inputs;       // pin order of the `when` strings
  std::vector<OutputPin> outputs;
  std::optional<double> area_um2;        // own cells: estimate until a layout exists
  std::filesystem::path layout;          // Magic view or GDS library holding the cell, or empty
  std::filesystem::path extracted;       // DC view that `omleak extract` writes from the layout
  int line = 0;                          // of the [[cell]] table
  int layout_line = 0;
  std::string twin_of;                   // a record twin: the netlist of record of this cell, placed
                                         // beside its extracted view and never written
};

// Transistors in one part's deck when the plan sets none
constexpr int default_part_transistors = 300;

struct SamplePlan {
  int temperatures = 12;                 // spaced evenly in 1/T
  double temp_low = -40, temp_high = 125;
  int voltages = 6;                      // spaced evenly in VDD, at least this many
  double voltage_step = 0;               // V; more voltages until no step is wider
  double vdd_margin = 0.05;              // V beyond the listed voltages
  std::string form = "split";            // surrogate form
  std::string checks = "lines";          // midpoint pattern: lines, edges, lean or all
  int refine_limit = 0;                  // samples added to a state line at most
  int part_transistors = default_part_transistors;  // transistors of one part's deck at most
};

struct Kit {
  std::filesystem::path models;          // combined sky130.lib.spice
  std::filesystem::path cells_spice;     // kit cell netlists, or the file that the CDL is converted to
  std::filesystem::path cdl;             // kit cells as CDL, or empty
  std::string liberty_pattern;           // path with {corner}
  std::filesystem::path lef;
  std::string header_template;           // kit corner whose units serve unshipped corners
  double vdd_low = 0, vdd_high = 0;      // V, the devices' supply range
};

struct LeftOut {
  std::string corner;                    // corner name
  std::string cell;                      // cell name, or "*" for the whole corner
  std::string reason;
};

// Site settings for the Slurm job array
struct SlurmSettings {
  std::vector<std::string> options;      // written as #SBATCH lines, such as "--partition=short"
  int cpus_per_task = 1;
};

// Magic and netgen for `omleak extract`
struct ExtractSettings {
  std::string magic = "magic";           // on PATH, or a path when it holds a '/'
  std::string netgen = "netgen";
  std::filesystem::path magicrc;
  std::filesystem::path netgen_setup;
  std::filesystem::path script;          // Magic Tcl template
  std::filesystem::path folder;          // one subfolder per cell
  std::map<std::string, int> lines;      // line of each key, for messages
};

struct Config {
  std::filesystem::path file;
  std::filesystem::path root;            // project root: relative paths start here
  std::string library_name = "omleak";   // [library] name: files and libraries are NAME__CORNER
  Kit kit;
  double gmin = 0;                       // S, from the floor study
  double resolution_fw = 0.2;            // ngspice's wander at gmin
  std::string ngspice = "ngspice";
  SamplePlan plan;
  std::vector<Section> sections;
  std::vector<Corner> corners;
  std::vector<CellSpec> cells;
  std::vector<LeftOut> left_out;
  SlurmSettings slurm;
  std::optional<ExtractSettings> extract;  // given when a cell has a layout

  const Section& section(const std::string& name) const;
  const CellSpec& cell(const std::string& name) const;
  std::vector<Corner> corners_of(const std::string& section) const;
  // Section whose surrogate serves a corner (its own or the one it borrows)
  const Section& surrogate_section(const Corner& corner) const;
  std::string kit_liberty(const std::string& corner) const;
};

// Read config/library.toml. Paths expand $PDK_ROOT and are taken relative to `root`.
// Any missing key, wrong type or unknown name throws an Error naming the file and line.
Config load_config(const std::filesystem::path& file, const std::filesystem::path& root);

// Corners of a limits file (signoff/omleak.limits.toml): name, process, vdd, temp, res, cap
std::vector<Corner> load_limit_corners(const std::filesystem::path& file);

struct CellClass {
  std::string name;
  double absolute_fw = 0;
};

// spec/leakage.toml
struct Bounds {
  double relative_pct = 0;
  double characterised_low = 0, characterised_high = 0;
  std::map<std::string, CellClass> class_of;  // by cell name

  // Allowed error in W for a direct value in W
  double allowed(const std::string& cell, double direct_w) const;
};

Bounds load_bounds(const std::filesystem::path& file);

}  // namespace omleak
