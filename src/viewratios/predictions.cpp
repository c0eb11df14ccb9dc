// Predictions table and the ratios of the two views
#include <algorithm>
#include <set>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "util/error.h"
#include "util/files.h"
#include "viewratios/detail.h"

namespace omleak::viewratios {

std::vector<State> cell_states(const std::vector<std::string>& inputs) {
  std::vector<State> states;
  size_t count = size_t{1} << inputs.size();
  for (size_t row = 0; row < count; ++row) {
    State state;
    for (size_t i = 0; i < inputs.size(); ++i) {
      int level = static_cast<int>((row >> (inputs.size() - 1 - i)) & 1);
      state.levels.push_back(level);
      state.when += (i ? "&" : "") + std::string(level ? "" : "!") + inputs[i];
    }
    states.push_back(state);
  }
  return states;
}

std::vector<Prediction> read_predictions(const std::string& text, const std::string& file, double floor_w) {
  std::vector<std::string> lines = split_lines(text);
  if (lines.empty() || trim(lines[0]).empty()) fail_at(file, 1, "no header line");

  // Find the columns by name
  const std::vector<std::string> names = {"corner", "cell", "when", "power_w", "position", "level"};
  std::vector<std::string> header = split_tabs(lines[0]);
  for (auto& name : header) name = trim(name);
  std::map<std::string, size_t> column;
  for (size_t i = 0; i < header.size(); ++i) {
    if (column.count(header[i])) fail_at(file, 1, "column " + header[i] + " is named twice");
    column[header[i]] = i;
  }
  for (const auto& name : names)
    if (!column.count(name)) fail_at(file, 1, "no column " + name + " in the header");

  // Read the rows
  std::vector<Prediction> rows;
  std::map<std::string, int> seen;
  for (size_t i = 1; i < lines.size(); ++i) {
    int number = static_cast<int>(i + 1);
    if (trim(lines[i]).empty()) continue;
    std::vector<std::string> fields = split_tabs(lines[i]);
    if (fields.size() != header.size())
      fail_at(file, number, fmt::format("{} fields where the header names {}", fields.size(), header.size()));
    for (auto& field : fields) field = trim(field);
    auto field = [&](const std::string& name) -> const std::string& {
      const std::string& value = fields[column.at(name)];
      if (value.empty()) fail_at(file, number, name + " is empty");
      return value;
    };

    Prediction row;
    row.corner = field("corner");
    row.cell = field("cell");
    row.when = field("when");
    row.line = number;
    try {
      row.power_w = parse_double(field("power_w"), "power_w");
    } catch (const Error& error) {
      fail_at(file, number, error.what());
    }
    if (row.power_w < 0) fail_at(file, number, "power_w is negative");

    const std::string& position = field("position");
    if (position != "interpolated" && position != "extrapolated")
      fail_at(file, number, "position \"" + position + "\" is neither interpolated nor extrapolated");
    row.extrapolated = position == "extrapolated";

    const std::string& level = field("level");
    if (level != "floor" && level != "above")
      fail_at(file, number, "level \"" + level + "\" is neither floor nor above");
    row.floor = level == "floor";
    if (row.floor != (row.power_w < floor_w))
      fail_at(file, number, fmt::format("level {} disagrees with power_w {:g} W against the floor level of {:g} W",
                                        level, row.power_w, floor_w));

    std::string key = row.corner + "\t" + row.cell + "\t" + row.when;
    auto [entry, added] = seen.emplace(key, number);
    if (!added)
      fail_at(file, number, fmt::format("{} {} {} repeats line {}", row.corner, row.cell, row.when, entry->second));
    rows.push_back(row);
  }
  return rows;
}

std::vector<StateRatios> cell_ratios(const std::vector<Prediction>& rows, const std::string& file,
                                     const std::string& cell, const std::vector<std::string>& inputs,
                                     const std::vector<std::string>& corners) {
  // Index the rows of both views by corner and input levels
  const std::string record = cell + record_suffix;
  std::map<std::string, const Prediction*> index;
  for (const auto& row : rows) {
    if (row.cell != cell && row.cell != record) continue;
    std::vector<int> levels = verify::parse_when(row.when, inputs, file, row.line);
    std::string key = row.cell + "\t" + row.corner + "\t" + fmt::format("{}", fmt::join(levels, ""));
    auto [entry, added] = index.emplace(key, &row);
    if (!added)
      fail_at(file, row.line, fmt::format("{} {} {} is the state of line {}", row.corner, row.cell, row.when,
                                          entry->second->line));
  }
  auto find = [&](const std::string& name, const std::string& corner, const State& state) {
    auto found = index.find(name + "\t" + corner + "\t" + fmt::format("{}", fmt::join(state.levels, "")));
    if (found == index.end()) fail_in(file, "no row for " + corner + " " + name + " " + state.when);
    return found->second;
  };

  std::vector<StateRatios> states;
  for (const State& state : cell_states(inputs)) {
    StateRatios ratios;
    ratios.state = state;
    for (const auto& corner : corners) {
      const Prediction* extracted = find(cell, corner, state);
      const Prediction* of_record = find(record, corner, state);
      RatioPoint point;
      point.corner = corner;
      point.extracted_w = extracted->power_w;
      point.record_w = of_record->power_w;
      point.floor = extracted->floor || of_record->floor;
      point.extrapolated = extracted->extrapolated || of_record->extrapolated;
      if (!point.floor) point.ratio = point.extracted_w / point.record_w;
      ratios.points.push_back(point);
    }

    // Pick the least and greatest ratio above the floor
    for (size_t i = 0; i < ratios.points.size(); ++i) {
      if (ratios.points[i].floor) continue;
      if (!ratios.least || ratios.points[i].ratio < ratios.points[*ratios.least].ratio) ratios.least = i;
      if (!ratios.greatest || ratios.points[i].ratio > ratios.points[*ratios.greatest].ratio) ratios.greatest = i;
    }
    states.push_back(ratios);
  }
  return states;
}

Agreement agreement(const StateRatios& ratios, const std::map<std::string, DeviceSum>& sums, double floor_w) {
  Agreement result;
  for (const auto& point : ratios.points) {
    if (point.floor) {
      ++result.floor;
      continue;
    }
    auto found = sums.find(point.corner);
    if (found == sums.end()) throw Error("no device sum for corner " + point.corner);
    if (found->second.at_floor(floor_w)) {
      result.device_floor.push_back(point.corner);
      continue;
    }
    double quotient = point.ratio / found->second.estimate();
    result.quotients.push_back(quotient);
    result.corners.push_back(point.corner);
    if (!(quotient >= 0.5 && quotient <= 2)) result.outside.push_back(point.corner);
  }
  return result;
}

}  // namespace omleak::viewratios
