// Surrogate forms
#pragma once

#include <array>
#include <memory>
#include <string>
#include <vector>

#include "fit/fit.h"
#include "fit/units.h"
#include "sim/sim.h"

namespace omleak {

enum class Form { spline, split, mechanism, lowrank };
const char* form_name(Form form);
Form parse_form(const std::string& word);   // throws Error on an unknown name

// One state at one point
struct Reading {
  double vdd = 0;          // V
  double power_w = 0;      // the definition: V*I over every source at VDD
  Currents currents;
};

// ngspice resolves the current of a zero-biased bias pin only to a few 1e-16 A of
// round-off, so the total is read on the side of the cell whose bias pin carries a real
// current. Both sides give the same power by Kirchhoff's current law.
struct SideChoice {
  bool vpb_noise = false;  // the VPB current changes sign over the samples
  bool vnb_noise = false;  // the VNB current changes sign over the samples
  bool sink = false;       // read the total on the VGND, VNB and low-input side
};

// Choose the side from a state's samples; throws on no sample or a non-finite current
SideChoice choose_side(const std::vector<Reading>& samples);

// Parts in W: the VPB bias pin, the VNB bias pin and the channel between the rails. They
// sum to clean_power. A noise pin's part is zero.
std::array<double, 3> split_parts(const SideChoice& side, const Reading& reading);

// Total power in W read on the chosen side, without a noise pin
double clean_power(const SideChoice& side, const Reading& reading);

// One state's readings on a sample grid: readings[i * vdds + j] at (temps[i], vdds[j])
struct StateTable {
  std::string label;       // cell and state, for messages
  std::vector<Reading> readings;
};

struct FitSettings {
  Form form = Form::split;
  double floor_w = 0;        // ngspice's resolution P0; 0 fits no state at the floor
  double negligible = 1e-4;  // split: share of the total below which a part is continued
  int rank = 3;            // lowrank: basis functions shared by a cell's states
};

// Fit every state of one cell on one grid. Every form fits the clean total of each state
// (split fits its parts). With floor_w set, the split form fits a state with any total below
// floor_level on ln(P + P0) instead, and its predictions may lie below zero. Throws an Error
// naming the state when a reading cannot be taken, such as a total that is not positive (or,
// at the floor, one below -P0).
std::vector<std::unique_ptr<StateModel>> fit_cell(const FitSettings& settings, const SampleGrid& grid,
                                                  const std::vector<StateTable>& states);

// Forms in their own files
std::unique_ptr<StateModel> fit_mechanism(const SampleGrid& grid, const std::vector<double>& power_w,
                                          const std::string& label);
std::vector<std::unique_ptr<StateModel>> fit_lowrank(const SampleGrid& grid,
                                                     const std::vector<std::vector<double>>& power_w,
                                                     const std::vector<std::string>& labels, int rank);

}  // namespace omleak
