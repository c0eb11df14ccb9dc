// Magic netlists and their DC view
#include "extract/extract.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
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

bool is_parameter(const std::string& word) {
  size_t at = word.find('=');
  return at != std::string::npos && at > 0 && at + 1 < word.size() && word.find('=', at + 1) == std::string::npos;
}

// Split an element's words into positional words and name=value parameters
void split_element(const std::vector<std::string>& words, const std::string& file, int line,
                   std::vector<std::string>& positional, std::vector<std::string>& parameters) {
  for (size_t i = 1; i < words.size(); ++i) {
    const std::string& word = words[i];
    if (word.find('=') != std::string::npos) {
      if (!is_parameter(word))
        fail_at(file, line, words[0] + ": parameter '" + word + "' is not name=value");
      parameters.push_back(word);
      continue;
    }
    if (!parameters.empty())
      fail_at(file, line, words[0] + ": '" + word + "' follows the parameters and is not name=value");
    positional.push_back(word);
  }
}

std::string base_of(const std::string& node) { return node.substr(0, node.find('.')); }

// Groups of nodes joined by resistors
class Groups {
 public:
  int add(const std::string& node) {
    auto [place, added] = index_.emplace(node, static_cast<int>(parent_.size()));
    if (added) {
      parent_.push_back(place->second);
      names_.push_back(node);
    }
    return place->second;
  }

  int root(int node) {
    while (parent_[node] != node) node = parent_[node] = parent_[parent_[node]];
    return node;
  }

  void join(int a, int b) { parent_[root(a)] = root(b); }

  int size() const { return static_cast<int>(parent_.size()); }
  const std::string& name(int node) const { return names_[node]; }
  int index(const std::string& node) const { return index_.at(node); }

 private:
  std::map<std::string, int> index_;
  std::vector<int> parent_;
  std::vector<std::string> names_;
};

// An M line, or an X line whose model names an nfet or a pfet
bool is_transistor(const Element& device) {
  std::string model = lower(device.model);
  bool fet = model.find("nfet") != std::string::npos || model.find("pfet") != std::string::npos;
  return fet || std::tolower(static_cast<unsigned char>(device.name[0])) == 'm';
}

}  // namespace

int MagicNetlist::transistors() const {
  int count = 0;
  for (const Element& device : devices)
    if (is_transistor(device)) ++count;
  return count;
}

MagicNetlist read_magic_netlist(const fs::path& file, const std::string& cell) {
  const std::string name = file.string();
  int last_line = 1;
  std::vector<Statement> statements = read_statements(file, &last_line);

  MagicNetlist netlist;
  netlist.file = file;
  netlist.cell = cell;

  // Find the subckt
  size_t at = 0;
  for (; at < statements.size(); ++at) {
    std::vector<std::string> words = statement_words(statements[at].text);
    if (words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == cell) break;
  }
  if (at == statements.size()) fail_at(name, last_line, "the file ends without .subckt " + cell);
  netlist.line = statements[at].line;
  std::vector<std::string> header = statement_words(statements[at].text);
  for (size_t i = 2; i < header.size(); ++i) {
    if (header[i].find('=') != std::string::npos)
      fail_at(name, netlist.line, ".subckt " + cell + " takes a parameter '" + header[i] + "'; Magic writes ports only");
    netlist.ports.push_back(header[i]);
  }

  // Read the elements up to .ends
  bool ended = false;
  for (++at; at < statements.size(); ++at) {
    const Statement& statement = statements[at];
    std::vector<std::string> words = statement_words(statement.text);
    std::string first = lower(words[0]);
    if (first == ".ends") {
      ended = true;
      break;
    }
    if (first[0] == '.') fail_at(name, statement.line, "control line " + words[0] + " inside .subckt " + cell);

    Element element;
    element.name = words[0];
    element.line = statement.line;
    std::vector<std::string> positional;
    split_element(words, name, statement.line, positional, element.parameters);
    char letter = first[0];
    if (letter == 'x' || letter == 'm') {
      if (positional.size() < 5)
        fail_at(name, statement.line, "device " + element.name + " needs four nodes and a model");
      element.model = positional.back();
      element.nodes.assign(positional.begin(), positional.end() - 1);
      netlist.devices.push_back(element);
    } else if (letter == 'r') {
      if (positional.size() != 3 || !spice_value(positional[2], element.ohms_or_farads) ||
          !(element.ohms_or_farads > 0))
        fail_at(name, statement.line, "resistor " + element.name + " needs two nodes and a finite value above 0");
      element.nodes = {positional[0], positional[1]};
      element.value = positional[2];
      netlist.resistors.push_back(element);
    } else if (letter == 'c') {
      // Magic writes a coupling capacitor of value 0 below its threshold (cthresh 0)
      if (positional.size() != 3 || !spice_value(positional[2], element.ohms_or_farads) ||
          !std::isfinite(element.ohms_or_farads) || element.ohms_or_farads < 0)
        fail_at(name, statement.line, "capacitor " + element.name + " needs two nodes and a finite value of 0 or more");
      element.nodes = {positional[0], positional[1]};
      element.value = positional[2];
      netlist.capacitors.push_back(element);
    } else {
      fail_at(name, statement.line, "unknown element letter '" + words[0].substr(0, 1) + "' in " + element.name);
    }
  }
  if (!ended) fail_at(name, netlist.line, ".subckt " + cell + " has no .ends");
  return netlist;
}

