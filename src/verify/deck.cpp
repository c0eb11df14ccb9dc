// Verify deck
#include <algorithm>
#include <cctype>
#include <map>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "verify/detail.h"

namespace omleak::verify {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

const char* const supply_pins[] = {"VPWR", "VPB", "VGND", "VNB"};

bool supply_high(const std::string& pin) { return pin == "VPWR" || pin == "VPB"; }

// Fill every @NAME@ placeholder in one pass, so that filled text is never scanned again
std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& template_file) {
  for (const auto& entry : values) {
    const std::string& key = entry.first;
    size_t at = text.find(key);
    if (at == std::string::npos) fail_in(template_file, "has no placeholder " + key);
    if (text.find(key, at + key.size()) != std::string::npos)
      fail_in(template_file, "has placeholder " + key + " twice");
  }
  std::string out;
  size_t at = 0;
  while (at < text.size()) {
    size_t next = std::string::npos;
    const std::pair<const std::string, std::string>* hit = nullptr;
    for (const auto& entry : values) {
      size_t found = text.find(entry.first, at);
      if (found < next) {
        next = found;
        hit = &entry;
      }
    }
    if (!hit) {
      out += text.substr(at);
      break;
    }
    out += text.substr(at, next - at) + hit->second;
    at = next + hit->first.size();
  }
  return out;
}

}  // namespace

Subckt find_subckt(const std::string& text, const std::string& name, const std::string& file) {
  std::vector<std::string> lines = split_lines(text);
  std::string wanted = lower(name);
  Subckt found;

  for (size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> words = split_ws(lines[i]);
    if (words.size() < 2 || lower(words[0]) != ".subckt" || lower(words[1]) != wanted) continue;
    if (found.line) fail_at(file, static_cast<int>(i + 1), "subckt " + name + " is defined twice");
    found.name = words[1];
    found.line = static_cast<int>(i + 1);

    // Join continuation lines of the header
    size_t end = i + 1;
    while (end < lines.size() && !trim(lines[end]).empty() && trim(lines[end])[0] == '+') {
      for (const auto& word : split_ws(trim(lines[end]).substr(1))) words.push_back(word);
      ++end;
    }
    for (size_t w = 2; w < words.size(); ++w) {
      if (words[w].find('=') != std::string::npos || lower(words[w]) == "params:") break;
      found.ports.push_back(words[w]);
    }

    // Copy the body through .ends
    std::string body;
    size_t last = i;
    bool closed = false;
    for (; last < lines.size(); ++last) {
      body += lines[last] + "\n";
      std::vector<std::string> body_words = split_ws(lines[last]);
      if (!body_words.empty() && lower(body_words[0]) == ".ends") {
        closed = true;
        break;
      }
    }
    if (!closed) fail_at(file, found.line, "subckt " + name + " has no .ends");
    found.text = body;
    i = last;
  }
  if (!found.line) fail_in(file, "defines no subckt " + name);
  if (found.ports.empty()) fail_at(file, found.line, "subckt " + name + " has no ports");
  return found;
}

Probe make_probe(int index, const LibCell& cell, const LibState& state, const Subckt& subckt,
                 const std::string& file) {
  Probe probe;
  probe.cell = cell.name;
  probe.when = state.when;
  probe.levels = state.levels;
  std::vector<std::string> inputs = cell.inputs();

  // Check that every pin and supply is a port
  for (const auto& pin : cell.pins) {
    bool present = std::any_of(subckt.ports.begin(), subckt.ports.end(),
                               [&](const std::string& port) { return lower(port) == lower(pin.name); });
    if (!present) fail_at(file, pin.line, "pin " + pin.name + " is not a port of subckt " + subckt.name);
  }
  for (const char* supply : supply_pins) {
    bool present = std::any_of(subckt.ports.begin(), subckt.ports.end(),
                               [&](const std::string& port) { return lower(port) == lower(supply); });
    if (!present)
      fail_at(file, cell.line, std::string("subckt ") + subckt.name + " has no port " + supply);
  }

  // Write the instance and one source per driven port
  std::string nodes;
  std::string sources;
  for (const auto& port : subckt.ports) {
    std::string node = fmt::format("s{}_{}", index, lower(port));
    nodes += " " + node;
    std::string upper = port;
    for (char& c : upper) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));

    const LibPin* pin = nullptr;
    for (const auto& candidate : cell.pins)
      if (lower(candidate.name) == lower(port)) pin = &candidate;

    bool is_supply = std::find(std::begin(supply_pins), std::end(supply_pins), upper) != std::end(supply_pins);
    if (is_supply && pin) fail_at(file, pin->line, "pin " + pin->name + " is also a supply");

    bool high = false;
    if (is_supply) {
      high = supply_high(upper);
    } else if (!pin) {
      fail_at(file, cell.line, "port " + port + " of subckt " + subckt.name + " is not a pin of cell " + cell.name);
    } else if (pin->direction == "output") {
      bool level = evaluate_function(pin->function, inputs, state.levels, file, pin->line);
      probe.outputs.push_back({pin->name, node, level});
      continue;
    } else {
      size_t input = static_cast<size_t>(std::find(inputs.begin(), inputs.end(), pin->name) - inputs.begin());
      high = state.levels[input] != 0;
    }
    SourceProbe source{fmt::format("v{}_{}", index, lower(port)), node, high};
    sources += fmt::format("{} {} 0 DC {}\n", source.name, source.node, high ? "{vdd}" : "0");
    probe.sources.push_back(source);
  }
  probe.instance = fmt::format("* {} {}\nx{}{} {}\n{}", cell.name, state.when, index, nodes,
                               subckt.name, sources);
  return probe;
}

