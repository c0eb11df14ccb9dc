// Design leakage: OpenSTA on mapped designs against ngspice of the same netlists
#pragma once

#include <filesystem>

namespace omleak {

struct DesignOptions {
  std::filesystem::path root;
  std::filesystem::path config;       // config/library.toml
  std::filesystem::path bounds;       // spec/leakage.toml
  std::filesystem::path cases;        // designs, vectors and corners
  std::filesystem::path out;          // build
  std::filesystem::path report;       // Markdown report to write
  int workers = 1;
};

// 0 when every design total is within the bound, 1 on a miss; throws when a check cannot run
int run_design(const DesignOptions& options);

}  // namespace omleak
