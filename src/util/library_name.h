// Library names
#pragma once

#include <string>

namespace omleak {

// Name of a library when the configuration has no [library] table
inline const char* const default_library_name = "omleak";

// Why a name cannot name a library, or empty when it can. The name stands in the file
// NAME__CORNER.lib and as the Liberty library NAME__CORNER, so it holds letters, digits and
// single underscores, starts with a letter and does not end with an underscore.
std::string library_name_problem(const std::string& name);

// NAME__CORNER
std::string corner_library(const std::string& name, const std::string& corner);

}  // namespace omleak
