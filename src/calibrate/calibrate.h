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
  std::string corner;                             // from the library name omleak__CORNER
  double unit_w = 0;                              // leakage_power_unit in W
  std::map<std::string, CellLeakage> cells;
};

// Reads the named cells, or every cell when `cells` is empty
WrittenLibrary read_written(const std::filesystem::path& file, const std::set<std::string>& cells);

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
