// Kit CDL conversion
#include "kit/cdl.h"

#include <algorithm>
#include <cctype>
#include <map>
#include <set>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/spice.h"

namespace omleak {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Parameters that only layout-versus-schematic tools read
const std::set<std::string>& cdl_only_parameters() {
  static const std::set<std::string> names = {"sa", "sb", "sd", "topography", "area", "perim"};
  return names;
}

struct Parameter {
  std::string name;
  std::string value;
};

std::string convert_device(const Statement& statement, const std::vector<std::string>& words, const std::string& file) {
  const std::string& name = words[0];
  if (words.size() < 6) fail_at(file, statement.line, name + ": a transistor needs four nodes and a class");
  std::string device_class = lower(words[5]);
  const auto& classes = cdl_device_classes();
  if (std::find(classes.begin(), classes.end(), device_class) == classes.end())
    fail_at(file, statement.line, fmt::format("{}: device class {} is not a transistor of the kit", name, words[5]));

  // Sort the parameters into kept and dropped
  std::vector<Parameter> kept;
  std::set<std::string> seen;
  for (size_t i = 6; i < words.size(); ++i) {
    size_t equals = words[i].find('=');
    if (equals == std::string::npos || equals == 0 || equals + 1 == words[i].size())
      fail_at(file, statement.line, fmt::format("{}: parameter '{}' is not name=value", name, words[i]));
    Parameter parameter{lower(words[i].substr(0, equals)), words[i].substr(equals + 1)};
    if (!seen.insert(parameter.name).second)
      fail_at(file, statement.line, fmt::format("{}: parameter {} is given twice", name, parameter.name));
    if (parameter.name == "w" || parameter.name == "l" || parameter.name == "m" || parameter.name == "nf") {
      double number = 0;
      if (!spice_value(parameter.value, number) || !(number > 0))
        fail_at(file, statement.line, fmt::format("{}: {}={} is not a number above 0", name, parameter.name, parameter.value));
      kept.push_back(parameter);
    } else if (parameter.name == "mult") {
      double number = 0;
      if (!spice_value(parameter.value, number) || number != 1)
        fail_at(file, statement.line, fmt::format("{}: mult={} is not 1, and only m is carried over", name, parameter.value));
    } else if (!cdl_only_parameters().count(parameter.name)) {
      fail_at(file, statement.line, fmt::format("{}: parameter {} is neither a size nor a known CDL parameter", name, parameter.name));
    }
  }
  for (const char* size : {"w", "l"})
    if (!seen.count(size)) fail_at(file, statement.line, fmt::format("{}: no {}", name, size));

  // Write w and l first, then m and nf
  std::stable_sort(kept.begin(), kept.end(), [](const Parameter& a, const Parameter& b) {
    auto rank = [](const std::string& key) { return key == "w" ? 0 : key == "l" ? 1 : key == "m" ? 2 : 3; };
    return rank(a.name) < rank(b.name);
  });
  std::string line = fmt::format("X{} {} {} {} {} sky130_fd_pr__{}", name.substr(1), words[1], words[2], words[3], words[4],
                                 device_class);
  for (const auto& parameter : kept) line += " " + parameter.name + "=" + parameter.value;
  return line;
}

}  // namespace

const std::vector<std::string>& cdl_device_classes() {
  static const std::vector<std::string> classes = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt",
                                                   "pfet_01v8_lvt"};
  return classes;
}

std::string convert_cdl(const std::string& text, const std::string& file, const std::vector<std::string>& cells) {
  std::vector<Statement> statements = text_statements(text, file);

  // Find each subcircuit's .SUBCKT line
  std::map<std::string, size_t> start;
  for (size_t i = 0; i < statements.size(); ++i) {
    std::vector<std::string> words = statement_words(statements[i].text);
    if (words.size() < 2 || lower(words[0]) != ".subckt") continue;
    if (!start.emplace(words[1], i).second)
      fail_at(file, statements[i].line, "subcircuit " + words[1] + " is defined twice");
  }

  std::string out = "* Converted from " + file + " by omleak at run time; do not edit\n";
  for (const auto& cell : cells) {
    auto found = start.find(cell);
    if (found == start.end()) fail_in(file, "holds no subcircuit " + cell);
    size_t first = found->second;
    std::vector<std::string> header = statement_words(statements[first].text);
    out += "\n.subckt";
    for (size_t i = 1; i < header.size(); ++i) out += " " + header[i];
    out += "\n";

    // Convert the devices up to .ENDS
    std::set<std::string> names;
    bool ended = false;
    for (size_t i = first + 1; i < statements.size() && !ended; ++i) {
      std::vector<std::string> words = statement_words(statements[i].text);
      std::string keyword = lower(words[0]);
      if (keyword == ".ends") {
        ended = true;
        break;
      }
      if (keyword[0] == '.') fail_at(file, statements[i].line, cell + ": " + words[0] + " inside the subcircuit");
      if (keyword[0] != 'm')
        fail_at(file, statements[i].line, fmt::format("{}: element {} is not a transistor (M), the only kind converted", cell, words[0]));
      std::string line = convert_device(statements[i], words, file);
      std::string instance = lower(line.substr(0, line.find(' ')));
      if (!names.insert(instance).second)
        fail_at(file, statements[i].line, cell + ": instance " + line.substr(0, line.find(' ')) + " would be written twice");
      out += line + "\n";
    }
    if (!ended) fail_at(file, statements[first].line, "subcircuit " + cell + " has no .ENDS");
    out += ".ends\n";
  }
  return out;
}

void write_converted_cdl(const fs::path& cdl, const std::vector<std::string>& cells, const fs::path& converted) {
  std::string text = convert_cdl(read_text(cdl), cdl.string(), cells);
  if (fs::exists(converted) && read_text(converted) == text) return;
  fs::create_directories(converted.parent_path());
  write_atomic(converted, text);
}

}  // namespace omleak
