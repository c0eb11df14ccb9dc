// Verify configuration and bounds
#include <cmath>

#include <toml++/toml.hpp>

#include "kit/cdl.h"
#include "util/error.h"
#include "util/files.h"
#include "util/library_name.h"
#include "verify/detail.h"

namespace omleak::verify {

namespace {

int line_of(const toml::node& node) {
  return static_cast<int>(node.source().begin.line);
}

bool ends_with(const std::string& text, const std::string& end) {
  return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

toml::table parse_toml(const fs::path& file) {
  std::string text = read_text(file);
  try {
    return toml::parse(text, file.string());
  } catch (const toml::parse_error& error) {
    fail_at(file.string(), static_cast<int>(error.source().begin.line),
            std::string(error.description()));
  }
}

const toml::table& table_at(const toml::table& parent, const std::string& key,
                            const fs::path& file) {
  const toml::node* node = parent.get(key);
  if (!node) fail_at(file.string(), line_of(parent), "missing table [" + key + "]");
  const toml::table* table = node->as_table();
  if (!table) fail_at(file.string(), line_of(*node), "[" + key + "] is not a table");
  return *table;
}

const toml::array* array_of_tables(const toml::table& parent, const std::string& key,
                                   const fs::path& file) {
  const toml::node* node = parent.get(key);
  if (!node) return nullptr;
  const toml::array* array = node->as_array();
  if (!array || !array->is_array_of_tables())
    fail_at(file.string(), line_of(*node), "[[" + key + "]] is not an array of tables");
  return array;
}

std::string string_at(const toml::table& table, const std::string& key, const fs::path& file) {
  const toml::node* node = table.get(key);
  if (!node) fail_at(file.string(), line_of(table), "missing key " + key);
  std::optional<std::string> value = node->value<std::string>();
  if (!value) fail_at(file.string(), line_of(*node), key + " is not a string");
  return *value;
}

double number_at(const toml::table& table, const std::string& key, const fs::path& file) {
  const toml::node* node = table.get(key);
  if (!node) fail_at(file.string(), line_of(table), "missing key " + key);
  std::optional<double> value = node->value<double>();
  if (!value || !std::isfinite(*value))
    fail_at(file.string(), line_of(*node), key + " is not a finite number");
  return *value;
}

bool flag_at(const toml::table& table, const std::string& key, const fs::path& file) {
  const toml::node* node = table.get(key);
  if (!node) return false;
  std::optional<bool> value = node->value<bool>();
  if (!value) fail_at(file.string(), line_of(*node), key + " is not true or false");
  return *value;
}

}  // namespace

const ConfigCorner* VerifyConfig::corner(const std::string& name) const {
  for (const auto& entry : corners)
    if (entry.name == name) return &entry;
  return nullptr;
}

const ConfigSection* VerifyConfig::section(const std::string& name) const {
  for (const auto& entry : sections)
    if (entry.name == name) return &entry;
  return nullptr;
}

const ConfigCell* VerifyConfig::cell(const std::string& name) const {
  for (const auto& entry : cells)
    if (entry.name == name) return &entry;
  return nullptr;
}

const std::string& VerifyConfig::surrogate_of(const std::string& name) const {
  const ConfigSection* entry = section(name);
  if (!entry) throw Error(file.string() + ": no section " + name);
  return entry->surrogate.empty() ? entry->name : entry->surrogate;
}

VerifyConfig read_config(const fs::path& file, const fs::path& root) {
  toml::table document = parse_toml(file);
  VerifyConfig config;
  config.file = file;
  const std::string where = file.string();

  // Read the library name
  if (const toml::node* node = document.get("library")) {
    const toml::table* library = node->as_table();
    if (!library) fail_at(where, line_of(*node), "[library] is not a table");
    for (auto&& [key, value] : *library)
      if (key.str() != "name")
        fail_at(where, static_cast<int>(key.source().begin.line), "unknown key " + std::string(key.str()) + " in [library]");
    config.library_name = string_at(*library, "name", file);
    std::string problem = library_name_problem(config.library_name);
    if (!problem.empty()) fail_at(where, line_of(*library->get("name")), problem);
  }

  // Read the kit paths
  const toml::table& kit = table_at(document, "kit", file);
  config.models = expand_env(string_at(kit, "models", file), where + ": [kit] models");
  fs::path cdl;
  if (kit.get("cdl")) {
    cdl = expand_env(string_at(kit, "cdl", file), where + ": [kit] cdl");
    fs::path converted = expand_env(string_at(kit, "converted", file), where + ": [kit] converted");
    config.cells_spice = converted.is_absolute() ? converted : root / converted;
  } else {
    config.cells_spice = expand_env(string_at(kit, "cells_spice", file), where + ": [kit] cells_spice");
  }
  config.kit_liberty = expand_env(string_at(kit, "liberty", file), where + ": [kit] liberty");
  if (!ends_with(config.kit_liberty, ".lib") && !ends_with(config.kit_liberty, ".lib.gz"))
    fail_at(where, line_of(*kit.get("liberty")), "[kit] liberty must end in .lib, or in .lib.gz for gzipped files");

  // Read the simulator settings
  const toml::table& simulation = table_at(document, "simulation", file);
  config.ngspice = string_at(simulation, "ngspice", file);
  config.gmin = number_at(simulation, "gmin", file);
  if (config.gmin <= 0)
    fail_at(where, line_of(*simulation.get("gmin")), "gmin must be positive");

  // Read model sections
  if (const toml::array* sections = array_of_tables(document, "section", file)) {
    for (const toml::node& node : *sections) {
      const toml::table& table = *node.as_table();
      ConfigSection section{string_at(table, "name", file), string_at(table, "lib", file), ""};
      if (table.get("surrogate")) section.surrogate = string_at(table, "surrogate", file);
      if (config.section(section.name))
        fail_at(where, line_of(table), "section " + section.name + " is listed twice");
      config.sections.push_back(section);
    }
  }
  if (config.sections.empty()) fail_in(where, "lists no [[section]]");
  for (const auto& section : config.sections)
    if (!section.surrogate.empty() && !config.section(section.surrogate))
      fail_in(where, "section " + section.name + " takes the surrogate of unknown section " + section.surrogate);

  // Read corners
  if (const toml::array* corners = array_of_tables(document, "corner", file)) {
    for (const toml::node& node : *corners) {
      const toml::table& table = *node.as_table();
      ConfigCorner corner;
      corner.name = string_at(table, "name", file);
      corner.vdd = number_at(table, "vdd", file);
      corner.temp = number_at(table, "temp", file);
      corner.section = string_at(table, "section", file);
      if (config.corner(corner.name))
        fail_at(where, line_of(table), "corner " + corner.name + " is listed twice");
      if (!config.section(corner.section))
        fail_at(where, line_of(table), "corner " + corner.name + " names unknown section " +
                                           corner.section);
      if (corner.vdd <= 0) fail_at(where, line_of(table), "corner " + corner.name + " has vdd <= 0");
      config.corners.push_back(corner);
    }
  }

  // Read cells
  if (const toml::array* cells = array_of_tables(document, "cell", file)) {
    for (const toml::node& node : *cells) {
      const toml::table& table = *node.as_table();
      ConfigCell cell;
      cell.name = string_at(table, "name", file);
      cell.kit = flag_at(table, "kit", file);
      if (!cell.kit) {
        fs::path netlist = string_at(table, "netlist", file);
        cell.netlist = netlist.is_absolute() ? netlist : root / netlist;
      }
      if (table.get("extracted")) {
        fs::path extracted = string_at(table, "extracted", file);
        cell.extracted = extracted.is_absolute() ? extracted : root / extracted;
      }
      if (config.cell(cell.name))
        fail_at(where, line_of(table), "cell " + cell.name + " is listed twice");
      config.cells.push_back(cell);
    }
  }

  // Convert the kit cells of a CDL kit
  if (!cdl.empty()) {
    std::vector<std::string> kit_cells;
    for (const auto& cell : config.cells)
      if (cell.kit) kit_cells.push_back(cell.name);
    write_converted_cdl(cdl.is_absolute() ? cdl : root / cdl, kit_cells, config.cells_spice);
  }
  return config;
}

Spec read_spec(const fs::path& file) {
  toml::table document = parse_toml(file);
  Spec spec;
  spec.file = file;
  const std::string where = file.string();

  spec.relative_pct = number_at(document, "relative_pct", file);
  if (spec.relative_pct <= 0)
    fail_at(where, line_of(*document.get("relative_pct")), "relative_pct must be positive");

  // Read the characterised range
  const toml::node* range = document.get("characterised_c");
  if (!range) fail_in(where, "missing key characterised_c");
  const toml::array* pair = range->as_array();
  if (!pair || pair->size() != 2 || !(*pair)[0].value<double>() || !(*pair)[1].value<double>())
    fail_at(where, line_of(*range), "characterised_c is not a pair of numbers");
  spec.characterised_low = *(*pair)[0].value<double>();
  spec.characterised_high = *(*pair)[1].value<double>();
  if (spec.characterised_low >= spec.characterised_high)
    fail_at(where, line_of(*range), "characterised_c is not increasing");

  // Read classes
  const toml::array* classes = array_of_tables(document, "class", file);
  if (!classes || classes->empty()) fail_in(where, "lists no [[class]]");
  for (const toml::node& node : *classes) {
    const toml::table& table = *node.as_table();
    CellClass cell_class{string_at(table, "name", file), number_at(table, "absolute_fw", file)};
    if (cell_class.absolute_fw <= 0)
      fail_at(where, line_of(table), "class " + cell_class.name + " has absolute_fw <= 0");
    const toml::node* cells = table.get("cells");
    if (!cells || !cells->as_array())
      fail_at(where, line_of(table), "class " + cell_class.name + " has no cells list");
    for (const toml::node& entry : *cells->as_array()) {
      std::optional<std::string> cell = entry.value<std::string>();
      if (!cell) fail_at(where, line_of(entry), "a cell name is not a string");
      if (spec.class_of.count(*cell))
        fail_at(where, line_of(entry), "cell " + *cell + " is in two classes");
      spec.class_of[*cell] = cell_class;
    }
  }
  return spec;
}

}  // namespace omleak::verify