DcView short_resistors(const MagicNetlist& rc) {
  const std::string file = rc.file.string();

  // Gather every node, ports first
  Groups groups;
  for (const std::string& port : rc.ports) groups.add(port);
  for (const auto* list : {&rc.devices, &rc.resistors, &rc.capacitors})
    for (const Element& element : *list)
      for (const std::string& node : element.nodes) groups.add(node);
  std::map<int, std::string> port_of;
  for (const std::string& port : rc.ports) port_of[groups.index(port)] = port;

  // Join the two nodes of every resistor
  for (const Element& resistor : rc.resistors) {
    int a = groups.root(groups.index(resistor.nodes[0]));
    int b = groups.root(groups.index(resistor.nodes[1]));
    if (a == b) continue;
    auto port_a = port_of.find(a);
    auto port_b = port_of.find(b);
    if (port_a != port_of.end() && port_b != port_of.end())
      fail_at(file, resistor.line,
              "resistor " + resistor.name + " joins ports " + port_a->second + " and " + port_b->second);
    std::string port = port_a != port_of.end() ? port_a->second : port_b != port_of.end() ? port_b->second : "";
    port_of.erase(a);
    port_of.erase(b);
    groups.join(a, b);
    if (!port.empty()) port_of[groups.root(a)] = port;
  }

  // Collect the members of each group and the groups holding each base name
  std::map<int, std::vector<std::string>> members;
  std::map<std::string, std::set<int>> groups_of_base;
  for (int node = 0; node < groups.size(); ++node) {
    int root = groups.root(node);
    members[root].push_back(groups.name(node));
    groups_of_base[base_of(groups.name(node))].insert(root);
  }

  // Name each group
  std::map<std::string, std::string> renamed;
  for (auto& [root, names] : members) {
    std::sort(names.begin(), names.end());
    std::string chosen = names.front();
    auto port = port_of.find(root);
    std::string base = base_of(names.front());
    bool one_base = std::all_of(names.begin(), names.end(), [&](const std::string& n) { return base_of(n) == base; });
    if (port != port_of.end()) {
      chosen = port->second;
    } else if (one_base && !base.empty() && groups_of_base[base].size() == 1) {
      chosen = base;
    }
    for (const std::string& node : names) renamed[node] = chosen;
  }

  // Write the view
  DcView view;
  std::string body;
  auto line_of = [&](const Element& element, const std::vector<std::string>& tail) {
    std::string text = element.name;
    for (const std::string& node : element.nodes) text += " " + renamed.at(node);
    for (const std::string& word : tail) text += " " + word;
    return text + "\n";
  };
  // Short each transistor's diffusion resistance too. The kit's wrapper puts nrd*rsh, some 260 ohms,
  // between a terminal and an internal node, and the round-off of that conductance, about 1e-18 A, is
  // larger than the currents that hold a node between off transistors at -40 C.
  for (const Element& device : rc.devices) {
    std::vector<std::string> tail{device.model};
    bool transistor = is_transistor(device);
    for (const std::string& parameter : device.parameters) {
      std::string name = lower(parameter.substr(0, parameter.find('=')));
      if (transistor && (name == "nrd" || name == "nrs")) continue;
      tail.push_back(parameter);
    }
    if (transistor) {
      tail.push_back("nrd=0");
      tail.push_back("nrs=0");
    }
    body += line_of(device, tail);
    ++view.devices;
  }
  // Sort and number the capacitors afresh, because Magic writes the first ones in an order that
  // changes from run to run, and the view must be the same file for the same layout
  std::vector<std::vector<std::string>> kept;
  for (const Element& capacitor : rc.capacitors) {
    if (capacitor.ohms_or_farads == 0) {
      ++view.zero;
      continue;
    }
    std::string a = renamed.at(capacitor.nodes[0]), b = renamed.at(capacitor.nodes[1]);
    if (a == b) {
      ++view.dropped;
      continue;
    }
    if (b < a) std::swap(a, b);
    std::vector<std::string> words{a, b, capacitor.value};
    words.insert(words.end(), capacitor.parameters.begin(), capacitor.parameters.end());
    kept.push_back(std::move(words));
  }
  std::sort(kept.begin(), kept.end());
  for (const auto& words : kept) {
    body += "C" + std::to_string(view.capacitors);
    for (const auto& word : words) body += " " + word;
    body += "\n";
    ++view.capacitors;
  }
  view.resistors = static_cast<int>(rc.resistors.size());

  std::string ports;
  for (const std::string& port : rc.ports) ports += " " + port;
  view.text = fmt::format(
      "* DC view of {} written by omleak extract from {}, with every resistor and diffusion resistance shorted for "
      "DC\n"
      "* {} devices, {} resistors shorted, {} capacitors kept, {} dropped because their nodes merged, {} of value 0 "
      "dropped\n"
      ".subckt {}{}\n{}.ends\n",
      rc.cell, (rc.file.parent_path().filename() / rc.file.filename()).string(), view.devices, view.resistors,
      view.capacitors, view.dropped, view.zero, rc.cell, ports, body);
  return view;
}

}  // namespace omleak
