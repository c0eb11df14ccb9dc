// Units and number text shared by the fit forms
#pragma once

#include <string>

namespace omleak {

constexpr double kelvin_offset = 273.15;

// A number for messages, with up to 12 significant digits
std::string fit_number(double value);

}  // namespace omleak
