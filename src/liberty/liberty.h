// Liberty header reader and library writer
#pragma once

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

#include "corners/config.h"

namespace omleak {

struct OperatingConditions {
  std::string name;
  double process = 1;
  double temperature = 0;
  double voltage = 0;
  std::string tree_type;
};

struct KitHeader {
  std::filesystem::path file;
  std::string library;                  // library ("...") name
  std::string time_unit, voltage_unit, leakage_power_unit, current_unit,
      pulling_resistance_unit;
  double capacitive_load_value = 1;
  std::string capacitive_load_unit;     // "pf"
  double nom_process = 1, nom_temperature = 0, nom_voltage = 0;
  std::string default_operating_conditions;
  std::vector<OperatingConditions> operating_conditions;
  std::vector<std::pair<std::string, double>> voltage_map;
};

// Read the library attributes ahead of the first `cell` group. A missing file, a missing
// unit or operating condition, or an unparsed statement throws an Error with file and line.
// A file whose name ends in .gz is inflated whole first.
KitHeader read_kit_header(const std::filesystem::path& file);

// The same from text already read, with `file` named in errors
KitHeader parse_kit_header(const std::string& text, const std::filesystem::path& file);

// Whether a Liberty file is read through zlib: its name ends in .gz
bool is_gzip_name(const std::filesystem::path& file);

// Text of a Liberty file, inflated whole when its name ends in .gz. A missing file, or gzip data
// that is truncated, garbled or followed by other bytes, throws an Error naming the file.
std::string read_liberty_text(const std::filesystem::path& file);

// The header's leakage_power_unit in watts ("1nW" -> 1e-9)
double leakage_unit_watts(const KitHeader& header);

// A header for a corner: the base's units, one operating condition named after the
// corner with its voltage and temperature, and the voltage map set to VDD or 0
KitHeader header_for_corner(const KitHeader& base, const Corner& corner);

// Area of a LEF macro, width times height from its SIZE statement
double read_lef_area(const std::filesystem::path& lef, const std::string& macro);

struct LeakageState {
  std::string when;
  double power_w = 0;
};

struct CellEntry {
  std::string name;
  double area_um2 = 0;
  std::vector<std::string> inputs;
  std::vector<OutputPin> outputs;
  std::vector<LeakageState> states;
  std::vector<std::string> comments;    // written as /* */ inside the cell group
};

struct LibraryEntry {
  std::string name;                     // omleak__tt_025C_1v80
  KitHeader header;                     // units, conditions and voltage map to write
  std::vector<std::string> comments;    // written as /* */ at the top of the library group
  std::vector<CellEntry> cells;
};

// Liberty text: header attributes, then per cell area, cell_leakage_power (mean of the
// states), pg_pin groups, one leakage_power group per state and the signal pins
std::string format_library(const LibraryEntry& library);

// format_library written through a temporary name and renamed
void write_library(const std::filesystem::path& file, const LibraryEntry& library);

}  // namespace omleak
