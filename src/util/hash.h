// Input fingerprints
#pragma once

#include <cstdint>
#include <string>

namespace omleak {

// FNV-1a hash of a list of texts
class Fingerprint {
 public:
  // Each text is prefixed with its length, so that no two lists hash alike by their joins
  void add(const std::string& text);

  // 16 lower-case hex digits
  std::string hex() const;

 private:
  std::uint64_t hash_ = 14695981039346656037ull;
};

}  // namespace omleak
