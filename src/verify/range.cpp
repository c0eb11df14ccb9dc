// Range points of a section
#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "verify/detail.h"

namespace omleak::verify {

namespace {

// Range files are written with twelve digits, so positions allow for rounding
constexpr double position_tolerance = 1e-6;
constexpr double zero_celsius = 273.15;

const char* const column_header = "point\ttemp_c\tvdd\tcell\twhen\tpower_w";

std::vector<double> numbers_of(const std::vector<std::string>& fields, size_t least, const std::string& file,
                               int line) {
  std::vector<double> values;
  for (size_t i = 1; i < fields.size(); ++i)
    values.push_back(parse_double(fields[i], file + ":" + std::to_string(line)));
  if (values.size() < least)
    fail_at(file, line, fields[0] + " needs " + (least == 1 ? "a value" : std::to_string(least) + " values"));
  for (size_t i = 1; i < values.size(); ++i)
    if (!(values[i] > values[i - 1])) fail_at(file, line, fields[0] + " does not rise strictly");
  return values;
}

}  // namespace

std::vector<RangePlace> third_points(const SampleGrid& grid) {
  std::vector<RangePlace> places;
  for (size_t i = 0; i + 1 < grid.temps_c.size(); ++i) {
    double cold = 1 / (grid.temps_c[i] + zero_celsius), hot = 1 / (grid.temps_c[i + 1] + zero_celsius);
    double temp = 1 / (cold + (hot - cold) / 3) - zero_celsius;
    if (grid.vdds.size() == 1) places.push_back({"", temp, grid.vdds[0], i, 0});
    for (size_t j = 0; j + 1 < grid.vdds.size(); ++j)
      places.push_back({"", temp, grid.vdds[j] + (grid.vdds[j + 1] - grid.vdds[j]) / 3, i, j});
  }
  return places;
}

RangeFile read_range_file(const fs::path& path) {
  RangeFile range;
  range.file = path;
  const std::string file = path.string();
  std::vector<std::string> lines = split_lines(read_text(path));

  // Read the section, the first-pass grid and the column header in that order
  size_t at = 0;
  auto next = [&](const std::string& what) -> std::vector<std::string> {
    while (at < lines.size() && (trim(lines[at]).empty() || lines[at][0] == '#')) ++at;
    if (at >= lines.size()) fail_in(file, "ends before " + what);
    ++at;
    return split_tabs(lines[at - 1]);
  };
  auto line_number = [&] { return static_cast<int>(at); };
  auto section = next("the section");
  if (section.size() != 2 || section[0] != "section" || section[1].empty())
    fail_at(file, line_number(), "expected \"section\" and a name");
  range.section = section[1];
  auto temps = next("the sample temperatures");
  if (temps[0] != "temps_c") fail_at(file, line_number(), "expected the first-pass temperatures (temps_c)");
  range.grid.temps_c = numbers_of(temps, 2, file, line_number());
  auto vdds = next("the sample voltages");
  if (vdds[0] != "vdds") fail_at(file, line_number(), "expected the first-pass voltages (vdds)");
  range.grid.vdds = numbers_of(vdds, 1, file, line_number());
  next("the column header");
  if (lines[at - 1] != column_header) fail_at(file, line_number(), "missing or wrong column header");

  // Read the rows and place each point on its cell of the grid
  const std::vector<RangePlace> places = third_points(range.grid);
  std::map<std::string, size_t> point_of;
  std::set<std::tuple<std::string, std::string, std::string>> seen;
  for (size_t i = at; i < lines.size(); ++i) {
    const int line = static_cast<int>(i + 1);
    if (trim(lines[i]).empty()) continue;
    std::vector<std::string> fields = split_tabs(lines[i]);
    if (fields.size() != 6) fail_at(file, line, "expected 6 columns");
    const std::string where = file + ":" + std::to_string(line);
    RangeRow row{fields[0], parse_double(fields[1], where), parse_double(fields[2], where), fields[3], fields[4],
                 parse_double(fields[5], where), line};
    if (row.point.empty() || row.cell.empty() || row.when.empty()) fail_at(file, line, "an empty name");
    if (row.power_w < 0) fail_at(file, line, "a power below zero");

    auto known = point_of.find(row.point);
    if (known == point_of.end()) {
      auto place = std::find_if(places.begin(), places.end(), [&](const RangePlace& entry) {
        return std::fabs(entry.temp_c - row.temp_c) <= position_tolerance &&
               std::fabs(entry.vdd - row.vdd) <= position_tolerance;
      });
      if (place == places.end())
        fail_at(file, line, fmt::format("point {} at {:g} C, {:g} V lies a third of the way across no cell of the grid",
                                        row.point, row.temp_c, row.vdd));
      for (const auto& point : range.points)
        if (point.temp_cell == place->temp_cell && point.vdd_cell == place->vdd_cell)
          fail_at(file, line, "points " + point.name + " and " + row.point + " share a cell of the grid");
      point_of[row.point] = range.points.size();
      range.points.push_back({row.point, row.temp_c, row.vdd, place->temp_cell, place->vdd_cell});
    } else {
      const RangePlace& point = range.points[known->second];
      if (point.temp_c != row.temp_c || point.vdd != row.vdd)
        fail_at(file, line, "point " + row.point + " is given at two places");
    }
    if (!seen.insert({row.point, row.cell, row.when}).second)
      fail_at(file, line, "cell " + row.cell + " state " + row.when + " is given twice at " + row.point);
    range.rows.push_back(row);
  }
  if (range.points.size() != places.size())
    fail_in(file, fmt::format("{} points for the {} cells of the grid", range.points.size(), places.size()));
  return range;
}

void check_range_covers(const RangeFile& range, const VerifyConfig& config, const Spec& spec) {
  const std::string file = range.file.string();
  const ConfigSection* section = config.section(range.section);
  if (!section) fail_in(file, "section " + range.section + " is not listed in " + config.file.string());
  if (!section->surrogate.empty())
    fail_in(file, "section " + range.section + " takes the surrogate of " + section->surrogate + " and has no range");

  // The grid must span the characterised temperatures and every corner that the section's surrogate serves
  double cold = spec.characterised_low, hot = spec.characterised_high;
  double low = 0, high = 0;
  bool served = false;
  for (const auto& corner : config.corners) {
    if (config.surrogate_of(corner.section) != range.section) continue;
    cold = std::min(cold, corner.temp);
    hot = std::max(hot, corner.temp);
    low = served ? std::min(low, corner.vdd) : corner.vdd;
    high = served ? std::max(high, corner.vdd) : corner.vdd;
    served = true;
  }
  if (!served) fail_in(file, "section " + range.section + " serves no corner of " + config.file.string());
  const auto& temps = range.grid.temps_c;
  const auto& vdds = range.grid.vdds;
  if (temps.front() > cold + position_tolerance || temps.back() < hot - position_tolerance)
    fail_in(file, fmt::format("the grid spans {:g} C to {:g} C, short of the range {:g} C to {:g} C", temps.front(),
                              temps.back(), cold, hot));
  // A grid of one voltage claims that voltage alone, and a corner off it is flagged as extrapolated
  if (vdds.size() > 1 && (vdds.front() > low + position_tolerance || vdds.back() < high - position_tolerance))
    fail_in(file, fmt::format("the grid spans {:g} V to {:g} V, short of the listed {:g} V to {:g} V", vdds.front(),
                              vdds.back(), low, high));
}

}  // namespace omleak::verify
