// Calibration against the kit's shipped tables, and the single-multiplier study
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "calibrate/detail.h"

namespace omleak {

struct CalibrateOptions {
  std::filesystem::path root;
  std::filesystem::path config;                   // config/library.toml
  std::filesystem::path out;                      // build
  std::filesystem::path report;                   // Markdown report to write
  std::vector<std::filesystem::path> libraries;   // written Liberty files
  int workers = 1;
};

int run_calibrate(const CalibrateOptions& options);

struct MultiplierOptions {
  std::filesystem::path root;
  std::string library_name = "omleak";            // libraries are NAME__CORNER
  std::filesystem::path out;                      // build
  std::filesystem::path report;                   // Markdown report to write
  std::vector<std::filesystem::path> libraries;   // written Liberty files
  std::string base_corner = "tt_025C_1v80";
  std::string reference_cell = "sky130_fd_sc_hd__inv_1";
  std::string plot_cell = "sky130_fd_sc_hd__nand2_1";
};

int run_multiplier(const MultiplierOptions& options);

namespace calibrate {

// A library that omleak wrote, every cell's leakage read
struct WrittenLibrary {
  std::filesystem::path file;
  std::string corner;                             // from the library name NAME__CORNER
  double unit_w = 0;                              // leakage_power_unit in W
  std::map<std::string, CellLeakage> cells;
};

// Reads the named cells, or every cell when `cells` is empty, of a library named NAME__CORNER
WrittenLibrary read_written(const std::filesystem::path& file, const std::set<std::string>& cells,
                            const std::string& library_name);

// The kit's shipped library of one corner, the named cells read
struct ShippedLibrary {
  std::filesystem::path file;
  double unit_w = 0;                              // leakage_power_unit in W
  std::map<std::string, CellLeakage> cells;
};

ShippedLibrary read_shipped(const std::filesystem::path& file, const std::set<std::string>& cells);

// Ratio of one written state to the shipped state of the same truth table, in W over W
struct StateRatio {
  std::string when;
  double own_w = 0;
  double shipped_w = 0;
  double ratio = 0;
};

std::vector<StateRatio> state_ratios(const CellLeakage& own, double own_unit_w, const CellLeakage& shipped,
                                     double shipped_unit_w, const std::string& own_file,
                                     const std::string& shipped_file);

// The kit cells of one written corner against its shipped library. A shipped cell with no leakage
// at all, neither a leakage_power group nor a cell_leakage_power above 0, gets no ratio and is
// listed. A shipped cell that the file lacks, or that holds some states but not all, throws.
struct CellRatios {
  std::string cell;
  std::vector<StateRatio> states;
};

struct CornerComparison {
  std::vector<CellRatios> cells;
  std::vector<std::string> without_leakage;      // kit cells whose shipped group holds no leakage
  std::vector<std::string> absent;               // kit cells that the written library leaves out
};

CornerComparison compare_corner(const WrittenLibrary& written, const ShippedLibrary& shipped,
                                const std::set<std::string>& kit_cells);

// Written values of one corner scaled from the base corner by the reference cell's ratio
struct ScaledCell {
  std::vector<std::string> whens;
  std::vector<double> own_w, scaled_w;
  std::vector<double> error_pct;                  // (scaled - own) / own
  size_t worst = 0;                               // index of the largest |error|
  PairCount pairs;
};

double corner_factor(const WrittenLibrary& base, const WrittenLibrary& corner, const std::string& reference_cell);

ScaledCell scale_cell(const CellLeakage& base, double base_unit_w, const CellLeakage& own, double own_unit_w,
                      double factor, const std::string& base_file, const std::string& own_file);

}  // namespace calibrate

}  // namespace omleak
