// Error reporting
#pragma once

#include <stdexcept>
#include <string>

namespace omleak {

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// Throw an Error of the form "FILE:LINE: WHAT"
[[noreturn]] void fail_at(const std::string& file, int line, const std::string& what);

// Throw an Error of the form "FILE: WHAT"
[[noreturn]] void fail_in(const std::string& file, const std::string& what);

}  // namespace omleak
