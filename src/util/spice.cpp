// SPICE statements and templates
#include "util/spice.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>

#include "util/error.h"
#include "util/files.h"

namespace omleak {

namespace {

// Cut a `$` or `;` comment that starts a word, as ngspice does
std::string strip_inline_comment(const std::string& text) {
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$' && text[i] != ';') continue;
    if (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1])) || text[i - 1] == ',') return text.substr(0, i);
  }
  return text;
}

}  // namespace

std::vector<Statement> read_statements(const fs::path& file, int* last_line) {
  return text_statements(read_text(file), file.string(), last_line);
}

std::vector<Statement> text_statements(const std::string& spice, const std::string& name, int* last_line) {
  std::vector<std::string> lines = split_lines(spice);
  if (last_line) *last_line = std::max(1, static_cast<int>(lines.size()));
  std::vector<Statement> statements;
  for (size_t i = 0; i < lines.size(); ++i) {
    int number = static_cast<int>(i) + 1;
    std::string text = trim(lines[i]);
    if (text.empty() || text[0] == '*') continue;
    text = trim(strip_inline_comment(text));
    if (text.empty()) continue;
    if (text[0] == '+') {
      if (statements.empty()) fail_at(name, number, "continuation line '+' has no line to continue");
      statements.back().text += " " + text.substr(1);
      continue;
    }
    statements.push_back({text, number});
  }
  return statements;
}

bool spice_value(const std::string& text, double& value) {
  if (text.empty()) return false;
  const char* start = text.c_str();
  char* end = nullptr;
  double number = std::strtod(start, &end);
  if (end == start) return false;
  std::string suffix(end);
  for (char& c : suffix) {
    if (!std::isalpha(static_cast<unsigned char>(c))) return false;
    c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  }

  // Pick the scale as ngspice does, meg and mil ahead of m
  double scale = 1;
  if (suffix.rfind("meg", 0) == 0) scale = 1e6;
  else if (suffix.rfind("mil", 0) == 0) scale = 25.4e-6;
  else if (!suffix.empty()) {
    static const std::map<char, double> scales = {{'t', 1e12}, {'g', 1e9}, {'k', 1e3}, {'m', 1e-3}, {'u', 1e-6},
                                                  {'n', 1e-9}, {'p', 1e-12}, {'f', 1e-15}, {'a', 1e-18}};
    auto found = scales.find(suffix[0]);
    if (found != scales.end()) scale = found->second;
  }
  value = number * scale;
  return std::isfinite(value);
}

std::vector<std::string> statement_words(const std::string& text) {
  std::string joined;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] == '=') {
      while (!joined.empty() && std::isspace(static_cast<unsigned char>(joined.back()))) joined.pop_back();
      joined += '=';
      while (i + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[i + 1]))) ++i;
      continue;
    }
    joined += text[i];
  }
  return split_ws(joined);
}

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values,
                          const std::string& where) {
  std::string out;
  std::set<std::string> used;
  size_t at = 0;
  while (at < text.size()) {
    size_t open = text.find('{', at);
    if (open == std::string::npos) break;
    size_t close = text.find('}', open);
    std::string key = close == std::string::npos ? "" : text.substr(open + 1, close - open - 1);
    auto value = values.find(key);
    if (value == values.end()) {
      out += text.substr(at, open + 1 - at);
      at = open + 1;
      continue;
    }
    out += text.substr(at, open - at) + value->second;
    used.insert(key);
    at = close + 1;
  }
  out += text.substr(at);
  for (const auto& entry : values)
    if (!used.count(entry.first)) throw Error(where + ": the template has no {" + entry.first + "}");
  return out;
}

const std::vector<std::string>& ngspice_settings() {
  static const std::vector<std::string> settings = {"ngbehavior=hsa", "ng_nomodcheck"};
  return settings;
}

std::vector<std::string> ngspice_batch(const std::string& program, const std::string& deck) {
  std::vector<std::string> command = {"stdbuf", "-oL", program};
  for (const auto& setting : ngspice_settings()) {
    command.push_back("-D");
    command.push_back(setting);
  }
  command.push_back("-b");
  command.push_back(deck);
  return command;
}

}  // namespace omleak
