// Model bin identity stage
#pragma once

#include <filesystem>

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

// Solve one transistor of each (device, L, W, nf) of the library, off and on, at the coldest and the
// hottest listed temperature of each section with a surrogate of its own, with the shipped models
// and with the copy cut to those sizes. 0 when every printed value is the same and the card check
// holds, 1 otherwise; throws when a run cannot be made or read.
int run_bins(const BinsOptions& options);

}  // namespace omleak
