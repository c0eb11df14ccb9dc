// Helpers for the tests that run the omleak binary
#pragma once

#include <filesystem>
#include <string>

#include "util/files.h"

namespace omleak {

struct CliOutcome {
  bool exited = false;   // false when a signal ended omleak
  int code = -1;
  std::string out, err;
};

// Quote a word for sh
inline std::string shell_quoted(const std::string& text) {
  std::string result = "'";
  for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

// Number of the first line that holds the text, or 0
inline int first_line_holding(const std::filesystem::path& file, const std::string& text) {
  auto lines = split_lines(read_text(file));
  for (size_t i = 0; i < lines.size(); ++i)
    if (lines[i].find(text) != std::string::npos) return static_cast<int>(i + 1);
  return 0;
}

}  // namespace omleak
