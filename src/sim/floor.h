// gmin floor study
#pragma once

#include <string>
#include <vector>

namespace omleak {

struct FloorReading {
  std::string label;                 // run, cell and state
  std::vector<double> power_w;       // one per gmin, in the order of the gmins
};

struct FloorChoice {
  size_t index = 0;                  // into the gmins
  double gmin = 0;
  std::vector<double> worst_move_w;  // per gmin with two decades below it
  std::vector<std::string> worst_label;
  double wander_w = 0;               // largest spread of a state from the chosen gmin down
  std::string wander_label;
};

// The largest gmin at which no reading moves by more than limit_w over the next two
// decades. gmins must fall strictly, with at least three of them. Throws when no gmin
// holds, or on a reading of the wrong length or with a value that is not finite.
FloorChoice choose_gmin(const std::vector<double>& gmins, const std::vector<FloorReading>& readings,
                        double limit_w);

}  // namespace omleak
