// Fingerprints of inputs
#pragma once

#include <cstdint>
#include <cstdio>
#include <string>

namespace omleak {

// FNV-1a over texts, each framed by its length so that no two lists hash alike by their joins
class Fingerprint {
 public:
  void add(const std::string& text) {
    feed(std::to_string(text.size()) + ":");
    feed(text);
  }
  std::string hex() const {
    char digits[17];
    std::snprintf(digits, sizeof digits, "%016llx", static_cast<unsigned long long>(hash_));
    return digits;
  }

 private:
  void feed(const std::string& text) {
    for (unsigned char c : text) {
      hash_ ^= c;
      hash_ *= 1099511628211ull;
    }
  }
  std::uint64_t hash_ = 14695981039346656037ull;
};

}  // namespace omleak
