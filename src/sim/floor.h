// gmin floor study
#pragma once

#include <string>
#include <vector>

namespace omleak {

struct FloorReading {
  std::string label;                 // run, cell and state
  std::vector<double> power_w;       // one per gmin, in the order of the gmins
  std::string group;                 // the cell's class
  std::vector<double> sink_w;        // the same power read on the VGND, VNB and low-input side, or empty
};

struct FloorChoice {
  bool found = false;                // some gmin holds
  size_t index = 0;                  // into the gmins
  double gmin = 0;
  std::vector<double> worst_move_w;  // per gmin with two decades below it
  std::vector<std::string> worst_label;
  double wander_w = 0;               // largest spread of a state from the chosen gmin down
  std::string wander_label;
};

// The largest gmin at which no reading moves by more than limit_w over the next two
// decades. A reading with a sink side moves only as far as both of its sides move, because
// a change of the state's power shows on both sides of the cell while ngspice's round-off
// of one source's current shows on one. gmins must fall strictly, with at least three of
// them. Throws when no gmin holds, or on a reading of the wrong length or with a value that
// is not finite.
FloorChoice choose_gmin(const std::vector<double>& gmins, const std::vector<FloorReading>& readings,
                        double limit_w);

// choose_gmin without the throw when no gmin holds: found is false then, and index, gmin and
// the wander are unset. Garbled input still throws.
FloorChoice evaluate_floor(const std::vector<double>& gmins, const std::vector<FloorReading>& readings,
                           double limit_w);

// The steps of the study that a check of the configured gmin needs: every step from the largest
// down to two decades below the configured one, because the choice is the largest step that
// holds over its next two decades. Throws when the configured gmin is no step of the study or
// has fewer than two steps below it.
std::vector<double> gmins_for_check(const std::vector<double>& study, double configured);

// Per group at one gmin: the largest spread of a state from that gmin down, and the smallest
// state power there
struct GroupFloor {
  std::string group;
  double wander_w = 0;
  std::string wander_label;
  double smallest_w = 0;
  std::string smallest_label;
};

// Groups in the order of their first reading. Throws on an index without a gmin below it,
// a reading of another length, or a value that is not finite.
std::vector<GroupFloor> floor_by_group(const std::vector<FloorReading>& readings, size_t index);

}  // namespace omleak
