// Units and number text shared by the fit forms
#pragma once

#include <string>

namespace omleak {

constexpr double kelvin_offset = 273.15;

// A number for messages, with up to 12 significant digits
std::string fit_number(double value);

// Level below which a reading is at the floor: there ngspice's wander is a tenth of it or more
double floor_level(double floor_w);

}  // namespace omleak
