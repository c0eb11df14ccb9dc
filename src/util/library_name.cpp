// Library names
#include "util/library_name.h"

#include <cctype>

namespace omleak {

namespace {

bool is_letter(char c) { return std::isalpha(static_cast<unsigned char>(c)) != 0; }

bool is_digit(char c) { return std::isdigit(static_cast<unsigned char>(c)) != 0; }

}  // namespace

std::string library_name_problem(const std::string& name) {
  if (name.empty()) return "library name is empty";
  if (name.size() > 64) return "library name '" + name + "' is longer than 64 characters";
  if (!is_letter(name.front())) return "library name '" + name + "' must start with a letter";
  for (char c : name)
    if (!is_letter(c) && !is_digit(c) && c != '_')
      return "library name '" + name + "' may hold only letters, digits and underscores";

  // Keep NAME__CORNER split at its one double underscore
  if (name.find("__") != std::string::npos)
    return "library name '" + name + "' must not hold two underscores in a row, which part it from the corner";
  if (name.back() == '_') return "library name '" + name + "' must not end with an underscore";
  return "";
}

std::string corner_library(const std::string& name, const std::string& corner) { return name + "__" + corner; }

}  // namespace omleak
