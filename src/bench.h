// Benchmark against direct runs
#pragma once

#include <filesystem>

namespace omleak {

struct BenchOptions {
  std::filesystem::path root, config, bounds;
  std::filesystem::path out;                 // build/bench
  std::filesystem::path report;              // doc/reports/benchmark.md
  int sample = 6;                            // (state, corner) pairs run one ngspice process each
  int workers = 1;
};

// Time omleak's characterisation, a direct in-session run of every listed corner, and one
// ngspice process per (state, corner) on a fixed sample scaled to the whole list.
int run_bench(const BenchOptions& options);

}  // namespace omleak
