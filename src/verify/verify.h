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
  std::filesystem::path models;          // model copies, build/models
  std::filesystem::path direct;          // direct-value store, build/direct; empty for none
  std::vector<std::filesystem::path> ranges;  // range points of the sections that the libraries come from
  int workers = 1;
};

struct VerifyMiss {
  std::filesystem::path library;    // the range file for a miss at a range point
  std::string corner, cell, when;   // when is empty for a cell_leakage_power miss; corner names the range point
  double error_pct = 0;
  double error_w = 0;
  std::string section;              // of a range point, whose surrogate the miss rules out; else empty
  double temp_c = 0, vdd = 0;       // of a range point
};

struct VerifyResult {
  size_t points = 0;
  std::vector<VerifyMiss> misses;
};

// Simulate every state of every cell of each library directly at its corner and compare
// it with the written value. With range files, also compare the surrogate's prediction of every
// state at each range point of a section; every library must then come from a section with one. A cell whose every value of a section is stored in `direct` under
// the key of its current deck inputs takes the stored values instead of a run, and every
// simulated value is stored. Throws an Error when a check cannot run.
VerifyResult verify_libraries(const VerifyOptions& options);

// verify_libraries as a command: 0 when every value passes, 1 on any miss
int run_verify(const VerifyOptions& options);

// One library that a verify run read, as recorded in libraries.tsv beside its report; the copy
// lies in libraries/ there
struct ReadLibrary {
  std::filesystem::path file;
  std::string corner;
  std::string copy;
  size_t points = 0;
  size_t misses = 0;
};

std::string format_read_libraries(const std::vector<ReadLibrary>& rows);

// Read libraries.tsv; a missing file, a wrong header or a garbled row throws
std::vector<ReadLibrary> read_read_libraries(const std::filesystem::path& file);

// Hold every library published under lib_folder (CORNER/NAME.lib) against the verify passes of a
// characterisation: the report folder of the first pass, then its pass-2, pass-3 and so on. Each
// published file must equal, byte for byte, the copy that the last pass to read its corner read,
// with no miss there, and every corner whose last pass found no miss must be published. Returns
// one line per fault, empty when all holds. Throws when a pass's record cannot be read.
std::vector<std::string> check_published(const std::filesystem::path& verify_folder,
                                         const std::filesystem::path& lib_folder);

// check_published as a command: 0 when all holds, 1 otherwise
int run_check_published(const std::filesystem::path& verify_folder, const std::filesystem::path& lib_folder);

}  // namespace omleak
