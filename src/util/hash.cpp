// Input fingerprints
#include "util/hash.h"

#include <fmt/format.h>

namespace omleak {

void Fingerprint::add(const std::string& text) {
  std::string framed = std::to_string(text.size()) + ":" + text;
  for (unsigned char c : framed) {
    hash_ ^= c;
    hash_ *= 1099511628211ull;
  }
}

std::string Fingerprint::hex() const { return fmt::format("{:016x}", hash_); }

}  // namespace omleak
