// Direct-value store
#include <algorithm>
#include <cctype>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/spice.h"
#include "verify/detail.h"

namespace omleak::verify {

namespace {

const char* const store_header = "key\tcorner\twhen\tpower_w";

bool is_key(const std::string& text) {
  return text.size() == 16 && std::all_of(text.begin(), text.end(), [](char c) {
           return std::isdigit(static_cast<unsigned char>(c)) || (c >= 'a' && c <= 'f');
         });
}

bool has_space(const std::string& text) {
  return std::any_of(text.begin(), text.end(), [](char c) { return std::isspace(static_cast<unsigned char>(c)); });
}

}  // namespace

std::string models_key(const VerifyConfig& config, const ConfigSection& section) {
  return read_models(config.models).fingerprint + "\n.lib " + section.lib;
}

Fingerprint deck_inputs(const VerifyConfig& config, const ConfigSection& section, const std::string& deck_template) {
  Fingerprint fingerprint;
  fingerprint.add(models_key(config, section));
  fingerprint.add(fmt::format("{:.17g}", config.gmin));
  fingerprint.add(config.ngspice);
  for (const auto& setting : ngspice_settings()) fingerprint.add(setting);
  fingerprint.add(deck_template);
  return fingerprint;
}

std::vector<std::string> direct_keys(const Fingerprint& inputs, const std::string& netlist, const LibCell& cell,
                                     const Subckt& subckt, const std::vector<CornerRun>& corners,
                                     const std::string& file) {
  Fingerprint fingerprint = inputs;
  fingerprint.add(netlist);

  // Number the states from 1 in the order of their levels
  std::vector<const LibState*> states;
  for (const auto& state : cell.states) states.push_back(&state);
  std::sort(states.begin(), states.end(),
            [](const LibState* a, const LibState* b) { return a->levels < b->levels; });
  for (size_t i = 0; i < states.size(); ++i) {
    Probe probe = make_probe(static_cast<int>(i + 1), cell, *states[i], subckt, file);
    fingerprint.add(probe.instance);
    for (const auto& output : probe.outputs) fingerprint.add(output.pin + (output.high ? " high" : " low"));
  }

  std::vector<std::string> keys;
  for (const auto& corner : corners) {
    Fingerprint at_corner = fingerprint;
    at_corner.add(fmt::format("{:.17g} {:.17g}", corner.vdd, corner.temp));
    keys.push_back(at_corner.hex());
  }
  return keys;
}

std::vector<StoredValue> read_store(const fs::path& file) {
  std::vector<StoredValue> rows;
  if (!fs::exists(file)) return rows;
  const std::string name = file.string();
  std::string text = read_text(file);
  std::vector<std::string> lines = split_lines(text);

  // Every row is written whole with its newline, so a file that ends without one was cut short
  if (lines.empty()) fail_at(name, 1, "empty store file, no header");
  if (text.back() != '\n')
    fail_at(name, static_cast<int>(lines.size()), "truncated: the last line has no newline");
  if (lines[0] != store_header) fail_at(name, 1, "missing or wrong column header");

  std::set<std::tuple<std::string, std::string, std::string>> seen;
  for (size_t i = 1; i < lines.size(); ++i) {
    int number = static_cast<int>(i + 1);
    std::vector<std::string> columns = split_tabs(lines[i]);
    if (columns.size() != 4) fail_at(name, number, fmt::format("expected 4 columns, found {}", columns.size()));
    StoredValue row{columns[0], columns[1], columns[2], 0, number};
    if (!is_key(row.key)) fail_at(name, number, "key \"" + row.key + "\" is not 16 hex digits");
    if (row.corner.empty() || has_space(row.corner)) fail_at(name, number, "garbled corner \"" + row.corner + "\"");
    if (row.when.empty() || has_space(row.when)) fail_at(name, number, "garbled when \"" + row.when + "\"");
    if (columns[3] != trim(columns[3])) fail_at(name, number, "garbled power \"" + columns[3] + "\"");
    try {
      row.power_w = parse_double(columns[3], "power_w");
    } catch (const Error& error) {
      fail_at(name, number, error.what());
    }
    if (!seen.insert({row.key, row.corner, row.when}).second)
      fail_at(name, number, "corner " + row.corner + " state " + row.when + " is stored twice under key " + row.key);
    rows.push_back(row);
  }
  return rows;
}

std::string format_store(const std::vector<StoredValue>& rows) {
  std::string text = std::string(store_header) + "\n";
  for (const auto& row : rows) text += fmt::format("{}\t{}\t{}\t{:.17g}\n", row.key, row.corner, row.when, row.power_w);
  return text;
}

}  // namespace omleak::verify
