// Figures of the characterisation report
#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "liberty/liberty.h"
#include "sim/sim.h"

namespace omleak {

// Share of a state's power that its high input drivers deliver (VDD times their current
// over the defined total)
struct InputShare {
  std::string cell, when;
  std::optional<double> identity;      // at the first identity point, a direct run
  double identity_temp = 0, identity_vdd = 0;
  double least = 0, most = 0;          // over every point
  size_t points = 0;
};

// Every state of each cell whose share exceeds `threshold` in magnitude at some point. A total
// below floor_w is at the floor and carries no share. Throws on a total that is not finite, and on
// one that is not positive when floor_w is 0.
std::vector<InputShare> input_shares(const std::vector<Result>& results, double threshold, double floor_w = 0);

// Written values of a cell over those of the cell of the same function at a weaker drive.
// Cells pair when their names differ only in the drive suffix (_1, _4) and their inputs,
// outputs and functions are equal.
struct DriveRatio {
  std::string cell, weaker, when;
  std::optional<double> reference;     // at the reference corner
  double least = 0, most = 0;          // over every corner that holds both cells
  std::string least_corner, most_corner;
  size_t corners = 0;
};

// Libraries by corner name. Throws when a paired state is missing or not positive.
std::vector<DriveRatio> drive_ratios(const std::vector<std::pair<std::string, LibraryEntry>>& libraries,
                                     const std::string& reference_corner);

}  // namespace omleak
