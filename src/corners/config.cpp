// Library configuration
#include "corners/config.h"

#include <algorithm>
#include <cmath>
#include <initializer_list>
#include <set>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "kit/cdl.h"
#include "util/error.h"
#include "util/files.h"
#include "util/library_name.h"

namespace omleak {

namespace {

int line_of(const toml::node& node) {
  return std::max(1, static_cast<int>(node.source().begin.line));
}

bool ends_with(const std::string& text, const std::string& end) {
  return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

toml::table parse_toml(const fs::path& file) {
  if (!fs::is_regular_file(file)) fail_in(file.string(), "cannot be read");
  try {
    return toml::parse_file(file.string());
  } catch (const toml::parse_error& error) {
    fail_at(file.string(), std::max(1, static_cast<int>(error.source().begin.line)),
            std::string(error.description()));
  }
}

// Typed access to one table whose keys are all known
class Fields {
 public:
  Fields(const toml::table& table, const std::string& file, const std::string& where,
         std::initializer_list<const char*> keys)
      : table_(table), file_(file), where_(where), line_(line_of(table)) {
    std::set<std::string> known(keys.begin(), keys.end());
    const toml::key* unknown = nullptr;
    for (auto&& [key, node] : table) {
      if (known.count(std::string(key.str()))) continue;
      if (!unknown || key.source().begin.line < unknown->source().begin.line) unknown = &key;
    }
    if (unknown)
      fail_at(file_, std::max(1, static_cast<int>(unknown->source().begin.line)),
              "unknown key '" + std::string(unknown->str()) + "' in " + where_);
  }

  int line() const { return line_; }
  const std::string& file() const { return file_; }

  const toml::node* find(const std::string& key) const { return table_.get(key); }

  const toml::node& need(const std::string& key) const {
    const toml::node* node = find(key);
    if (!node) fail_at(file_, line_, where_ + " has no '" + key + "'");
    return *node;
  }

  std::string text(const std::string& key) const { return as_text(need(key), key); }

  std::optional<std::string> optional_text(const std::string& key) const {
    const toml::node* node = find(key);
    if (!node) return std::nullopt;
    return as_text(*node, key);
  }

  double number(const std::string& key) const { return as_number(need(key), key); }

  std::optional<double> optional_number(const std::string& key) const {
    const toml::node* node = find(key);
    if (!node) return std::nullopt;
    return as_number(*node, key);
  }

  int integer(const std::string& key) const {
    const toml::node& node = need(key);
    if (!node.is_integer()) fail_at(file_, line_of(node), "'" + key + "' must be an integer");
    return static_cast<int>(node.as_integer()->get());
  }

  bool flag(const std::string& key) const { return as_flag(need(key), key); }

  std::optional<bool> optional_flag(const std::string& key) const {
    const toml::node* node = find(key);
    if (!node) return std::nullopt;
    return as_flag(*node, key);
  }

  const toml::table& table(const std::string& key) const {
    const toml::node& node = need(key);
    if (!node.is_table()) fail_at(file_, line_of(node), "'" + key + "' must be a table");
    return *node.as_table();
  }

  const toml::array& array(const std::string& key) const {
    const toml::node& node = need(key);
    if (!node.is_array()) fail_at(file_, line_of(node), "'" + key + "' must be an array");
    return *node.as_array();
  }

  std::vector<std::string> texts(const std::string& key) const {
    std::vector<std::string> values;
    for (const toml::node& item : array(key)) values.push_back(as_text(item, key));
    return values;
  }

  std::vector<const toml::table*> tables(const std::string& key, bool required) const {
    std::vector<const toml::table*> entries;
    if (!required && !find(key)) return entries;
    const toml::node& node = need(key);
    if (!node.is_array_of_tables()) fail_at(file_, line_of(node), "'" + key + "' must be an array of tables");
    for (const toml::node& item : *node.as_array()) entries.push_back(item.as_table());
    return entries;
  }

  double as_number(const toml::node& node, const std::string& key) const {
    if (node.is_integer()) return static_cast<double>(node.as_integer()->get());
    if (!node.is_floating_point()) fail_at(file_, line_of(node), "'" + key + "' must be a number");
    double value = node.as_floating_point()->get();
    if (!std::isfinite(value)) fail_at(file_, line_of(node), "'" + key + "' must be finite");
    return value;
  }

  std::string as_text(const toml::node& node, const std::string& key) const {
    if (!node.is_string()) fail_at(file_, line_of(node), "'" + key + "' must be a string");
    return node.as_string()->get();
  }

  bool as_flag(const toml::node& node, const std::string& key) const {
    if (!node.is_boolean()) fail_at(file_, line_of(node), "'" + key + "' must be true or false");
    return node.as_boolean()->get();
  }

  // Expand $PDK_ROOT and similar, then anchor a relative path at root
  fs::path path(const std::string& key, const fs::path& root) const {
    const toml::node& node = need(key);
    std::string expanded = expand_env(as_text(node, key), file_ + ":" + std::to_string(line_of(node)));
    fs::path value(expanded);
    return value.is_relative() ? root / value : value;
  }

 private:
  const toml::table& table_;
  std::string file_;
  std::string where_;
  int line_;
};

Corner read_corner(const Fields& fields) {
  Corner corner;
  corner.name = fields.text("name");
  corner.process = fields.text("process");
  corner.vdd = fields.number("vdd");
  corner.temp = fields.number("temp");
  corner.res = fields.optional_text("res").value_or("");
  corner.cap = fields.optional_text("cap").value_or("");

  // Check the values
  static const std::set<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};
  auto line = [&](const char* key) { return line_of(fields.need(key)); };
  if (corner.name.empty()) fail_at(fields.file(), line("name"), "corner has an empty name");
  if (!processes.count(corner.process))
    fail_at(fields.file(), line("process"), "corner " + corner.name + ": unknown process '" + corner.process + "'");
  if (!(corner.vdd > 0)) fail_at(fields.file(), line("vdd"), "corner " + corner.name + ": vdd must be above 0 V");
  for (const char* key : {"res", "cap"}) {
    const std::string& level = std::string(key) == "res" ? corner.res : corner.cap;
    if (!level.empty() && level != "high" && level != "low")
      fail_at(fields.file(), line(key),
              "corner " + corner.name + ": " + key + " must be \"high\" or \"low\", not '" + level + "'");
  }
  return corner;
}

template <typename Item>
void check_unique(const std::vector<Item>& items, const std::vector<int>& lines, const std::string& file,
                  const std::string& kind) {
  std::map<std::string, int> first;
  for (size_t i = 0; i < items.size(); ++i) {
    auto [place, added] = first.emplace(items[i].name, lines[i]);
    if (!added)
      fail_at(file, lines[i],
              kind + " '" + items[i].name + "' is listed twice (first on line " + std::to_string(place->second) + ")");
  }
}

}  // namespace

const Section& Config::section(const std::string& name) const {
  for (const Section& entry : sections)
    if (entry.name == name) return entry;
  fail_in(file.string(), "no section named '" + name + "'");
}

const CellSpec& Config::cell(const std::string& name) const {
  for (const CellSpec& entry : cells)
    if (entry.name == name) return entry;
  fail_in(file.string(), "no cell named '" + name + "'");
}

std::vector<Corner> Config::corners_of(const std::string& section_name) const {
  std::vector<Corner> found;
  for (const Corner& corner : corners)
    if (corner.section == section_name) found.push_back(corner);
  return found;
}

const Section& Config::surrogate_section(const Corner& corner) const {
  const Section& own = section(corner.section);
  return own.surrogate.empty() ? own : section(own.surrogate);
}

std::string Config::kit_liberty(const std::string& corner) const {
  static const std::string placeholder = "{corner}";
  std::string path = kit.liberty_pattern;
  for (size_t at = path.find(placeholder); at != std::string::npos; at = path.find(placeholder, at + corner.size()))
    path.replace(at, placeholder.size(), corner);
  return path;
}

Config load_config(const fs::path& file, const fs::path& root) {
  const std::string name = file.string();
  toml::table document = parse_toml(file);
  Fields top(document, name, "the configuration",
             {"kit", "simulation", "plan", "section", "cell", "corner", "left_out", "slurm", "extract", "library"});

  Config config;
  config.file = file;
  config.root = root;

  // Read the library name
  if (top.find("library")) {
    Fields library(top.table("library"), name, "[library]", {"name"});
    config.library_name = library.text("name");
    std::string problem = library_name_problem(config.library_name);
    if (!problem.empty()) fail_at(name, line_of(library.need("name")), problem);
  }

  // Read the kit paths
  {
    Fields kit(top.table("kit"), name, "[kit]",
               {"models", "cells_spice", "cdl", "converted", "liberty", "lef", "header_template", "vdd_range_v"});
    config.kit.models = kit.path("models", root);

    // Take the kit's cells as SPICE, or as CDL that is converted at run time
    const toml::node* spice = kit.find("cells_spice");
    const toml::node* cdl = kit.find("cdl");
    const toml::node* converted = kit.find("converted");
    if (spice && (cdl || converted))
      fail_at(name, line_of(*spice), "[kit] takes either 'cells_spice' or 'cdl' with 'converted', not both");
    if (spice) {
      config.kit.cells_spice = kit.path("cells_spice", root);
    } else {
      if (!cdl) fail_at(name, kit.line(), "[kit] needs 'cells_spice', or 'cdl' with 'converted'");
      if (!converted) fail_at(name, line_of(*cdl), "[kit] 'cdl' needs 'converted', the SPICE file it is written to");
      config.kit.cdl = kit.path("cdl", root);
      config.kit.cells_spice = kit.path("converted", root);
      if (!fs::is_regular_file(config.kit.cdl))
        fail_at(name, line_of(*cdl), "kit CDL does not exist: " + config.kit.cdl.string());
    }
    config.kit.liberty_pattern = kit.path("liberty", root).string();
    config.kit.lef = kit.path("lef", root);
    config.kit.header_template = kit.text("header_template");
    if (config.kit.liberty_pattern.find("{corner}") == std::string::npos)
      fail_at(name, line_of(kit.need("liberty")), "'liberty' must hold the {corner} placeholder");
    if (!ends_with(config.kit.liberty_pattern, ".lib") && !ends_with(config.kit.liberty_pattern, ".lib.gz"))
      fail_at(name, line_of(kit.need("liberty")), "'liberty' must end in .lib, or in .lib.gz for gzipped files");
    if (config.kit.header_template.empty())
      fail_at(name, line_of(kit.need("header_template")), "'header_template' is empty");

    // Read the devices' supply range
    const toml::array& range = kit.array("vdd_range_v");
    int range_line = line_of(kit.need("vdd_range_v"));
    if (range.size() != 2) fail_at(name, range_line, "'vdd_range_v' must hold two voltages");
    config.kit.vdd_low = kit.as_number(range[0], "vdd_range_v");
    config.kit.vdd_high = kit.as_number(range[1], "vdd_range_v");
    if (!(config.kit.vdd_low > 0) || !(config.kit.vdd_low < config.kit.vdd_high))
      fail_at(name, range_line, "'vdd_range_v' must run from low to high above 0 V");
  }

  // Read the simulator settings
  {
    Fields simulation(top.table("simulation"), name, "[simulation]", {"ngspice", "gmin", "resolution_fw"});
    config.ngspice = simulation.text("ngspice");
    config.gmin = simulation.number("gmin");
    config.resolution_fw = simulation.number("resolution_fw");
    if (!(config.gmin > 0)) fail_at(name, line_of(simulation.need("gmin")), "'gmin' must be above 0 S");
    if (!(config.resolution_fw > 0))
      fail_at(name, line_of(simulation.need("resolution_fw")), "'resolution_fw' must be above 0 fW");
  }

  // Read the Slurm settings
  if (top.find("slurm")) {
    Fields slurm(top.table("slurm"), name, "[slurm]", {"options", "cpus_per_task"});
    if (slurm.find("options")) config.slurm.options = slurm.texts("options");
    if (slurm.find("cpus_per_task")) config.slurm.cpus_per_task = slurm.integer("cpus_per_task");
    if (config.slurm.cpus_per_task < 1)
      fail_at(name, line_of(slurm.need("cpus_per_task")), "'cpus_per_task' must be at least 1");
    for (const auto& option : config.slurm.options)
      if (option.find_first_of("\n\r") != std::string::npos || option.compare(0, 1, "-") != 0)
        fail_at(name, line_of(slurm.need("options")), "each of 'options' must be one sbatch option, such as --partition=short");
  }

  // Read the extraction settings
  if (top.find("extract")) {
    Fields extract(top.table("extract"), name, "[extract]",
                   {"magic", "netgen", "magicrc", "netgen_setup", "script", "folder"});
    ExtractSettings settings;
    for (const char* key : {"magic", "netgen"}) {
      std::string program = extract.text(key);
      if (trim(program).empty()) fail_at(name, line_of(extract.need(key)), std::string("'") + key + "' is empty");
      if (program.find('/') != std::string::npos) program = extract.path(key, root).string();
      (std::string(key) == "magic" ? settings.magic : settings.netgen) = program;
    }
    settings.magicrc = extract.path("magicrc", root);
    settings.netgen_setup = extract.path("netgen_setup", root);
    settings.script = extract.path("script", root);
    settings.folder = extract.path("folder", root);
    settings.lines["extract"] = extract.line();
    for (const char* key : {"magic", "netgen", "magicrc", "netgen_setup", "script", "folder"})
      settings.lines[key] = line_of(extract.need(key));
    config.extract = settings;
  }

  // Read the sample plan
  {
    Fields plan(top.table("plan"), name, "[plan]",
                {"temperatures", "temp_range_c", "voltages", "voltage_step", "vdd_margin", "form", "checks",
                 "refine_limit", "part_transistors"});
    config.plan.temperatures = plan.integer("temperatures");
    config.plan.voltages = plan.integer("voltages");
    config.plan.vdd_margin = plan.number("vdd_margin");
    config.plan.voltage_step = plan.optional_number("voltage_step").value_or(0.0);
    config.plan.form = plan.optional_text("form").value_or("split");
    config.plan.checks = plan.optional_text("checks").value_or("lines");
    if (plan.find("refine_limit")) config.plan.refine_limit = plan.integer("refine_limit");
    if (plan.find("part_transistors")) {
      config.plan.part_transistors = plan.integer("part_transistors");
      if (config.plan.part_transistors < 1)
        fail_at(name, line_of(plan.need("part_transistors")), "'part_transistors' must be at least 1");
    }
    if (config.plan.voltage_step < 0)
      fail_at(name, line_of(plan.need("voltage_step")), "'voltage_step' must not be negative");
    if (config.plan.form != "spline" && config.plan.form != "split" && config.plan.form != "mechanism" &&
        config.plan.form != "lowrank")
      fail_at(name, line_of(plan.need("form")),
              "'form' must be spline, split, mechanism or lowrank, not '" + config.plan.form + "'");
    if (config.plan.checks != "lines" && config.plan.checks != "edges" && config.plan.checks != "lean" &&
        config.plan.checks != "all")
      fail_at(name, line_of(plan.need("checks")),
              "'checks' must be lines, edges, lean or all, not '" + config.plan.checks + "'");
    if (config.plan.refine_limit < 0)
      fail_at(name, line_of(plan.need("refine_limit")), "'refine_limit' must not be negative");
    const toml::array& range = plan.array("temp_range_c");
    int range_line = line_of(plan.need("temp_range_c"));
    if (range.size() != 2) fail_at(name, range_line, "'temp_range_c' must hold two temperatures");
    config.plan.temp_low = plan.as_number(range[0], "temp_range_c");
    config.plan.temp_high = plan.as_number(range[1], "temp_range_c");
    if (!(config.plan.temp_low < config.plan.temp_high))
      fail_at(name, range_line, "'temp_range_c' must run from low to high");
    if (config.plan.temperatures < 2)
      fail_at(name, line_of(plan.need("temperatures")), "'temperatures' must be at least 2");
    if (config.plan.voltages < 1) fail_at(name, line_of(plan.need("voltages")), "'voltages' must be at least 1");
    if (config.plan.vdd_margin < 0)
      fail_at(name, line_of(plan.need("vdd_margin")), "'vdd_margin' must not be negative");
  }

  // Read the model sections
  std::vector<int> section_lines;
  for (const toml::table* table : top.tables("section", true)) {
    Fields fields(*table, name, "[[section]]", {"name", "lib", "surrogate", "build"});
    Section section;
    section.name = fields.text("name");
    section.lib_entry = fields.text("lib");
    section.surrogate = fields.optional_text("surrogate").value_or("");
    section.build = fields.flag("build");
    if (section.name.empty() || section.lib_entry.empty())
      fail_at(name, fields.line(), "section name and lib must not be empty");
    config.sections.push_back(section);
    section_lines.push_back(fields.line());
  }
  check_unique(config.sections, section_lines, name, "section");

  // Check that surrogates do not chain
  for (size_t i = 0; i < config.sections.size(); ++i) {
    const Section& section = config.sections[i];
    if (section.surrogate.empty()) continue;
    auto lender = std::find_if(config.sections.begin(), config.sections.end(),
                               [&](const Section& other) { return other.name == section.surrogate; });
    if (lender == config.sections.end())
      fail_at(name, section_lines[i],
              "section " + section.name + " takes the surrogate of '" + section.surrogate + "', which is not a section");
    if (lender->name == section.name)
      fail_at(name, section_lines[i], "section " + section.name + " names itself as its surrogate");
    if (!lender->surrogate.empty())
      fail_at(name, section_lines[i],
              "section " + section.name + " takes the surrogate of " + lender->name +
                  ", which takes another section's surrogate itself");
  }

  // Read the cells
  std::vector<int> cell_lines;
  for (const toml::table* table : top.tables("cell", true)) {
    Fields fields(*table, name, "[[cell]]",
                  {"name", "kit", "netlist", "verilog", "inputs", "outputs", "area_um2", "layout", "extracted"});
    CellSpec cell;
    cell.name = fields.text("name");
    cell.kit = fields.optional_flag("kit").value_or(false);
    cell.inputs = fields.texts("inputs");
    for (const toml::node& item : fields.array("outputs")) {
      if (!item.is_table()) fail_at(name, line_of(item), "each output must be a table with pin and function");
      Fields output(*item.as_table(), name, "an output of " + cell.name, {"pin", "function"});
      cell.outputs.push_back({output.text("pin"), output.text("function")});
    }
    cell.area_um2 = fields.optional_number("area_um2");

    // Check the files of the cell
    if (cell.kit) {
      for (const char* key : {"netlist", "verilog"})
        if (const toml::node* node = fields.find(key))
          fail_at(name, line_of(*node), "kit cell " + cell.name + " must not name a " + key + ": the kit supplies it");
    } else {
      cell.netlist = fields.path("netlist", root);
      cell.verilog = fields.path("verilog", root);
      if (!fs::is_regular_file(cell.netlist))
        fail_at(name, line_of(fields.need("netlist")),
                "netlist of " + cell.name + " does not exist: " + cell.netlist.string());
      if (!fs::is_regular_file(cell.verilog))
        fail_at(name, line_of(fields.need("verilog")),
                "Verilog model of " + cell.name + " does not exist: " + cell.verilog.string());
    }

    // Check the pins
    if (cell.name.empty()) fail_at(name, fields.line(), "cell has an empty name");
    if (cell.inputs.empty()) fail_at(name, line_of(fields.need("inputs")), "cell " + cell.name + " has no inputs");
    if (cell.outputs.empty())
      fail_at(name, line_of(fields.need("outputs")), "cell " + cell.name + " has no outputs");
    std::set<std::string> pins;
    std::vector<std::string> all = cell.inputs;
    for (const OutputPin& output : cell.outputs) all.push_back(output.pin);
    for (const std::string& pin : all) {
      if (pin.empty()) fail_at(name, fields.line(), "cell " + cell.name + " has an empty pin name");
      if (!pins.insert(pin).second) fail_at(name, fields.line(), "cell " + cell.name + " lists pin " + pin + " twice");
    }
    if (cell.area_um2 && !(*cell.area_um2 > 0))
      fail_at(name, line_of(fields.need("area_um2")), "area_um2 of " + cell.name + " must be above 0");

    // Check the layout and its extracted view
    const toml::node* layout = fields.find("layout");
    const toml::node* extracted = fields.find("extracted");
    if (layout && !extracted)
      fail_at(name, line_of(*layout), "cell " + cell.name + " has a layout but no 'extracted' view; the two go together");
    if (extracted && !layout)
      fail_at(name, line_of(*extracted), "cell " + cell.name + " has an 'extracted' view but no layout; the two go together");
    if (layout) {
      cell.layout = fields.path("layout", root);
      cell.extracted = fields.path("extracted", root);
      cell.layout_line = line_of(*layout);
      if (!config.extract)
        fail_at(name, cell.layout_line, "cell " + cell.name + " has a layout, so the configuration needs an [extract] table");
      if (!fs::is_regular_file(cell.layout))
        fail_at(name, cell.layout_line, "layout of " + cell.name + " does not exist: " + cell.layout.string());
      if (cell.layout.extension() != ".mag" && cell.layout.extension() != ".gds")
        fail_at(name, cell.layout_line,
                "layout of " + cell.name + " must be a Magic .mag file or a GDS library .gds: " + cell.layout.string());
      for (const CellSpec& other : config.cells)
        if (!other.extracted.empty() && other.extracted.lexically_normal() == cell.extracted.lexically_normal())
          fail_at(name, line_of(*extracted),
                  "cells " + other.name + " and " + cell.name + " name the same extracted view: " + cell.extracted.string());
    }
    cell.line = fields.line();

    config.cells.push_back(cell);
    cell_lines.push_back(fields.line());
  }
  check_unique(config.cells, cell_lines, name, "cell");

  // Give every kit cell a layout or none
  // The kit's SPICE and an extracted view both define the cell's subckt, and ngspice keeps the
  // first definition of a subckt with only a warning, so one deck must not mix the two.
  auto kit_layout = std::find_if(config.cells.begin(), config.cells.end(),
                                 [](const CellSpec& cell) { return cell.kit && !cell.layout.empty(); });
  if (kit_layout != config.cells.end())
    for (const CellSpec& cell : config.cells)
      if (cell.kit && cell.layout.empty())
        fail_at(name, cell.line,
                "kit cell " + cell.name + " has no layout while kit cell " + kit_layout->name +
                    " has one; give every kit cell a layout or none, because the kit's SPICE and an extracted "
                    "view would both define a subckt of that name in one deck");

  // Convert the kit cells of a CDL kit
  if (!config.kit.cdl.empty()) {
    std::vector<std::string> kit_cells;
    for (const CellSpec& cell : config.cells)
      if (cell.kit) kit_cells.push_back(cell.name);
    write_converted_cdl(config.kit.cdl, kit_cells, config.kit.cells_spice);
  }

  // Read the corners
  std::vector<int> corner_lines;
  for (const toml::table* table : top.tables("corner", true)) {
    Fields fields(*table, name, "[[corner]]", {"name", "process", "vdd", "temp", "res", "cap", "section"});
    Corner corner = read_corner(fields);
    corner.section = fields.text("section");
    if (corner.vdd < config.kit.vdd_low - 1e-9 || corner.vdd > config.kit.vdd_high + 1e-9)
      fail_at(name, line_of(fields.need("vdd")),
              fmt::format("corner {}: vdd {} V lies outside the devices' range of {} V to {} V ('vdd_range_v' in [kit])",
                          corner.name, corner.vdd, config.kit.vdd_low, config.kit.vdd_high));
    if (std::none_of(config.sections.begin(), config.sections.end(),
                     [&](const Section& section) { return section.name == corner.section; }))
      fail_at(name, line_of(fields.need("section")),
              "corner " + corner.name + " names section '" + corner.section + "', which is not a [[section]]");
    config.corners.push_back(corner);
    corner_lines.push_back(fields.line());
  }
  check_unique(config.corners, corner_lines, name, "corner");

  // Read what is left out
  for (const toml::table* table : top.tables("left_out", false)) {
    Fields fields(*table, name, "[[left_out]]", {"corner", "cell", "reason"});
    LeftOut left;
    left.corner = fields.text("corner");
    left.cell = fields.text("cell");
    left.reason = fields.text("reason");
    if (std::none_of(config.corners.begin(), config.corners.end(),
                     [&](const Corner& corner) { return corner.name == left.corner; }))
      fail_at(name, fields.line(), "left_out names corner '" + left.corner + "', which is not a [[corner]]");
    if (left.cell != "*" && std::none_of(config.cells.begin(), config.cells.end(),
                                         [&](const CellSpec& cell) { return cell.name == left.cell; }))
      fail_at(name, fields.line(), "left_out names cell '" + left.cell + "', which is not a [[cell]]");
    if (trim(left.reason).empty()) fail_at(name, fields.line(), "left_out needs a reason");
    config.left_out.push_back(left);
  }

  return config;
}

std::vector<Corner> load_limit_corners(const fs::path& file) {
  const std::string name = file.string();
  toml::table document = parse_toml(file);
  Fields top(document, name, "the limits", {"kind", "kit", "corner"});

  std::vector<Corner> corners;
  std::vector<int> lines;
  for (const toml::table* table : top.tables("corner", true)) {
    Fields fields(*table, name, "[[corner]]", {"name", "process", "vdd", "temp", "res", "cap"});
    corners.push_back(read_corner(fields));
    lines.push_back(fields.line());
  }
  check_unique(corners, lines, name, "corner");
  return corners;
}

double Bounds::allowed(const std::string& cell, double direct_w) const {
  auto found = class_of.find(cell);
  if (found == class_of.end()) throw Error("leakage bounds: cell " + cell + " belongs to no class");
  return std::max(relative_pct / 100.0 * std::fabs(direct_w), found->second.absolute_fw * 1e-15);
}

Bounds load_bounds(const fs::path& file) {
  const std::string name = file.string();
  toml::table document = parse_toml(file);
  Fields top(document, name, "the bounds", {"relative_pct", "characterised_c", "class"});

  Bounds bounds;
  bounds.relative_pct = top.number("relative_pct");
  if (!(bounds.relative_pct > 0))
    fail_at(name, line_of(top.need("relative_pct")), "'relative_pct' must be above 0");

  // Read the characterised range
  const toml::array& range = top.array("characterised_c");
  int range_line = line_of(top.need("characterised_c"));
  if (range.size() != 2) fail_at(name, range_line, "'characterised_c' must hold two temperatures");
  bounds.characterised_low = top.as_number(range[0], "characterised_c");
  bounds.characterised_high = top.as_number(range[1], "characterised_c");
  if (!(bounds.characterised_low < bounds.characterised_high))
    fail_at(name, range_line, "'characterised_c' must run from low to high");

  // Read the classes
  std::set<std::string> class_names;
  std::map<std::string, std::pair<std::string, int>> placed;
  for (const toml::table* table : top.tables("class", true)) {
    Fields fields(*table, name, "[[class]]", {"name", "absolute_fw", "cells"});
    CellClass cell_class;
    cell_class.name = fields.text("name");
    cell_class.absolute_fw = fields.number("absolute_fw");
    if (!class_names.insert(cell_class.name).second)
      fail_at(name, fields.line(), "class '" + cell_class.name + "' is listed twice");
    if (!(cell_class.absolute_fw > 0))
      fail_at(name, line_of(fields.need("absolute_fw")), "'absolute_fw' must be above 0");
    for (const toml::node& item : fields.array("cells")) {
      std::string cell = fields.as_text(item, "cells");
      auto [place, added] = placed.emplace(cell, std::make_pair(cell_class.name, line_of(item)));
      if (!added)
        fail_at(name, line_of(item),
                "cell " + cell + " is in class " + cell_class.name + " and already in class " + place->second.first +
                    " (line " + std::to_string(place->second.second) + ")");
      bounds.class_of[cell] = cell_class;
    }
  }
  return bounds;
}

}  // namespace omleak
