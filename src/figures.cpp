// Figures of the characterisation report
#include "figures.h"

#include <cctype>
#include <cmath>
#include <map>
#include <tuple>

#include "util/error.h"

namespace omleak {

namespace {

// Name without its drive suffix, and the drive; a name with no suffix has drive 0
std::pair<std::string, int> split_drive(const std::string& name) {
  size_t cut = name.find_last_of('_');
  if (cut == std::string::npos || cut + 1 == name.size()) return {name, 0};
  for (size_t i = cut + 1; i < name.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(name[i]))) return {name, 0};
  return {name.substr(0, cut), std::stoi(name.substr(cut + 1))};
}

bool same_function(const CellEntry& a, const CellEntry& b) {
  if (a.inputs != b.inputs || a.outputs.size() != b.outputs.size()) return false;
  for (size_t i = 0; i < a.outputs.size(); ++i)
    if (a.outputs[i].pin != b.outputs[i].pin || a.outputs[i].function != b.outputs[i].function) return false;
  return true;
}

const LeakageState* find_state(const CellEntry& cell, const std::string& when) {
  for (const auto& state : cell.states)
    if (state.when == when) return &state;
  return nullptr;
}

}  // namespace

std::vector<InputShare> input_shares(const std::vector<Result>& results, double threshold, double floor_w) {
  // Gather each state's shares in the order of the results
  std::vector<InputShare> shares;
  std::map<std::pair<std::string, std::string>, size_t> index;
  std::map<std::string, bool> counts;
  for (const auto& result : results) {
    if (std::isfinite(result.power_w) && floor_w > 0 && result.power_w < floor_w) continue;
    if (!std::isfinite(result.power_w) || result.power_w <= 0)
      throw Error(result.cell + " " + result.when + ": total " + std::to_string(result.power_w) +
                  " W at point " + std::to_string(result.point) + " is not positive");
    double share = result.vdd * result.currents.in_high / result.power_w;
    auto key = std::make_pair(result.cell, result.when);
    auto found = index.find(key);
    if (found == index.end()) {
      found = index.emplace(key, shares.size()).first;
      InputShare entry;
      entry.cell = result.cell;
      entry.when = result.when;
      entry.least = entry.most = share;
      shares.push_back(entry);
    }
    InputShare& entry = shares[found->second];
    entry.least = std::min(entry.least, share);
    entry.most = std::max(entry.most, share);
    entry.points += 1;
    if (result.kind == PointKind::identity && !entry.identity) {
      entry.identity = share;
      entry.identity_temp = result.temp;
      entry.identity_vdd = result.vdd;
    }
    counts[result.cell] = counts[result.cell] || std::abs(share) > threshold;
  }

  // Keep the cells where the inputs count
  std::vector<InputShare> kept;
  for (const auto& entry : shares)
    if (counts[entry.cell]) kept.push_back(entry);
  return kept;
}

std::vector<DriveRatio> drive_ratios(const std::vector<std::pair<std::string, LibraryEntry>>& libraries,
                                     const std::string& reference_corner) {
  std::vector<DriveRatio> ratios;
  std::map<std::tuple<std::string, std::string, std::string>, size_t> index;
  for (const auto& [corner, library] : libraries) {
    for (const auto& strong : library.cells) {
      auto [base, drive] = split_drive(strong.name);
      if (drive == 0) continue;

      // Take the weakest other drive of the same function
      const CellEntry* weak = nullptr;
      int weak_drive = drive;
      for (const auto& other : library.cells) {
        auto [other_base, other_drive] = split_drive(other.name);
        if (other_base == base && other_drive > 0 && other_drive < weak_drive && same_function(strong, other)) {
          weak = &other;
          weak_drive = other_drive;
        }
      }
      if (!weak) continue;

      for (const auto& state : strong.states) {
        const LeakageState* partner = find_state(*weak, state.when);
        if (!partner) throw Error(corner + ": " + weak->name + " has no state " + state.when);
        if (!std::isfinite(state.power_w) || !std::isfinite(partner->power_w) || state.power_w <= 0 || partner->power_w <= 0)
          throw Error(corner + ": " + strong.name + " or " + weak->name + " " + state.when + " is not positive");
        double ratio = state.power_w / partner->power_w;
        auto key = std::make_tuple(strong.name, weak->name, state.when);
        auto found = index.find(key);
        if (found == index.end()) {
          found = index.emplace(key, ratios.size()).first;
          DriveRatio entry;
          entry.cell = strong.name;
          entry.weaker = weak->name;
          entry.when = state.when;
          entry.least = entry.most = ratio;
          entry.least_corner = entry.most_corner = corner;
          ratios.push_back(entry);
        }
        DriveRatio& entry = ratios[found->second];
        if (ratio < entry.least) {
          entry.least = ratio;
          entry.least_corner = corner;
        }
        if (ratio > entry.most) {
          entry.most = ratio;
          entry.most_corner = corner;
        }
        entry.corners += 1;
        if (corner == reference_corner) entry.reference = ratio;
      }
    }
  }
  return ratios;
}

}  // namespace omleak
