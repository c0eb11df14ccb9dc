// Switch-level view of a cell netlist
#include <cctype>

#include "calibrate/detail.h"
#include "util/error.h"
#include "util/files.h"

namespace omleak::calibrate {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

std::vector<Device> parse_devices(const std::string& subckt_text, const std::string& file, int first_line) {
  std::vector<std::string> lines = split_lines(subckt_text);

  // Join continuation lines
  std::vector<std::pair<std::string, int>> cards;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string line = trim(lines[i]);
    int number = first_line + static_cast<int>(i);
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+') {
      if (cards.empty()) fail_at(file, number, "continuation line without a card");
      cards.back().first += " " + line.substr(1);
      continue;
    }
    cards.push_back({line, number});
  }

  std::vector<Device> devices;
  for (const auto& [card, number] : cards) {
    std::vector<std::string> words = split_ws(card);
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
    // Skip the capacitors of an extracted view, which carry no DC current
    if (kind == '.' || kind == 'c') continue;
    if (kind != 'x' && kind != 'm') fail_at(file, number, "element " + words[0] + " is not a transistor");
    if (words.size() < 6) fail_at(file, number, "transistor " + words[0] + " needs four nodes and a model");
    Device device;
    device.name = words[0];
    device.drain = lower(words[1]);
    device.gate = lower(words[2]);
    device.source = lower(words[3]);
    device.body = lower(words[4]);
    device.model = lower(words[5]);
    for (size_t w = 6; w < words.size(); ++w) device.parameters += (w > 6 ? " " : "") + lower(words[w]);
    device.line = number;
    bool nfet = contains(device.model, "nfet");
    device.pfet = contains(device.model, "pfet");
    if (nfet == device.pfet) fail_at(file, number, "model " + words[5] + " is neither an nfet nor a pfet");
    devices.push_back(device);
  }
  if (devices.empty()) fail_at(file, first_line, "subckt has no transistor");
  return devices;
}

std::optional<LeakPaths> leak_paths(const std::vector<Device>& devices, const std::map<std::string, int>& known,
                                    const std::string& file) {
  std::map<std::string, int> level;
  for (const auto& [node, value] : known) level[lower(node)] = value;
  auto level_of = [&](const std::string& node) {
    auto found = level.find(node);
    return found == level.end() ? -1 : found->second;
  };
  auto is_on = [&](const Device& device) {
    int gate = level_of(device.gate);
    if (gate < 0) return -1;
    return device.pfet ? static_cast<int>(gate == 0) : static_cast<int>(gate == 1);
  };

  // Spread levels through devices that are on until nothing changes
  for (bool changed = true; changed;) {
    changed = false;
    for (const auto& device : devices) {
      if (is_on(device) != 1) continue;
      int drain = level_of(device.drain);
      int source = level_of(device.source);
      if (drain >= 0 && source >= 0 && drain != source)
        fail_at(file, device.line, device.name + " is on between both rails");
      if (drain >= 0 && source < 0) {
        level[device.source] = drain;
        changed = true;
      } else if (source >= 0 && drain < 0) {
        level[device.drain] = source;
        changed = true;
      }
    }
  }

  // Collect channels and junctions
  LeakPaths paths;
  for (size_t i = 0; i < devices.size(); ++i) {
    const Device& device = devices[i];
    int on = is_on(device);
    int drain = level_of(device.drain);
    int source = level_of(device.source);
    int body = level_of(device.body);
    if (on < 0 || drain < 0 || source < 0 || body < 0) return std::nullopt;
    if (on == 0 && drain != source) paths.channels.push_back(i);
    if (drain == source && drain != body) paths.junctions.push_back(i);
  }
  return paths;
}

std::string device_kind(const Device& device) { return device.model + " " + device.parameters; }

std::string twin_kind(const Device& device) {
  const std::string suffix = "_hvt";
  if (device.model.size() <= suffix.size() ||
      device.model.compare(device.model.size() - suffix.size(), suffix.size(), suffix) != 0)
    return "";
  return device.model.substr(0, device.model.size() - suffix.size()) + " " + device.parameters;
}

}  // namespace omleak::calibrate
