// Point comparison and grid position
#include <cmath>
#include <limits>

#include "verify/detail.h"

namespace omleak::verify {

namespace {

// Sample lists are written with a few digits, so equality allows for rounding
constexpr double sample_tolerance = 1e-6;

struct AxisPlace {
  bool on_sample = false;
  bool beyond = false;
  bool last_interval = false;
};

AxisPlace place_on(const std::vector<double>& samples, double value) {
  AxisPlace place;
  for (double sample : samples)
    if (std::fabs(sample - value) <= sample_tolerance) place.on_sample = true;
  size_t count = samples.size();
  if (value < samples.front() - sample_tolerance || value > samples.back() + sample_tolerance) {
    place.beyond = true;
  } else if (!place.on_sample) {
    bool first = value > samples[0] && value < samples[1];
    bool last = value > samples[count - 2] && value < samples[count - 1];
    place.last_interval = first || last;
  }
  return place;
}

}  // namespace

Comparison compare_point(double liberty_w, double direct_w, double relative_pct,
                         double absolute_fw) {
  Comparison point;
  point.liberty_w = liberty_w;
  point.direct_w = direct_w;
  point.error_w = std::fabs(liberty_w - direct_w);
  point.error_pct = direct_w != 0 ? 100 * point.error_w / std::fabs(direct_w)
                                  : std::numeric_limits<double>::infinity();
  point.allowed_w = std::max(relative_pct / 100 * direct_w, absolute_fw * 1e-15);
  point.within = point.error_w <= point.allowed_w;
  return point;
}

std::size_t worst_index(const std::vector<Comparison>& points) {
  std::size_t worst = 0;
  for (std::size_t i = 1; i < points.size(); ++i)
    if (points[i].error_w / points[i].allowed_w > points[worst].error_w / points[worst].allowed_w)
      worst = i;
  return worst;
}

bool mean_matches(double cell_leakage, const std::vector<double>& values) {
  if (values.empty()) return false;
  double sum = 0;
  for (double value : values) sum += value;
  double mean = sum / static_cast<double>(values.size());
  return std::fabs(cell_leakage - mean) <= 1e-6 * std::fabs(mean);
}

GridPosition grid_position(const std::optional<SampleGrid>& grid, double temp_c, double vdd) {
  if (!grid) return {"unknown", false};
  AxisPlace temp = place_on(grid->temps_c, temp_c);
  AxisPlace volt = place_on(grid->vdds, vdd);

  GridPosition position;
  if (temp.on_sample && volt.on_sample) {
    position.text = "sample point";
  } else if (!temp.on_sample && !volt.on_sample) {
    position.text = "off-grid both";
  } else if (!volt.on_sample) {
    position.text = "off-grid VDD";
  } else {
    position.text = "off-grid T";
  }
  position.held_out = !(temp.on_sample && volt.on_sample);

  // Add interval notes per axis
  if (temp.last_interval) position.text += ", last interval (T)";
  if (volt.last_interval) position.text += ", last interval (VDD)";
  if (temp.beyond) position.text += ", beyond (T)";
  if (volt.beyond) position.text += ", beyond (VDD)";
  return position;
}

}  // namespace omleak::verify
