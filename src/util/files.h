// File helpers
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace omleak {

namespace fs = std::filesystem;

// Read a whole text file; a missing or unreadable file throws an Error naming it
std::string read_text(const fs::path& file);

// Write through a temporary name in the same folder, then rename
void write_atomic(const fs::path& file, const std::string& text);

// Replace $NAME and ${NAME} from the environment; an unset variable throws
std::string expand_env(const std::string& text, const std::string& context);

std::string trim(const std::string& text);
std::vector<std::string> split_lines(const std::string& text);
std::vector<std::string> split_ws(const std::string& text);

// Fields between tabs, an empty field kept at either end
std::vector<std::string> split_tabs(const std::string& line);

// Parse a whole string as a finite double; throws an Error built from context
double parse_double(const std::string& text, const std::string& context);

}  // namespace omleak
