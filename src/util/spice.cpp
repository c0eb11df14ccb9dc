// SPICE statements and templates
#include "util/spice.h"

#include <algorithm>
#include <cctype>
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
  std::vector<std::string> lines = split_lines(read_text(file));
  if (last_line) *last_line = std::max(1, static_cast<int>(lines.size()));
  std::vector<Statement> statements;
  for (size_t i = 0; i < lines.size(); ++i) {
    int number = static_cast<int>(i) + 1;
    std::string text = trim(lines[i]);
    if (text.empty() || text[0] == '*') continue;
    text = trim(strip_inline_comment(text));
    if (text.empty()) continue;
    if (text[0] == '+') {
      if (statements.empty()) fail_at(file.string(), number, "continuation line '+' has no line to continue");
      statements.back().text += " " + text.substr(1);
      continue;
    }
    statements.push_back({text, number});
  }
  return statements;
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

}  // namespace omleak