ModelCopy use_model_copy(DeckInput& input, const std::string& deck_name, const fs::path& copies) {
  std::string text;
  for (const auto& netlist : input.netlists) text += netlist + "\n";
  for (const auto& probe : input.probes) text += probe.instance + "\n";
  ModelCopy copy = models_for_deck(input.models, text, deck_name, fs::current_path(), copies);
  input.models = copy.lib(input.lib_entry);
  return copy;
}

std::string build_deck(const std::string& deck_template, const std::string& template_file,
                       const DeckInput& input) {
  std::vector<std::string> lines = split_lines(deck_template);
  if (lines.empty() || trim(lines[0]).empty() || lines[0].find('@') != std::string::npos)
    fail_at(template_file, 1, "the first line must be a SPICE title line");
  if (input.corners.empty()) fail_in(template_file, "a deck needs at least one corner");

  std::string netlists;
  for (const auto& netlist : input.netlists) netlists += netlist + "\n";

  std::string instances;
  for (const auto& probe : input.probes) instances += probe.instance + "\n";

  // Keep only the printed vectors in each plot
  // A plot of every node and branch of a few hundred instances made each corner's prints take about
  // 5 s on the tt deck; saved alone they take well under one.
  std::vector<std::string> printed;
  for (const auto& probe : input.probes) {
    for (const auto& source : probe.sources) {
      printed.push_back("v(" + source.node + ")");
      printed.push_back("i(" + source.name + ")");
    }
    for (const auto& output : probe.outputs) printed.push_back("v(" + output.node + ")");
  }
  std::string save;
  for (size_t i = 0; i < printed.size(); ++i)
    save += (i % 10 == 0 ? (i == 0 ? "save " : "\nsave ") : " ") + printed[i];

  // Solve one operating point per corner
  std::string corners;
  for (const auto& corner : input.corners) {
    corners += fmt::format("* {}\n", corner.name);
    // Set VDD on each high source: alter keeps the parsed circuit, where alterparam would need a reset
    for (const auto& probe : input.probes)
      for (const auto& source : probe.sources)
        if (source.high) corners += fmt::format("alter {} dc={:.12g}\n", source.name, corner.vdd);
    corners += fmt::format("option temp={:.12g}\noption gmin={:.6g}\n", corner.temp, input.gmin);
    corners += "destroy all\nop\n";
    corners += fmt::format("echo omleak corner {} $curplot\n", corner.name);
    for (const auto& probe : input.probes) {
      std::string vectors;
      for (const auto& source : probe.sources) vectors += fmt::format(" v({}) i({})", source.node, source.name);
      for (const auto& output : probe.outputs) vectors += fmt::format(" v({})", output.node);
      corners += "print" + vectors + "\n";
    }
  }

  std::map<std::string, std::string> values = {
      {"@MODELS@", input.models.string()},
      {"@SECTION@", input.lib_entry},
      {"@VDD@", fmt::format("{:.12g}", input.corners.front().vdd)},
      {"@NETLISTS@", netlists},
      {"@INSTANCES@", instances},
      {"@CORNERS@", corners},
      {"@SAVE@", save},
  };
  std::string deck = fill(deck_template, values, template_file);
  return deck;
}

}  // namespace omleak::verify
