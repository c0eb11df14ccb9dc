// Error reporting
#include "util/error.h"

namespace omleak {

void fail_at(const std::string& file, int line, const std::string& what) {
  throw Error(file + ":" + std::to_string(line) + ": " + what);
}

void fail_in(const std::string& file, const std::string& what) {
  throw Error(file + ": " + what);
}

}  // namespace omleak
