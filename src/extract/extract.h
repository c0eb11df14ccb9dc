// Layout extraction
#pragma once

#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include "corners/config.h"

namespace omleak {

// One statement of a netlist that Magic wrote
struct Element {
  std::string name;                      // X0, R10, C15
  std::vector<std::string> nodes;
  std::string model;                     // devices only
  std::string value;                     // resistors and capacitors, as written
  double ohms_or_farads = 0;
  std::vector<std::string> parameters;   // name=value, as written
  int line = 0;
};

struct MagicNetlist {
  std::filesystem::path file;
  std::string cell;
  std::vector<std::string> ports;
  int line = 0;                          // of the .subckt line
  std::vector<Element> devices;          // X and M lines
  std::vector<Element> resistors;
  std::vector<Element> capacitors;

  int transistors() const;               // devices whose model is an nfet or a pfet, and M lines
};

// Read `.subckt CELL` of a Magic netlist. Anything garbled throws an Error with file and line: no
// `.subckt CELL`, no `.ends`, a device without four nodes and a model, a resistor without two nodes and a
// finite value above 0, a capacitor without two nodes and a finite value of 0 or more, an element letter
// other than X, M, R and C, a parameter that is not name=value, or a control line inside the subckt.
MagicNetlist read_magic_netlist(const std::filesystem::path& file, const std::string& cell);

struct DcView {
  std::string text;                      // the netlist, ready to write
  int devices = 0;
  int resistors = 0;                     // shorted
  int capacitors = 0;                    // kept
  int dropped = 0;                       // capacitors whose two nodes became one
  int zero = 0;                          // capacitors of value 0, dropped
};

// Short every resistor of an RC view, whatever its value, and rename the nodes of the devices and
// capacitors to one name per merged group: the port in the group, else the name before the first '.'
// when every node of the group shares it and no other group holds a node of that base, else the
// smallest name. Every transistor gets nrd=0 and nrs=0 in place of its own, so that its diffusion
// resistance is shorted as well. A capacitor of value 0 is dropped and counted. A resistor that joins two
// ports throws an Error with the file and line of the resistor.
DcView short_resistors(const MagicNetlist& rc);

struct NetgenReport {
  std::filesystem::path file;
  bool match = false;                    // "Circuits match uniquely." and no error line
  bool property_errors = false;          // a unique match with "Property errors were found."
  std::string result;                    // the final result, such as "Circuits match uniquely."
  std::vector<std::string> quoted;       // final result, mismatch and property-error lines
};

// Read the report that netgen's lvs command wrote. A missing, empty or truncated report throws an
// Error naming the file, because netgen exits with 0 whatever the outcome.
NetgenReport read_netgen_report(const std::filesystem::path& file);

struct Extraction {
  std::string cell;
  std::filesystem::path folder;          // FOLDER/CELL
  std::filesystem::path extracted;       // DC view
  std::filesystem::path record;          // FOLDER/CELL/record.spice
  std::filesystem::path report;          // netgen's report
  int devices = 0;
  int resistors = 0;                     // shorted
  int capacitors = 0;                    // kept
  int dropped = 0;
  int zero = 0;                          // capacitors of value 0, dropped
  double seconds = 0;
};

// Names of the cells that a GDS library holds. A file that is no GDS library, a record of a length
// that GDS does not allow, or a file cut short before ENDLIB throws an Error naming the file and the
// byte.
std::set<std::string> read_gds_cells(const std::filesystem::path& file);

// Extract every cell of the configuration that names a layout, up to `workers` cells at once, and
// return one Extraction per cell in configuration order. Missing programs, layouts, setup files and
// subckts of record are refused before anything is written. A cell that Magic cannot extract, or
// whose devices netgen does not match uniquely against the netlist of record, is left without an
// extracted view. Every cell still runs, and afterwards an Error lists the cells that failed.
std::vector<Extraction> extract_views(const Config& config, int workers);

struct ExtractOptions {
  std::filesystem::path root;
  std::filesystem::path config;          // config/library.toml
  int workers = 1;
};

// omleak extract: load the configuration, extract, and print a summary
int run_extract(const ExtractOptions& options);

}  // namespace omleak
