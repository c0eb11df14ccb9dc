// OpenSTA report_power output
#include <fmt/format.h>

#include "design/detail.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak::design {

namespace {

bool number(const std::string& text, double& value) {
  try {
    value = parse_double(text, "number");
    return true;
  } catch (const Error&) {
    return false;
  }
}

}  // namespace

std::vector<StaVector> read_sta(const std::string& text, const std::string& file,
                                const std::vector<std::string>& vectors, const Netlist& netlist) {
  std::vector<StaVector> result;
  std::vector<std::string> lines = split_lines(text);
  bool ended = false;
  std::vector<int> total_lines;
  for (size_t i = 0; i < lines.size(); ++i) {
    int line = static_cast<int>(i + 1);
    std::vector<std::string> words = split_ws(lines[i]);
    if (lines[i].find("Error") != std::string::npos || lines[i].find("Warning") != std::string::npos)
      fail_at(file, line, "OpenSTA: " + trim(lines[i]));
    if (words.empty()) continue;
    if (ended) fail_at(file, line, "text after the end marker");

    // Markers
    if (words.size() >= 2 && words[0] == "omleak" && words[1] == "vector") {
      if (words.size() != 3) fail_at(file, line, "garbled vector marker");
      if (result.size() >= vectors.size() || words[2] != vectors[result.size()])
        fail_at(file, line, "vector " + words[2] + " where " +
                                (result.size() < vectors.size() ? vectors[result.size()] : std::string("none")) + " was due");
      result.push_back({words[2], 0, {}});
      total_lines.push_back(0);
      continue;
    }
    if (words.size() == 2 && words[0] == "omleak" && words[1] == "end") {
      ended = true;
      continue;
    }
    if (result.empty()) continue;
    StaVector& vector = result.back();

    // Group total: Total internal switching leakage total percent
    double values[4];
    if (words[0] == "Total" && words.size() == 6) {
      for (int v = 0; v < 4; ++v)
        if (!number(words[1 + v], values[v])) fail_at(file, line, "garbled total: " + trim(lines[i]));
      if (total_lines.back()) fail_at(file, line, "second total for vector " + vector.name);
      total_lines.back() = line;
      vector.total_w = values[2];
      continue;
    }

    // Instance row: internal switching leakage total name
    if (words.size() == 5 && number(words[0], values[0])) {
      for (int v = 1; v < 4; ++v)
        if (!number(words[v], values[v])) fail_at(file, line, "garbled instance row: " + trim(lines[i]));
      if (!vector.instances_w.emplace(words[4], values[2]).second)
        fail_at(file, line, "instance " + words[4] + " is reported twice for vector " + vector.name);
    }
  }

  // Check that every vector and instance was reported
  if (!ended) fail_in(file, "has no end marker; OpenSTA stopped early");
  if (result.size() != vectors.size())
    fail_in(file, fmt::format("reports {} of {} vectors", result.size(), vectors.size()));
  for (size_t v = 0; v < result.size(); ++v) {
    if (!total_lines[v]) fail_in(file, "has no total for vector " + result[v].name);
    if (!(result[v].total_w >= 0)) fail_in(file, "gives a negative total for vector " + result[v].name);
    for (const auto& instance : netlist.instances)
      if (!result[v].instances_w.count(instance.name))
        fail_in(file, "has no row for instance " + instance.name + " in vector " + result[v].name);
    if (result[v].instances_w.size() != netlist.instances.size())
      fail_in(file, "reports an instance that the netlist lacks in vector " + result[v].name);
  }
  return result;
}

}  // namespace omleak::design
