// SPICE statements and templates
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace omleak {

struct Statement {
  std::string text;
  int line = 0;                          // of its first line
};

// Statements of a SPICE file: continuation lines joined, comment lines and `$` or `;` comments
// that start a word dropped. A continuation with nothing to continue throws with file and line.
// last_line, when given, takes the number of the file's last line (at least 1).
std::vector<Statement> read_statements(const std::filesystem::path& file, int* last_line = nullptr);

// The same for SPICE text, with `name` in messages
std::vector<Statement> text_statements(const std::string& spice, const std::string& name, int* last_line = nullptr);

// SPICE number with an optional scale suffix and unit letters, such as 0.43944f, 10k or 150000u
bool spice_value(const std::string& text, double& value);

// Words of a statement with `name = value` pulled together into `name=value`
std::vector<std::string> statement_words(const std::string& text);

// Replace each {key} of a template. A brace that names no key is kept, and a key that the
// template lacks throws an Error naming `where`.
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& where);

// ngspice's settings from the kit's own init (sky130A/libs.tech/ngspice/spinit), each for -D. HSPICE
// compatibility in every file decides which binned card a device on a bin edge takes, as the kit means.
const std::vector<std::string>& ngspice_settings();

// Command line of a batch run of a deck in its folder, line-buffered through stdbuf
std::vector<std::string> ngspice_batch(const std::string& program, const std::string& deck);

}  // namespace omleak
