// Benchmark against direct runs
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace omleak {

struct SectionRun;

struct BenchOptions {
  std::filesystem::path root, config, bounds;
  std::filesystem::path out;                 // build/bench
  std::filesystem::path models;              // model copies, build/models
  std::filesystem::path report;              // doc/reports/benchmark.md
  std::filesystem::path scale_table;         // build/scale/sweep.tsv of tests/scale/sweep.py, if present
  int sample = 6;                            // (state, corner) pairs run one ngspice process each
  int workers = 1;
};

// ngspice's CPU time summed over a method's sessions and the largest peak among them
struct MethodUsage {
  double cpu_s = 0;
  long peak_kb = 0;
};

// Throws when a session holds no measured usage, as one that never ran
MethodUsage method_usage(const std::vector<SectionRun>& runs);

// Section of the benchmark report with the part-limit sweep's table, which it names as `shown`;
// throws on a garbled table
std::string scale_section(const std::filesystem::path& table, const std::string& shown);

// Time omleak's characterisation, a direct in-session run of every listed corner, and one
// ngspice process per (state, corner) on a fixed sample scaled to the whole list.
int run_bench(const BenchOptions& options);

}  // namespace omleak
