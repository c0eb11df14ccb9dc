// Verify log reader
#include <cctype>
#include <cmath>
#include <map>
#include <optional>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "verify/detail.h"

namespace omleak::verify {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// ngspice reports a failed or substituted DC solution with these words, and still names a plot
bool failed_solution(const std::string& line) {
  for (const char* words : {"DC solution failed", "doAnalyses:", "Transient op started", "simulation(s) aborted",
                            "Warning from checkvalid"})
    if (line.find(words) != std::string::npos) return true;
  return false;
}

bool fresh_plot(const std::string& plot) {
  if (plot.size() < 3 || plot.compare(0, 2, "op") != 0) return false;
  for (size_t i = 2; i < plot.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(plot[i]))) return false;
  return true;
}

struct Reading {
  double value = 0;
  int line = 0;
};

struct Block {
  int line = 0;               // of the marker
  std::map<std::string, Reading> vectors;
};

const Reading& vector_of(const Block& block, const std::string& name, const std::string& corner,
                         const std::string& log_file) {
  auto found = block.vectors.find(name);
  if (found == block.vectors.end())
    fail_at(log_file, block.line, "corner " + corner + " has no vector " + name);
  return found->second;
}

}  // namespace

std::vector<std::vector<double>> read_log(const std::string& text, const std::string& log_file,
                                          const std::vector<CornerRun>& corners,
                                          const std::vector<Probe>& probes) {
  std::vector<std::string> lines = split_lines(text);

  // Split at the corner markers
  std::vector<Block> blocks;
  std::optional<Reading> analysis_temp;
  for (size_t i = 0; i < lines.size(); ++i) {
    int number = static_cast<int>(i + 1);
    std::string line = trim(lines[i]);
    if (lower(line).compare(0, 5, "error") == 0) fail_at(log_file, number, "ngspice: " + line);
    if (failed_solution(line)) fail_at(log_file, number, "ngspice found no DC solution: " + line);

    // Take the temperature that ngspice prints for each analysis
    std::vector<std::string> words = split_ws(line);
    if (line.compare(0, 19, "Doing analysis at T") == 0) {
      if (words.size() < 6 || words[3] != "TEMP" || words[4] != "=")
        fail_at(log_file, number, "garbled analysis line: " + line);
      try {
        analysis_temp = Reading{parse_double(words[5], "TEMP"), number};
      } catch (const Error& error) {
        fail_at(log_file, number, error.what());
      }
      continue;
    }

    if (words.size() >= 2 && words[0] == "omleak" && words[1] == "corner") {
      size_t index = blocks.size();
      if (words.size() != 4) fail_at(log_file, number, "garbled corner marker: " + line);
      if (index >= corners.size()) fail_at(log_file, number, "unexpected corner " + words[2]);
      if (words[2] != corners[index].name)
        fail_at(log_file, number, "corner " + words[2] + " where " + corners[index].name + " was due");
      if (!fresh_plot(words[3]))
        fail_at(log_file, number, "corner " + words[2] + " gives plot " + words[3] +
                                      ", not a fresh op plot");
      if (!analysis_temp)
        fail_at(log_file, number, "corner " + words[2] + " has no analysis temperature ahead of it");
      if (std::fabs(analysis_temp->value - corners[index].temp) > 1e-6)
        fail_at(log_file, analysis_temp->line,
                fmt::format("analysis at {:g} C where corner {} is at {:g} C", analysis_temp->value,
                            words[2], corners[index].temp));
      analysis_temp.reset();
      blocks.push_back({number, {}});
      continue;
    }
    if (blocks.empty() || words.size() != 3 || words[1] != "=") continue;

    // Read a vector line (name = value)
    std::string name = lower(words[0]);
    double value = 0;
    try {
      value = parse_double(words[2], name);
    } catch (const Error& error) {
      fail_at(log_file, number, error.what());
    }
    auto [entry, added] = blocks.back().vectors.emplace(name, Reading{value, number});
    if (!added)
      fail_at(log_file, number, name + " is printed twice for corner " + corners[blocks.size() - 1].name +
                                    " (first on line " + std::to_string(entry->second.line) + ")");
  }
  if (blocks.size() < corners.size())
    fail_at(log_file, static_cast<int>(lines.size()), "no result for corner " + corners[blocks.size()].name);

  // Sum the power of every probe
  std::vector<std::vector<double>> powers(corners.size(), std::vector<double>(probes.size(), 0));
  for (size_t c = 0; c < corners.size(); ++c) {
    const CornerRun& corner = corners[c];
    const Block& block = blocks[c];
    for (size_t p = 0; p < probes.size(); ++p) {
      const Probe& probe = probes[p];
      double power = 0;
      for (const auto& source : probe.sources) {
        const Reading& volts = vector_of(block, "v(" + source.node + ")", corner.name, log_file);
        const Reading& amps = vector_of(block, "i(" + source.name + ")", corner.name, log_file);
        double target = source.high ? corner.vdd : 0;
        if (std::fabs(volts.value - target) > 1e-6)
          fail_at(log_file, volts.line, fmt::format("{} sits at {:g} V where its source sets {:g} V",
                                                    source.node, volts.value, target));

        // Current of a source flows from + to - inside it, so -I is delivered into the cell
        power += volts.value * -amps.value;
      }
      for (const auto& output : probe.outputs) {
        const Reading& volts = vector_of(block, "v(" + output.node + ")", corner.name, log_file);
        double rail = output.high ? corner.vdd : 0;
        if (std::fabs(volts.value - rail) > 0.1 * corner.vdd)
          fail_at(log_file, volts.line,
                  fmt::format("{} {} at {}: output {} sits at {:g} V, {:g} V from its rail of {:g} V",
                              probe.cell, probe.when, corner.name, output.pin, volts.value,
                              std::fabs(volts.value - rail), rail));
      }
      powers[c][p] = power;
    }
  }
  return powers;
}

}  // namespace omleak::verify
