// Extracted views against the netlists of record
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace omleak {

struct ViewRatioOptions {
  std::filesystem::path root;
  std::filesystem::path config;                          // config/library.toml
  std::filesystem::path out;                             // build
  std::filesystem::path predictions;                     // build/report/predictions.tsv
  std::filesystem::path report;                          // Markdown report to write
  std::map<std::string, std::filesystem::path> views;    // DC view by cell; the configuration's when empty
  bool devices_only = false;                             // no predictions: single devices alone
  std::string command;                                   // as typed, for the report
  int workers = 1;
};

int run_view_ratios(const ViewRatioOptions& options);

}  // namespace omleak
