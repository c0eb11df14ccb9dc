// Surrogate study
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace omleak {

struct StudyOptions {
  std::filesystem::path root, config, bounds;
  std::filesystem::path out;                 // build/study
  std::filesystem::path report;              // doc/reports/surrogate.md
  std::vector<std::string> sections;         // empty: every section with its own surrogate
  int workers = 1;
};

// Run dense reference sweeps of every state on each section, then each surrogate form at
// each sample budget with its own checks and refinement, and compare them on the reference
// points that the form never simulated.
int run_study(const StudyOptions& options);

}  // namespace omleak
