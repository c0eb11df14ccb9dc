// Input vectors of a design
#include <set>

#include "design/detail.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak::design {

namespace {

std::string port_of(const std::string& bit) {
  size_t bracket = bit.find('[');
  return bracket == std::string::npos ? bit : bit.substr(0, bracket);
}

}  // namespace

std::vector<Vector> read_vectors(const std::string& text, const std::string& file, const Netlist& netlist) {
  // Input ports and their bits, MSB first
  std::vector<std::string> ports;
  std::map<std::string, std::vector<std::string>> bits_of;
  for (const auto& bit : netlist.inputs) {
    std::string port = port_of(bit);
    if (!bits_of.count(port)) ports.push_back(port);
    bits_of[port].push_back(bit);
  }

  std::vector<Vector> vectors;
  std::set<std::string> names;
  std::vector<std::string> lines = split_lines(text);
  for (size_t i = 0; i < lines.size(); ++i) {
    int number = static_cast<int>(i + 1);
    std::string line = trim(lines[i].substr(0, lines[i].find('#')));
    if (line.empty()) continue;
    std::vector<std::string> words = split_ws(line);
    Vector vector;
    vector.name = words[0];
    vector.line = number;
    if (vector.name.find('=') != std::string::npos) fail_at(file, number, "a vector starts with its name");
    if (!names.insert(vector.name).second) fail_at(file, number, "vector " + vector.name + " is given twice");

    // Read PORT=BITS
    std::set<std::string> given;
    for (size_t w = 1; w < words.size(); ++w) {
      size_t equals = words[w].find('=');
      if (equals == std::string::npos) fail_at(file, number, "\"" + words[w] + "\" is not PORT=BITS");
      std::string port = words[w].substr(0, equals);
      std::string value = words[w].substr(equals + 1);
      auto found = bits_of.find(port);
      if (found == bits_of.end())
        fail_at(file, number, "vector " + vector.name + " sets " + port + ", which is not an input of " + netlist.top);
      if (!given.insert(port).second) fail_at(file, number, "vector " + vector.name + " sets " + port + " twice");
      if (value.size() != found->second.size())
        fail_at(file, number, "vector " + vector.name + " gives " + port + " " + std::to_string(value.size()) +
                                  " bits where it has " + std::to_string(found->second.size()));
      for (size_t b = 0; b < value.size(); ++b) {
        if (value[b] != '0' && value[b] != '1')
          fail_at(file, number, "vector " + vector.name + " gives " + port + " the bit '" + value[b] + "'");
        vector.levels[found->second[b]] = value[b] - '0';
      }
    }

    // Check that every input is set
    std::string missing;
    for (const auto& port : ports)
      if (!given.count(port)) missing += (missing.empty() ? "" : " ") + port;
    if (!missing.empty()) fail_at(file, number, "vector " + vector.name + " leaves out " + missing);
    vectors.push_back(vector);
  }
  if (vectors.empty()) fail_in(file, "holds no vector");
  return vectors;
}

}  // namespace omleak::design
