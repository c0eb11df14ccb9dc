// omleak view-ratios
#include "viewratios/viewratios.h"

#include <algorithm>
#include <cstdlib>
#include <cmath>
#include <iostream>

#include <fmt/format.h>

#include "corners/config.h"
#include "fit/units.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "viewratios/detail.h"

namespace omleak {

namespace {

using namespace viewratios;

// A path from the root where it lies there, else from $PDK_ROOT where it lies in the kit
std::string shown_path(const fs::path& path, const fs::path& root) {
  fs::path near = fs::proximate(path, root);
  if (near.string().rfind("..", 0) != 0) return near.string();
  const char* kit = std::getenv("PDK_ROOT");
  if (kit && *kit) {
    fs::path in_kit = fs::proximate(path, kit);
    if (in_kit.string().rfind("..", 0) != 0) return "$PDK_ROOT/" + in_kit.string();
  }
  return path.string();
}

std::string ratio_text(double value) { return fmt::format("{:.3g}", value); }

std::string fw_text(double watts) { return fmt::format("{:.4g}", watts * 1e15); }

std::string range_text(const std::vector<double>& values) {
  if (values.empty()) return "none";
  auto [low, high] = std::minmax_element(values.begin(), values.end());
  return ratio_text(*low) + " to " + ratio_text(*high);
}

std::string list_text(const std::vector<std::string>& words) {
  std::string text;
  for (size_t i = 0; i < words.size(); ++i)
    text += (i == 0 ? "" : i + 1 == words.size() ? " and " : ", ") + words[i];
  return text;
}

std::string header_row(const std::string& first, const std::vector<State>& states) {
  std::string head = "| " + first + " |", rule = "|---|";
  for (const auto& state : states) {
    head += " `" + state.when + "` |";
    rule += "---:|";
  }
  return head + "\n" + rule + "\n";
}

}  // namespace

int run_view_ratios(const ViewRatioOptions& options) {
  Config config = load_config(options.config, options.root);
  verify::VerifyConfig listed = verify::read_config(options.config, options.root);
  if (find_program(config.ngspice).empty())
    throw Error(config.file.string() + ": " + config.ngspice + " was not found on PATH");

  // Cells and their DC views
  std::vector<std::pair<std::string, fs::path>> views;
  for (const auto& cell : config.cells) {
    auto given = options.views.find(cell.name);
    if (given != options.views.end()) {
      views.push_back({cell.name, given->second});
    } else if (options.views.empty()) {
      const verify::ConfigCell* entry = listed.cell(cell.name);
      if (entry && !entry->extracted.empty()) views.push_back({cell.name, entry->extracted});
    }
  }
  for (const auto& [name, path] : options.views) config.cell(name);
  if (views.empty())
    fail_in(config.file.string(), "no cell names an extracted view; give each with --view CELL=PATH");

  // Read both views of every cell
  std::vector<CellDevices> cells;
  for (const auto& [name, path] : views) {
    const CellSpec& spec = config.cell(name);
    fs::path record_file = spec.kit ? config.kit.cells_spice : spec.netlist;
    View record = read_view(read_text(record_file), record_file.string(), name);
    View extracted = read_view(read_text(path), path.string(), name);
    if (record.devices.size() != extracted.devices.size())
      fail_in(path.string(), fmt::format("{} has {} transistors where its netlist of record ({}) has {}", name,
                                         extracted.devices.size(), record_file.string(), record.devices.size()));
    std::cerr << "view-ratios: " << name << ", " << extracted.devices.size() << " transistors in "
              << shown_path(path, options.root) << "\n";
    cells.push_back(cell_devices(name, spec.inputs, record, extracted));
  }

  // Read the predictions
  const double floor_w = floor_level(config.resolution_fw * 1e-15);
  std::vector<std::string> corner_names;
  for (const auto& corner : config.corners) corner_names.push_back(corner.name);
  std::vector<std::vector<StateRatios>> ratios;
  if (!options.devices_only) {
    std::string file = options.predictions.string();
    std::vector<Prediction> rows = read_predictions(read_text(options.predictions), file, floor_w);
    for (const auto& cell : cells) ratios.push_back(cell_ratios(rows, file, cell.cell, cell.inputs, corner_names));
    std::cerr << "view-ratios: " << rows.size() << " predictions read from " << shown_path(options.predictions, options.root)
              << "\n";
  }

  // Simulate the device groups of every section
  DeviceSetup setup;
  setup.models = config.kit.models;
  setup.ngspice = config.ngspice;
  setup.gmin = config.gmin;
  setup.deck_template = options.root / "decks" / "extraction.sp";
  setup.folder = options.out / "extraction";
  setup.copies = options.out / "models";
  setup.workers = options.workers;
  for (const auto& section : config.sections) {
    SectionRun run{section.name, section.lib_entry, {}};
    for (const auto& corner : config.corners_of(section.name)) run.corners.push_back({corner.name, corner.vdd, corner.temp});
    if (!run.corners.empty()) setup.sections.push_back(run);
  }
  auto sums = device_sums(cells, setup);
  const std::string first_corner = corner_names.front();

  // Design
  std::string md = "# Extraction report\n\n";
  md += "This report is generated by `omleak view-ratios` and must not be edited. Run the command again to update it.\n\n";
  md += "## Design\n\n";
  md +=
      "The cells below are characterised from two views. The extracted view is the cell's Magic layout extracted to "
      "SPICE, with every extracted resistor and every transistor's diffusion resistance (`nrd`, `nrs`) shorted for DC "
      "and Magic's capacitors kept. The netlist of record is the "
      "cell's SPICE in the kit, placed beside the extracted cell as `CELL__record` and characterised over the same "
      "corners. `omleak characterise` writes the value of every state of both to `build/report/predictions.tsv`.\n\n";
  md +=
      "The two views contain the same transistors at the same width and length, and differ in junction geometry. The "
      "kit's SPICE gives no `ad`, `as`, `pd` or `ps`, so the model wrapper takes them as 0, while Magic writes the "
      "drain and source area and perimeter of every transistor in microns. The geometry changes the current of an "
      "off transistor, and in a stack of off transistors it also moves the node between them, so a state that "
      "relies on a stack can change by more than one that relies on a single transistor. The diffusion resistance, "
      "which the record keeps, drops well under a microvolt at these currents.\n\n";
  md +=
      "You can read the ratio of the extracted view over the record in the cell tables. The single-device section "
      "then checks each ratio against a second simulation of only the transistors that carry the state's leakage.\n\n";

  // Run
  md += "## Run\n\n";
  md += "| Item | Value |\n|---|---|\n";
  md += fmt::format("| Command | `{}` |\n", options.command);
  md += fmt::format("| Source commit | {} |\n", source_commit(options.root));
  md += fmt::format("| Configuration | `{}` |\n", shown_path(options.config, options.root));
  md += fmt::format("| Predictions | {} |\n", options.devices_only
                                                  ? std::string("not read (`--devices-only`)")
                                                  : "`" + shown_path(options.predictions, options.root) + "`");
  md += fmt::format("| Models | `{}` |\n", shown_path(config.kit.models, options.root));
  md += fmt::format("| gmin | {:g} S |\n", config.gmin);
  md += fmt::format("| Floor level | {:g} fW, ten times ngspice's resolution of {:g} fW |\n", floor_w * 1e15,
                    config.resolution_fw);
  md += fmt::format("| Corners | {} |\n\n", corner_names.size());
  md += "| Cell | Extracted view | Netlist of record |\n|---|---|---|\n";
  for (size_t c = 0; c < cells.size(); ++c)
    md += fmt::format("| {} | `{}` | `{}` |\n", cells[c].cell, shown_path(views[c].second, options.root),
                      shown_path(cells[c].record.file, options.root));
  md += "\n";

  // Cell ratios
  md += "## Cell ratios\n\n";
  if (options.devices_only) {
    md += "The predictions were not read in this run, so no cell ratio is given. Run the command without "
          "`--devices-only` once `build/report/predictions.tsv` exists.\n\n";
  } else {
    md += fmt::format(
        "Each table gives the extracted value over the record's value. Where either value is below the floor "
        "level of {:g} fW, the table says \"at the floor\" because ngspice cannot resolve a ratio there. A ratio "
        "marked (x) was extrapolated in either view.\n\n",
        floor_w * 1e15);
    for (size_t c = 0; c < cells.size(); ++c) {
      md += "### " + cells[c].cell + "\n\n" + header_row("Corner", cells[c].states);
      for (size_t k = 0; k < corner_names.size(); ++k) {
        md += "| " + corner_names[k] + " |";
        for (const auto& state : ratios[c]) {
          const RatioPoint& point = state.points[k];
          md += " " + (point.floor ? std::string("at the floor") : ratio_text(point.ratio)) +
                (point.extrapolated ? " (x)" : "") + " |";
        }
        md += "\n";
      }
      md += "\n";
    }
    md += "### Least and greatest ratio\n\n";
    md += "| Cell | State | Least | At | Greatest | At | Corners at the floor |\n|---|---|---:|---|---:|---|---:|\n";
    for (size_t c = 0; c < cells.size(); ++c)
      for (const auto& state : ratios[c]) {
        size_t floor = std::count_if(state.points.begin(), state.points.end(), [](const RatioPoint& p) { return p.floor; });
        if (!state.least) {
          md += fmt::format("| {} | `{}` | at the floor | | at the floor | | {} |\n", cells[c].cell, state.state.when, floor);
          continue;
        }
        md += fmt::format("| {} | `{}` | {} | {} | {} | {} | {} |\n", cells[c].cell, state.state.when,
                          ratio_text(state.points[*state.least].ratio), state.points[*state.least].corner,
                          ratio_text(state.points[*state.greatest].ratio), state.points[*state.greatest].corner, floor);
      }
    md += "\n";
  }

  // Single devices
  md += "## Single devices\n\n";
  md +=
      "The devices that carry each state's leakage are found from the switch-level view of each netlist. Levels "
      "spread from the rails and the inputs through transistors that are on. An off transistor with a rail on each "
      "side is a channel. A transistor whose drain and source sit at the rail away from its body is a junction, which "
      "leaks only through its junction geometry. Transistors joined through a node that no on transistor ties to a "
      "rail form a stack, and a stack that reaches both rails is simulated as one small deck of its transistors "
      "alone, with the inner node left free.\n\n";
  md += fmt::format(
      "Every group is given a high and a low source of its own, and its device lines are copied from its view. The "
      "record's groups therefore carry no geometry, and the extracted groups carry Magic's `ad`, `as`, `pd` and `ps` "
      "with Magic's orientation of drain and source. The deck (`decks/extraction.sp`) is run once per model section "
      "({} runs), every corner is solved in turn over one model load, and each run has one thread "
      "(`OMP_NUM_THREADS=1`) at gmin {:g} S. The decks and logs are in `{}`.\n\n",
      setup.sections.size(), config.gmin, shown_path(setup.folder, options.root) + "/SECTION/");
  md += "The estimate of a state's ratio is the extracted groups' power over the record groups' power at the same "
        "corner.\n\n";

  md += fmt::format("### Device groups at {}\n\n", first_corner);
  md += "| Cell | State | Record devices | Extracted devices | Record (fW) | Extracted (fW) | Estimate |\n"
        "|---|---|---|---|---:|---:|---:|\n";
  for (size_t c = 0; c < cells.size(); ++c)
    for (size_t s = 0; s < cells[c].states.size(); ++s) {
      auto groups_text = [&](const View& view, const StateDevices& state, const std::vector<double>& powers) {
        std::string text;
        for (size_t g = 0; g < state.groups.size(); ++g)
          text += (g ? ", " : "") + group_text(view, state.groups[g]) + " (" + fw_text(powers[g]) + ")";
        return text.empty() ? std::string("none") : text;
      };
      const DeviceSum& sum = sums[c][s].at(first_corner);
      md += fmt::format("| {} | `{}` | {} | {} | {} | {} | {} |\n", cells[c].cell, cells[c].states[s].when,
                        groups_text(cells[c].record, cells[c].record_groups[s], sum.record_groups_w),
                        groups_text(cells[c].extracted, cells[c].extracted_groups[s], sum.extracted_groups_w),
                        fw_text(sum.record_w), fw_text(sum.extracted_w), ratio_text(sum.estimate()));
    }
  md += "\n";

  md += "### Estimates at every corner\n\n";
  for (size_t c = 0; c < cells.size(); ++c) {
    md += "#### " + cells[c].cell + "\n\n" + header_row("Corner", cells[c].states);
    for (const auto& corner : corner_names) {
      md += "| " + corner + " |";
      for (size_t s = 0; s < cells[c].states.size(); ++s) {
        const DeviceSum& sum = sums[c][s].at(corner);
        md += " " + (sum.at_floor(floor_w) ? std::string("at the floor") : ratio_text(sum.estimate())) + " |";
      }
      md += "\n";
    }
    md += "\n";
  }
  md += fmt::format("An estimate is at the floor where either device sum is below {:g} fW.\n\n", floor_w * 1e15);

  // Cell ratios against the estimate
  std::vector<std::string> failures;
  if (!options.devices_only) {
    md += "### Cell ratio against the estimate\n\n";
    md += "A state holds when the cell ratio over the estimate lies between 0.5 and 2 at every corner where the cell "
          "ratio is above the floor, and the device sums are above the floor there too. The estimate column gives the "
          "range over the corners above the floor.\n\n";
    md += "| Cell | State | Estimate | Cell ratio over estimate | Corners compared | Verdict |\n"
          "|---|---|---|---|---:|---|\n";
    for (size_t c = 0; c < cells.size(); ++c)
      for (size_t s = 0; s < cells[c].states.size(); ++s) {
        const StateRatios& state = ratios[c][s];
        Agreement result = agreement(state, sums[c][s], floor_w);
        std::vector<double> estimates;
        for (const auto& corner : corner_names)
          if (!sums[c][s].at(corner).at_floor(floor_w)) estimates.push_back(sums[c][s].at(corner).estimate());
        std::string name = fmt::format("{} `{}`", cells[c].cell, state.state.when);
        std::string verdict;
        if (result.quotients.empty() && result.device_floor.empty()) {
          verdict = "not compared, every cell ratio at the floor";
          failures.push_back(name + " cannot be compared, because its cell ratio is at the floor at every corner.");
        } else if (result.holds()) {
          verdict = "holds";
        } else {
          std::vector<std::string> parts;
          if (!result.outside.empty())
            parts.push_back(fmt::format("outside a factor of 2 at {} of {} compared corners", result.outside.size(),
                                        result.quotients.size()));
          if (!result.device_floor.empty())
            parts.push_back(fmt::format("device sum at the floor at {} corners", result.device_floor.size()));
          verdict = "does not hold: " + list_text(parts);
          if (!result.outside.empty())
            failures.push_back(fmt::format("{} lies outside a factor of 2 of its estimate at {}.", name,
                                           list_text(result.outside)));
          if (!result.device_floor.empty())
            failures.push_back(fmt::format("{} has a cell ratio but a device sum below the floor level at {}, so the "
                                           "devices alone do not account for it there.",
                                           name, list_text(result.device_floor)));
        }
        md += fmt::format("| {} | `{}` | {} | {} | {} | {} |\n", cells[c].cell, state.state.when,
                          range_text(estimates), range_text(result.quotients), result.quotients.size(), verdict);
      }
    md += "\n";
    if (failures.empty()) {
      md += "The estimate holds for every state at every corner above the floor.\n";
    } else {
      md += "The estimate does not hold everywhere:\n\n";
      for (const auto& failure : failures) md += "- " + failure + "\n";
    }
  }

  fs::create_directories(options.report.parent_path());
  write_atomic(options.report, md);
  std::cerr << "view-ratios: wrote " << shown_path(options.report, options.root) << "\n";
  if (!failures.empty()) std::cerr << "view-ratios: the device estimate does not hold for " << failures.size() << " states\n";
  return 0;
}

}  // namespace omleak
