// gmin floor study
#include "sim/floor.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

#include "util/error.h"

namespace omleak {

FloorChoice choose_gmin(const std::vector<double>& gmins, const std::vector<FloorReading>& readings,
                        double limit_w) {
  FloorChoice choice = evaluate_floor(gmins, readings, limit_w);
  if (!choice.found) throw Error("floor study: no gmin holds every state within the limit over two decades");
  return choice;
}

std::vector<double> gmins_for_check(const std::vector<double>& study, double configured) {
  for (size_t k = 0; k < study.size(); ++k)
    if (std::abs(study[k] - configured) <= 1e-6 * configured) {
      if (k + 2 >= study.size())
        throw Error(fmt::format("floor check: the study has fewer than two gmin steps below the configured {:.0e} S",
                                configured));
      return std::vector<double>(study.begin(), study.begin() + static_cast<long>(k) + 3);
    }
  throw Error(fmt::format("floor check: the configured gmin {:.0e} S is no step of the study", configured));
}

FloorChoice evaluate_floor(const std::vector<double>& gmins, const std::vector<FloorReading>& readings,
                           double limit_w) {
  // Check the inputs
  if (gmins.size() < 3) throw Error("floor study: fewer than three gmin steps");
  for (size_t k = 0; k < gmins.size(); ++k)
    if (!std::isfinite(gmins[k]) || gmins[k] <= 0 || (k > 0 && gmins[k] >= gmins[k - 1]))
      throw Error("floor study: gmin steps must be positive and fall strictly");
  if (readings.empty()) throw Error("floor study: no reading");
  for (const auto& reading : readings) {
    if (reading.power_w.size() != gmins.size())
      throw Error("floor study: " + reading.label + " has " + std::to_string(reading.power_w.size()) +
                  " readings for " + std::to_string(gmins.size()) + " gmin steps");
    if (!reading.sink_w.empty() && reading.sink_w.size() != gmins.size())
      throw Error("floor study: " + reading.label + " has " + std::to_string(reading.sink_w.size()) +
                  " sink-side readings for " + std::to_string(gmins.size()) + " gmin steps");
    for (const auto* series : {&reading.power_w, &reading.sink_w})
      for (double value : *series)
        if (!std::isfinite(value)) throw Error("floor study: " + reading.label + " has a value that is not finite");
  }

  // Largest move over the next two decades at each step, as far as both sides move
  FloorChoice choice;
  size_t steps = gmins.size() - 2;
  choice.worst_move_w.assign(steps, 0.0);
  choice.worst_label.assign(steps, "");
  for (const auto& reading : readings)
    for (size_t k = 0; k < steps; ++k)
      for (size_t next = k + 1; next <= k + 2; ++next) {
        double move = std::abs(reading.power_w[k] - reading.power_w[next]);
        if (!reading.sink_w.empty()) move = std::min(move, std::abs(reading.sink_w[k] - reading.sink_w[next]));
        if (choice.worst_label[k].empty() || move > choice.worst_move_w[k]) {
          choice.worst_move_w[k] = move;
          choice.worst_label[k] = reading.label;
        }
      }

  // Take the first step, from the largest gmin down, that holds
  for (size_t k = 0; k < steps && !choice.found; ++k)
    if (choice.worst_move_w[k] <= limit_w) {
      choice.index = k;
      choice.found = true;
    }
  if (!choice.found) return choice;
  choice.gmin = gmins[choice.index];

  // Spread of each reading from the chosen gmin down
  for (const auto& reading : readings) {
    auto begin = reading.power_w.begin() + static_cast<long>(choice.index);
    auto [low, high] = std::minmax_element(begin, reading.power_w.end());
    double spread = *high - *low;
    if (choice.wander_label.empty() || spread > choice.wander_w) {
      choice.wander_w = spread;
      choice.wander_label = reading.label;
    }
  }
  return choice;
}

std::vector<GroupFloor> floor_by_group(const std::vector<FloorReading>& readings, size_t index) {
  if (readings.empty()) throw Error("floor study: no reading");
  const size_t steps = readings.front().power_w.size();
  if (index + 1 >= steps) throw Error("floor study: no gmin below step " + std::to_string(index));

  std::vector<GroupFloor> groups;
  for (const auto& reading : readings) {
    if (reading.power_w.size() != steps)
      throw Error("floor study: " + reading.label + " has " + std::to_string(reading.power_w.size()) +
                  " readings for " + std::to_string(steps) + " gmin steps");
    for (double value : reading.power_w)
      if (!std::isfinite(value)) throw Error("floor study: " + reading.label + " has a value that is not finite");

    // Find or open the reading's group
    auto found = std::find_if(groups.begin(), groups.end(),
                              [&](const GroupFloor& group) { return group.group == reading.group; });
    auto begin = reading.power_w.begin() + static_cast<long>(index);
    auto [low, high] = std::minmax_element(begin, reading.power_w.end());
    double spread = *high - *low;
    double power = reading.power_w[index];
    if (found == groups.end()) {
      groups.push_back({reading.group, spread, reading.label, power, reading.label});
      continue;
    }
    if (spread > found->wander_w) {
      found->wander_w = spread;
      found->wander_label = reading.label;
    }
    if (power < found->smallest_w) {
      found->smallest_w = power;
      found->smallest_label = reading.label;
    }
  }
  return groups;
}

}  // namespace omleak
