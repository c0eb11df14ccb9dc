// Characterise and floor options
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace omleak {

struct CharacteriseOptions {
  std::filesystem::path root;
  std::filesystem::path config;
  std::filesystem::path bounds;
  std::filesystem::path out;                 // build
  std::filesystem::path models;              // model copies; empty takes out/models
  std::vector<std::string> sections;         // empty: every section marked build
  int workers = 1;
  bool collect = false;                      // refit from build/runs without simulating
  std::string run_section;                   // simulate, fit and refine this section only; publish nothing
  std::filesystem::path manifest;            // Slurm array tasks, named by --collect when a table is missing
  bool slurm = false;                        // write the Slurm job array instead of running
  bool submit = false;                       // with slurm: submit the array and its collect job
  std::vector<std::string> sbatch_options;   // with slurm: added to the configuration's options
  std::filesystem::path program;             // omleak itself, for the Slurm scripts
};

struct FloorOptions {
  std::filesystem::path root;
  std::filesystem::path config;
  std::filesystem::path out;                 // build
  std::filesystem::path report;              // Markdown report to write
  std::filesystem::path bounds;              // spec/leakage.toml, for the classes
  int workers = 1;
  bool check = false;                        // fail when the chosen gmin differs from the config's
};

}  // namespace omleak
