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

// Simulate every state of every cell of each library directly at its corner and compare
// it with the written value. Returns 0 when every value passes, 1 on any miss; throws an
// Error when a check cannot run.
int run_verify(const VerifyOptions& options);

}  // namespace omleak
