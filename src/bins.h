// Model bin identity stage
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "corners/config.h"

namespace omleak {

struct BinsOptions {
  std::filesystem::path root;
  std::filesystem::path config;              // config/library.toml
  std::filesystem::path bounds;              // spec/leakage.toml
  std::filesystem::path out;                 // build
  std::filesystem::path models;              // model copies, build/models
  std::filesystem::path report;              // Markdown report to write
  int workers = 1;
};

// Conditions of a section's check: the coldest and the hottest temperature of its corners, and their
// highest VDD. No corner throws.
struct BinsConditions {
  double cold = 0, hot = 0;   // C
  double vdd = 0;             // V
};
BinsConditions bins_conditions(const std::vector<Corner>& corners);

// Printed currents of a check's log by (temperature, vector), as ngspice wrote them. Every vector of
// the `count` transistors must be there at every temperature, each after a fresh op plot, and each a
// number, or the log throws with its file and line.
using BinsValues = std::map<std::pair<std::string, std::string>, std::string>;
BinsValues read_bins_log(const std::filesystem::path& log, const std::vector<double>& temps, size_t count);

// Keys whose values differ between the shipped models' log and the copy's, or stand in one alone
std::vector<std::pair<std::string, std::string>> differing_values(const BinsValues& shipped, const BinsValues& copy);

// Solve one transistor of each (device, L, W, nf) of the library, off and on, at the coldest and the
// hottest listed temperature of each section with a surrogate of its own, with the shipped models
// and with the copy cut to those sizes. 0 when every printed value is the same and the card check
// holds, 1 otherwise; throws when a run cannot be made or read.
int run_bins(const BinsOptions& options);

}  // namespace omleak
