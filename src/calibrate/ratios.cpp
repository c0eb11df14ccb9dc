// Ratios, medians and rank order
#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "calibrate/detail.h"
#include "util/error.h"

namespace omleak::calibrate {

namespace {

void require_positive(const std::vector<double>& values, const std::string& what) {
  for (double value : values)
    if (!std::isfinite(value) || value <= 0) throw Error(fmt::format("{}: {} is not a positive number", what, value));
}

}  // namespace

double median(std::vector<double> values) {
  if (values.empty()) throw Error("median of no values");
  for (double value : values)
    if (!std::isfinite(value)) throw Error(fmt::format("median: {} is not finite", value));
  std::sort(values.begin(), values.end());
  size_t half = values.size() / 2;
  return values.size() % 2 ? values[half] : 0.5 * (values[half - 1] + values[half]);
}

size_t worst_ratio(const std::vector<double>& ratios) {
  if (ratios.empty()) throw Error("worst of no ratios");
  require_positive(ratios, "ratio");
  size_t worst = 0;
  for (size_t i = 1; i < ratios.size(); ++i)
    if (std::fabs(std::log(ratios[i])) > std::fabs(std::log(ratios[worst]))) worst = i;
  return worst;
}

PairCount misranked_pairs(const std::vector<double>& other, const std::vector<double>& own,
                          double min_difference) {
  if (other.size() != own.size())
    throw Error(fmt::format("rank order of {} values against {}", other.size(), own.size()));
  require_positive(other, "leakage");
  require_positive(own, "leakage");

  // Compare every pair that both lists tell apart
  PairCount count;
  for (size_t i = 0; i < own.size(); ++i)
    for (size_t j = i + 1; j < own.size(); ++j) {
      double other_step = other[i] - other[j];
      double own_step = own[i] - own[j];
      if (std::fabs(other_step) <= min_difference * std::max(other[i], other[j])) continue;
      if (std::fabs(own_step) <= min_difference * std::max(own[i], own[j])) continue;
      ++count.counted;
      if ((other_step > 0) != (own_step > 0)) {
        ++count.misranked;
        if (count.examples.size() < 3) count.examples.push_back({i, j});
      }
    }
  return count;
}

}  // namespace omleak::calibrate
