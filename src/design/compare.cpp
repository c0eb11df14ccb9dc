// Comparison of design totals, and the ngspice log of the design decks
#include <cctype>
#include <cmath>
#include <optional>

#include <fmt/format.h>

#include "design/detail.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak::design {

double error_pct(double sta_w, double direct_w) {
  if (!(direct_w > 0) || !std::isfinite(direct_w)) throw Error(fmt::format("ngspice total {} W is not positive", direct_w));
  if (!(sta_w >= 0) || !std::isfinite(sta_w)) throw Error(fmt::format("OpenSTA total {} W is not a power", sta_w));
  return 100 * (sta_w - direct_w) / direct_w;
}

bool within_bound(double error_pct, double bound_pct) { return std::fabs(error_pct) <= bound_pct; }

bool sums_agree(double sta_w, double sum_w) { return std::fabs(sta_w - sum_w) <= 1e-5 * std::fabs(sum_w); }

size_t largest_gap(const std::vector<double>& first, const std::vector<double>& second) {
  if (first.size() != second.size() || first.empty())
    throw Error(fmt::format("gap between {} and {} values", first.size(), second.size()));
  size_t worst = 0;
  for (size_t i = 1; i < first.size(); ++i)
    if (std::fabs(first[i] - second[i]) > std::fabs(first[worst] - second[worst])) worst = i;
  return worst;
}

// ngspice log of one section: a block of "name = value" lines after each op marker
std::vector<std::map<std::string, Reading>> read_ops(const std::string& text, const std::string& file,
                                                     const std::vector<std::pair<std::string, double>>& ops) {
  std::vector<std::map<std::string, Reading>> blocks;
  std::optional<double> temp;
  std::vector<std::string> lines = split_lines(text);
  for (size_t i = 0; i < lines.size(); ++i) {
    int number = static_cast<int>(i + 1);
    std::string line = trim(lines[i]);
    std::vector<std::string> words = split_ws(line);
    std::string lower = line;
    for (char& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (lower.compare(0, 5, "error") == 0) fail_at(file, number, "ngspice: " + line);
    for (const char* words_failed : {"DC solution failed", "doAnalyses:", "simulation(s) aborted", "Warning from checkvalid"})
      if (line.find(words_failed) != std::string::npos) fail_at(file, number, "ngspice found no DC solution: " + line);
    if (line.compare(0, 19, "Doing analysis at T") == 0) {
      if (words.size() < 6) fail_at(file, number, "garbled analysis line");
      try {
        temp = parse_double(words[5], "TEMP");
      } catch (const Error& error) {
        fail_at(file, number, error.what());
      }
      continue;
    }
    if (words.size() >= 2 && words[0] == "omleak" && words[1] == "op") {
      if (words.size() != 4) fail_at(file, number, "garbled op marker");
      size_t index = blocks.size();
      if (index >= ops.size() || words[2] != ops[index].first)
        fail_at(file, number, "op " + words[2] + " out of order");
      if (words[3].compare(0, 2, "op") != 0) fail_at(file, number, "op " + words[2] + " has no fresh op plot");
      if (!temp || std::fabs(*temp - ops[index].second) > 1e-6)
        fail_at(file, number, "op " + words[2] + " ran at another temperature");
      temp.reset();
      blocks.emplace_back();
      continue;
    }
    if (blocks.empty() || words.size() != 3 || words[1] != "=") continue;
    std::string name = words[0];
    for (char& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    double value = 0;
    try {
      value = parse_double(words[2], name);
    } catch (const Error& error) {
      fail_at(file, number, error.what());
    }
    if (!blocks.back().emplace(name, Reading{value, number}).second)
      fail_at(file, number, name + " is printed twice");
  }
  if (blocks.size() != ops.size())
    fail_in(file, fmt::format("gives {} of {} operating points", blocks.size(), ops.size()));
  return blocks;
}

}  // namespace omleak::design
