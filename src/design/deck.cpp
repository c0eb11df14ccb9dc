// SPICE text of a mapped design
#include <cctype>

#include <fmt/format.h>

#include "design/detail.h"
#include "util/error.h"

namespace omleak::design {

namespace {

std::string upper(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

}  // namespace

DeckGroup write_group(const Netlist& netlist, const std::map<std::string, SubcktPorts>& subckts,
                      const std::string& prefix) {
  DeckGroup group;
  group.prefix = prefix;
  auto node_of = [&](const std::string& net) {
    std::string resolved = resolve(netlist, net);
    auto found = group.nodes.find(resolved);
    if (found != group.nodes.end()) return found->second;
    std::string node = fmt::format("{}_n{}", prefix, group.nodes.size());
    group.nodes[resolved] = node;
    return node;
  };

  // Inputs first, so that their nodes come first
  std::string sources;
  for (size_t j = 0; j < netlist.inputs.size(); ++j) {
    std::string node = node_of(netlist.inputs[j]);
    std::string name = fmt::format("v{}_in{}", prefix, j);
    sources += fmt::format("{} {} 0 DC 0\n", name, node);
    group.inputs.push_back(name);
  }

  // Instances, each with its own VPWR and VPB sources
  std::string text = fmt::format("* {} ({} instances)\n", netlist.top, netlist.instances.size());
  for (size_t k = 0; k < netlist.instances.size(); ++k) {
    const Instance& instance = netlist.instances[k];
    auto found = subckts.find(instance.cell);
    if (found == subckts.end())
      fail_at(netlist.file, instance.line, "cell " + instance.cell + " of instance " + instance.name + " has no netlist");
    std::string nodes;
    std::string pwr = fmt::format("{}_{}_pwr", prefix, k), pb = fmt::format("{}_{}_pb", prefix, k);
    for (const auto& port : found->second.ports) {
      std::string name = upper(port);
      if (name == "VPWR") {
        nodes += " " + pwr;
      } else if (name == "VPB") {
        nodes += " " + pb;
      } else if (name == "VGND" || name == "VNB") {
        nodes += " 0";
      } else {
        const std::string* net = nullptr;
        for (const auto& entry : instance.pins)
          if (upper(entry.first) == name) net = &entry.second;
        if (!net) {
          // Leave an unconnected pin on a node of its own
          nodes += fmt::format(" {}_{}_{}_open", prefix, k, port);
          continue;
        }
        std::string resolved = resolve(netlist, *net);
        if (resolved == "1'b0" || resolved == "1'b1")
          fail_at(netlist.file, instance.line, "pin " + port + " of " + instance.name + " is tied to a constant");
        nodes += " " + node_of(*net);
      }
    }
    for (const auto& entry : instance.pins) {
      bool is_port = false;
      for (const auto& port : found->second.ports) is_port |= upper(port) == upper(entry.first);
      if (!is_port)
        fail_at(netlist.file, instance.line, "pin " + entry.first + " of " + instance.name + " is not a port of " + instance.cell);
    }
    text += fmt::format("* {} {}\nx{}_{}{} {}\nv{} {} 0 DC {{vdd}}\nv{} {} 0 DC {{vdd}}\n", instance.name, instance.cell,
                        prefix, k, nodes, found->second.name, pwr, pwr, pb, pb);
    group.supplies.push_back("v" + pwr);
    group.supplies.push_back("v" + pb);
  }
  group.text = text + "* inputs\n" + sources;
  return group;
}

}  // namespace omleak::design
