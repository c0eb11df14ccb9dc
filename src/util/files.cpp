// File helpers
#include "util/files.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "util/error.h"
#include "util/interrupt.h"

namespace omleak {

std::string read_text(const fs::path& file) {
  std::ifstream in(file, std::ios::binary);
  if (!in) fail_in(file.string(), "cannot be read");
  std::ostringstream buffer;
  buffer << in.rdbuf();
  return buffer.str();
}

void write_atomic(const fs::path& file, const std::string& text) {
  if (file.has_parent_path()) fs::create_directories(file.parent_path());
  fs::path temporary = file;
  temporary += ".tmp" + std::to_string(::getpid());
  track_temporary(temporary);
  {
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) {
      untrack_temporary(temporary);
      fail_in(temporary.string(), "cannot be written");
    }
    out << text;
    out.flush();
    if (!out) {
      out.close();
      fs::remove(temporary);
      untrack_temporary(temporary);
      fail_in(temporary.string(), "write failed");
    }
  }
  fs::rename(temporary, file);
  untrack_temporary(temporary);
}

std::string expand_env(const std::string& text, const std::string& context) {
  std::string out;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$') {
      out += text[i];
      continue;
    }
    size_t start = i + 1;
    bool braced = start < text.size() && text[start] == '{';
    if (braced) ++start;
    size_t end = start;
    while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
    std::string name = text.substr(start, end - start);
    if (name.empty()) throw Error(context + ": a '$' names no variable in \"" + text + "\"");
    if (braced) {
      if (end >= text.size() || text[end] != '}') throw Error(context + ": unclosed ${ in \"" + text + "\"");
      ++end;
    }
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw Error(context + ": $" + name + " is not set");
    out += value;
    i = end - 1;
  }
  return out;
}

std::string trim(const std::string& text) {
  size_t begin = text.find_first_not_of(" \t\r\n");
  if (begin == std::string::npos) return "";
  size_t end = text.find_last_not_of(" \t\r\n");
  return text.substr(begin, end - begin + 1);
}

std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::string line;
  std::istringstream in(text);
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> split_tabs(const std::string& line) {
  std::vector<std::string> fields;
  size_t start = 0;
  while (true) {
    size_t tab = line.find('\t', start);
    fields.push_back(line.substr(start, tab == std::string::npos ? std::string::npos : tab - start));
    if (tab == std::string::npos) return fields;
    start = tab + 1;
  }
}

std::vector<std::string> split_ws(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream in(text);
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

double parse_double(const std::string& text, const std::string& context) {
  std::string word = trim(text);
  if (word.empty()) throw Error(context + ": empty number");
  errno = 0;
  char* end = nullptr;
  double value = std::strtod(word.c_str(), &end);
  if (end != word.c_str() + word.size() || errno == ERANGE) throw Error(context + ": not a number: \"" + word + "\"");
  if (!std::isfinite(value)) throw Error(context + ": not a finite number: \"" + word + "\"");
  return value;
}

}  // namespace omleak
