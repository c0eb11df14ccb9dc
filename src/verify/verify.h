// Held-out verification of written libraries
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace omleak {

struct VerifyOptions {
  std::filesystem::path root;            // project root
  std::filesystem::path config;          // config/library.toml
  std::filesystem::path bounds;          // spec/leakage.toml
  std::vector<std::filesystem::path> libraries;  // written Liberty files
  std::filesystem::path out;             // build/verify
  int workers = 1;
};

struct VerifyMiss {
  std::filesystem::path library;
  std::string corner, cell, when;   // when is empty for a cell_leakage_power miss
  double error_pct = 0;
  double error_w = 0;
};

struct VerifyResult {
  size_t points = 0;
  std::vector<VerifyMiss> misses;
};

// Simulate every state of every cell of each library directly at its corner and compare
// it with the written value. Throws an Error when a check cannot run.
VerifyResult verify_libraries(const VerifyOptions& options);

// verify_libraries as a command: 0 when every value passes, 1 on any miss
int run_verify(const VerifyOptions& options);

}  // namespace omleak
