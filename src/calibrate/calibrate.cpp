// omleak calibrate
#include "calibrate/calibrate.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <mutex>

#include <fmt/format.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"
#include "verify/detail.h"

namespace omleak {

namespace calibrate {

WrittenLibrary read_written(const fs::path& file, const std::set<std::string>& cells,
                            const std::string& library_name) {
  WrittenLibrary library;
  library.file = file;
  KitHeader header = read_kit_header(file);
  library.unit_w = leakage_unit_watts(header);
  const std::string prefix = library_name + "__";
  if (header.library.compare(0, prefix.size(), prefix) != 0 || header.library.size() == prefix.size())
    fail_in(file.string(), "library " + header.library + " is not named " + library_name + "__CORNER");
  library.corner = header.library.substr(prefix.size());
  library.cells = read_cells(read_text(file), file.string(), cells);
  return library;
}

ShippedLibrary read_shipped(const fs::path& file, const std::set<std::string>& cells) {
  ShippedLibrary library;
  library.file = file;
  std::string text = read_liberty_text(file);
  library.unit_w = leakage_unit_watts(parse_kit_header(text, file));
  library.cells = read_cells(text, file.string(), cells);
  return library;
}

std::vector<StateRatio> state_ratios(const CellLeakage& own, double own_unit_w, const CellLeakage& shipped,
                                     double shipped_unit_w, const std::string& own_file,
                                     const std::string& shipped_file) {
  std::vector<size_t> partner = match_cells(own, shipped, own_file, shipped_file);
  std::vector<StateRatio> ratios;
  for (size_t i = 0; i < own.states.size(); ++i) {
    StateRatio ratio;
    ratio.when = own.states[i].when;
    ratio.own_w = own.states[i].value * own_unit_w;
    ratio.shipped_w = shipped.states[partner[i]].value * shipped_unit_w;
    if (!(ratio.own_w > 0)) fail_at(own_file, own.states[i].line, "leakage is not positive");
    if (!(ratio.shipped_w > 0)) fail_at(shipped_file, shipped.states[partner[i]].line, "leakage is not positive");
    ratio.ratio = ratio.own_w / ratio.shipped_w;
    ratios.push_back(ratio);
  }
  return ratios;
}

CornerComparison compare_corner(const WrittenLibrary& written, const ShippedLibrary& shipped,
                                const std::set<std::string>& kit_cells) {
  CornerComparison comparison;
  const std::string shipped_file = shipped.file.string();
  for (const auto& name : kit_cells) {
    auto own = written.cells.find(name);
    if (own == written.cells.end()) {
      comparison.absent.push_back(name);
      continue;
    }
    auto kit = shipped.cells.find(name);
    if (kit == shipped.cells.end()) fail_in(shipped_file, "has no cell " + name);

    // Tell a cell without any shipped leakage from one that lacks only the states
    const CellLeakage& cell = kit->second;
    if (cell.states.empty()) {
      if (!cell.other_groups.empty())
        fail_at(shipped_file, cell.other_groups.front(),
                "cell " + name + " has a leakage_power group without a when, and none with one");
      if (cell.cell_leakage && *cell.cell_leakage != 0)
        fail_at(shipped_file, cell.cell_leakage_line,
                "cell " + name + " has a cell_leakage_power above 0 but no leakage_power group");
      comparison.without_leakage.push_back(name);
      continue;
    }
    comparison.cells.push_back({name, state_ratios(own->second, written.unit_w, cell, shipped.unit_w,
                                                   written.file.string(), shipped_file)});
  }
  return comparison;
}

}  // namespace calibrate

namespace {

using namespace calibrate;

// Items separated by commas, or none
std::string joined(const std::vector<std::string>& items) {
  if (items.empty()) return "none";
  std::string text;
  for (const auto& item : items) text += (text.empty() ? "" : ", ") + item;
  return text;
}

// Input levels of a minterm, by the inputs' order
std::map<std::string, int> minterm_levels(const LeakageGroup& state, const std::vector<std::string>& inputs,
                                          const std::string& file) {
  std::vector<bool> table = truth_table(state.when, inputs, file, state.line);
  size_t row = table.size();
  for (size_t r = 0; r < table.size(); ++r)
    if (table[r]) {
      if (row != table.size()) fail_at(file, state.line, "when \"" + state.when + "\" is not one input state");
      row = r;
    }
  if (row == table.size()) fail_at(file, state.line, "when \"" + state.when + "\" never holds");
  std::map<std::string, int> levels;
  for (size_t i = 0; i < inputs.size(); ++i) levels[inputs[i]] = static_cast<int>((row >> i) & 1);
  return levels;
}

std::string short_kind(const std::string& kind) {
  const std::string prefix = "sky130_fd_pr__";
  return kind.compare(0, prefix.size(), prefix) == 0 ? kind.substr(prefix.size()) : kind;
}

struct Kind {
  std::string name;
  std::string model, parameters;
  bool pfet = false;
};

// A device deck: every kind off, with VDD across its channel, at every corner
struct DeviceRun {
  std::string name;             // folder and label
  std::string section;          // configured section
  std::string lib_entry;
  double gmin = 0;
  bool default_gmin = false;    // at ngspice's default gmin, for the floor hypothesis
  std::vector<verify::CornerRun> corners;
  std::vector<verify::Probe> probes;
  fs::path folder, log;
  std::vector<std::vector<double>> powers;   // [corner][kind]
};

// A transistor off with VDD across its channel, or on with drain and source at the rail away from its body
verify::Probe device_probe(size_t index, const Kind& kind, bool junction) {
  verify::Probe probe;
  probe.cell = kind.name;
  std::string high = fmt::format("h{}", index), low = fmt::format("l{}", index);
  std::string nodes;
  if (junction) {
    nodes = kind.pfet ? fmt::format("{0} {0} {0} {1}", low, high) : fmt::format("{0} {0} {0} {1}", high, low);
  } else {
    nodes = kind.pfet ? fmt::format("{0} {1} {1} {1}", low, high) : fmt::format("{0} {1} {1} {1}", high, low);
  }
  probe.instance = fmt::format("* {} {}\nx{} {} {} {}\nvh{} {} 0 DC {{vdd}}\nvl{} {} 0 DC 0\n", kind.name,
                               junction ? "junctions" : "off", index, nodes, kind.model, kind.parameters, index, high,
                               index, low);
  probe.sources = {{fmt::format("vh{}", index), high, true}, {fmt::format("vl{}", index), low, false}};
  return probe;
}

struct Estimate {
  LeakPaths paths;
  std::string family;                 // of the channels: nfet, pfet or nfet and pfet
};

// Points of one hypothesis, as ratios of shipped (or own) to a device estimate
struct Hypothesis {
  Hypothesis(std::string name_text, std::string test_text) : name(std::move(name_text)), test(std::move(test_text)) {}

  std::string name;
  std::string test;
  std::map<std::string, std::vector<double>> ratios;      // by family
  std::map<std::string, std::vector<std::string>> where;  // by family, alongside ratios
  std::map<std::string, std::vector<double>> temps;       // by family, alongside ratios

  void add(const std::string& family, double ratio, const std::string& label, double temp) {
    ratios[family].push_back(ratio);
    where[family].push_back(label);
    temps[family].push_back(temp);
  }
};

bool holds(const std::vector<double>& ratios) {
  for (double ratio : ratios)
    if (ratio < 0.5 || ratio > 2) return false;
  return !ratios.empty();
}

std::string verdict(const std::vector<double>& ratios, const std::vector<double>& temps) {
  if (ratios.empty()) return "not applicable";
  if (holds(ratios)) return "holds, every point within a factor of 2";

  // Count the points outside by temperature
  std::map<double, std::pair<size_t, size_t>> by_temp;
  size_t outside = 0;
  for (size_t i = 0; i < ratios.size(); ++i) {
    bool out = ratios[i] < 0.5 || ratios[i] > 2;
    outside += out;
    by_temp[temps[i]].first += out;
    ++by_temp[temps[i]].second;
  }
  std::string text = fmt::format("ruled out, {} of {} points outside a factor of 2 (", outside, ratios.size());
  bool first = true;
  for (const auto& [temp, count] : by_temp) {
    text += fmt::format("{}{} of {} at {:g} C", first ? "" : ", ", count.first, count.second, temp);
    first = false;
  }
  return text + ")";
}

std::string range_of(const std::vector<double>& ratios) {
  if (ratios.empty()) return "";
  auto [low, high] = std::minmax_element(ratios.begin(), ratios.end());
  return fmt::format("{:.3g} to {:.3g}", *low, *high);
}

}  // namespace

int run_calibrate(const CalibrateOptions& options) {
  verify::VerifyConfig config = verify::read_config(options.config, options.root);
  if (options.libraries.empty()) throw Error("calibrate: no library given");
  if (find_program(config.ngspice).empty())
    throw Error(config.file.string() + ": " + config.ngspice + " was not found on PATH");

  // Kit cells of the configuration
  std::set<std::string> kit_cells;
  for (const auto& cell : config.cells)
    if (cell.kit) kit_cells.insert(cell.name);
  if (kit_cells.empty()) fail_in(config.file.string(), "lists no kit cell to calibrate");

  // Read the written libraries
  std::cerr << "calibrate: reading " << options.libraries.size() << " written libraries\n";
  std::vector<WrittenLibrary> written;
  for (const auto& file : options.libraries) written.push_back(read_written(file, kit_cells, config.library_name));
  std::sort(written.begin(), written.end(),
            [](const WrittenLibrary& a, const WrittenLibrary& b) { return a.corner < b.corner; });
  for (size_t i = 1; i < written.size(); ++i)
    if (written[i].corner == written[i - 1].corner)
      fail_in(written[i].file.string(), "writes corner " + written[i].corner + " as " + written[i - 1].file.string() + " does");
  for (const auto& library : written)
    if (!config.corner(library.corner))
      fail_in(library.file.string(), "corner " + library.corner + " is not in " + config.file.string());

  // Read the shipped tables of the written corners that the kit ships
  struct Shipped {
    fs::path file;
    bool present = false;
    ShippedLibrary library;
  };
  std::vector<Shipped> shipped(written.size());
  for (size_t i = 0; i < written.size(); ++i) {
    std::string path = config.kit_liberty;
    size_t at = path.find("{corner}");
    if (at == std::string::npos) fail_in(config.file.string(), "[kit] liberty has no {corner}");
    shipped[i].file = path.replace(at, 8, written[i].corner);
    shipped[i].present = fs::exists(shipped[i].file);
  }
  std::cerr << "calibrate: reading the shipped tables\n";
  run_parallel(written.size(), options.workers, [&](size_t i) {
    if (shipped[i].present) shipped[i].library = read_shipped(shipped[i].file, kit_cells);
  });

  // Ratio of every state at every shipped corner
  struct Row {
    std::string cell, corner, section;
    std::vector<StateRatio> states;
    PairCount pairs;
  };
  std::vector<Row> rows;
  std::vector<std::string> unshipped, absent, no_leakage_corners, no_leakage_cells;
  for (size_t i = 0; i < written.size(); ++i) {
    const WrittenLibrary& library = written[i];
    if (!shipped[i].present) {
      unshipped.push_back(library.corner);
      continue;
    }
    CornerComparison comparison = compare_corner(library, shipped[i].library, kit_cells);
    for (const auto& name : comparison.absent) absent.push_back(name + " at " + library.corner);
    if (comparison.cells.empty() && !comparison.without_leakage.empty()) {
      no_leakage_corners.push_back(library.corner);
    } else {
      for (const auto& name : comparison.without_leakage) no_leakage_cells.push_back(name + " at " + library.corner);
    }
    for (auto& cell : comparison.cells) {
      Row row{cell.cell, library.corner, config.corner(library.corner)->section, std::move(cell.states), {}};
      std::vector<double> own_w, shipped_w;
      for (const auto& state : row.states) {
        own_w.push_back(state.own_w);
        shipped_w.push_back(state.shipped_w);
      }
      row.pairs = misranked_pairs(shipped_w, own_w, 0.05);
      rows.push_back(row);
    }
  }
  if (rows.empty())
    throw Error("calibrate: no written corner has shipped leakage of a kit cell (without a shipped table: " +
                joined(unshipped) + "; shipped without leakage: " + joined(no_leakage_corners) + ")");
  for (const auto& corner : no_leakage_corners)
    std::cerr << "calibrate: the shipped table of " << corner << " holds no leakage of the kit cells\n";

  // Devices of the kit cells, from the netlist that their values were written from
  std::string cells_text = read_text(config.cells_spice);
  std::map<std::string, std::vector<Device>> devices;
  std::map<std::string, std::string> device_file;
  std::vector<Kind> kinds;
  std::map<std::string, size_t> kind_index;
  auto add_kind = [&](const std::string& name, const std::string& model, const std::string& parameters, bool pfet) {
    if (kind_index.count(name)) return;
    kind_index[name] = kinds.size();
    kinds.push_back({name, model, parameters, pfet});
  };
  for (const auto& name : kit_cells) {
    const verify::ConfigCell* entry = config.cell(name);
    device_file[name] = entry && !entry->extracted.empty() ? entry->extracted.string() : config.cells_spice.string();
    std::string text = device_file[name] == config.cells_spice.string() ? cells_text : read_text(device_file[name]);
    verify::Subckt subckt = verify::find_subckt(text, name, device_file[name]);
    devices[name] = parse_devices(subckt.text, device_file[name], subckt.line);
    for (const auto& device : devices[name]) {
      add_kind(device_kind(device), device.model, device.parameters, device.pfet);
      std::string twin = twin_kind(device);
      if (!twin.empty()) add_kind(twin, twin.substr(0, twin.find(' ')), device.parameters, device.pfet);
    }
  }

  // One deck per section at the configured gmin, and one per shipped section at ngspice's default
  const double default_gmin = 1e-12;
  std::set<std::string> shipped_sections;
  for (const auto& row : rows) shipped_sections.insert(row.section);
  std::vector<DeviceRun> runs;
  for (const auto& section : config.sections) {
    for (int floor = 0; floor < 2; ++floor) {
      if (floor && !shipped_sections.count(section.name)) continue;
      DeviceRun run;
      run.section = section.name;
      run.lib_entry = section.lib;
      run.gmin = floor ? default_gmin : config.gmin;
      run.default_gmin = floor;
      run.name = floor ? section.name + "-gmin-default" : section.name;
      for (const auto& library : written) {
        const verify::ConfigCorner* corner = config.corner(library.corner);
        run.corners.push_back({corner->name, corner->vdd, corner->temp});
      }
      for (size_t k = 0; k < kinds.size(); ++k) {
        run.probes.push_back(device_probe(2 * k, kinds[k], false));
        run.probes.push_back(device_probe(2 * k + 1, kinds[k], true));
      }
      runs.push_back(run);
    }
  }

  fs::path template_file = options.root / "decks" / "devices.sp";
  std::string deck_template = read_text(template_file);
  std::vector<Job> jobs;
  for (auto& run : runs) {
    run.folder = fs::absolute(options.out / "calibrate" / run.name);
    run.log = run.folder / "ngspice.log";
    fs::create_directories(run.folder);
    fs::remove(run.log);
    verify::DeckInput input{config.models, run.lib_entry, {}, run.probes, run.corners, run.gmin};
    verify::use_model_copy(input, (run.folder / "devices.sp").string(), options.out / "models");
    write_atomic(run.folder / "devices.sp", verify::build_deck(deck_template, template_file.string(), input));
    jobs.push_back({"devices " + run.name, ngspice_batch(config.ngspice, "devices.sp"), run.folder, run.log});
  }
  std::cerr << "calibrate: simulating single devices in " << jobs.size() << " ngspice runs\n";
  std::vector<JobResult> results = run_jobs(jobs, options.workers);
  for (size_t i = 0; i < runs.size(); ++i)
    if (!results[i].error.empty())
      fail_in(runs[i].log.string(), "ngspice run of " + runs[i].name + ": " + results[i].error);
  for (auto& run : runs) run.powers = verify::read_log(read_text(run.log), run.log.string(), run.corners, run.probes);

  auto corner_index = [&](const std::string& corner) {
    for (size_t c = 0; c < written.size(); ++c)
      if (written[c].corner == corner) return c;
    throw Error("calibrate: no corner " + corner);
  };
  auto run_of = [&](const std::string& section, bool floor) -> const DeviceRun& {
    for (const auto& run : runs)
      if (run.section == section && run.default_gmin == floor) return run;
    throw Error("calibrate: no device run for section " + section);
  };

  // Off devices of every state, where the switch-level view can tell
  std::map<std::pair<std::string, std::string>, Estimate> estimates;   // (cell, when)
  std::map<std::string, std::vector<std::string>> stacked;             // cell -> whens without one
  for (const auto& name : kit_cells) {
    // Take the states from the first library that holds the cell
    auto holder = std::find_if(written.begin(), written.end(),
                               [&](const WrittenLibrary& library) { return library.cells.count(name) > 0; });
    if (holder == written.end()) throw Error("calibrate: no written library holds " + name);
    const CellLeakage& cell = holder->cells.at(name);
    for (const auto& state : cell.states) {
      std::map<std::string, int> known = minterm_levels(state, cell.inputs, holder->file.string());
      known["VPWR"] = known["VPB"] = 1;
      known["VGND"] = known["VNB"] = 0;
      auto paths = leak_paths(devices[name], known, device_file[name]);
      if (!paths || paths->channels.empty()) {
        stacked[name].push_back(state.when);
        continue;
      }
      Estimate estimate;
      estimate.paths = *paths;
      bool n = false, p = false;
      for (size_t d : paths->channels) (devices[name][d].pfet ? p : n) = true;
      estimate.family = n && p ? "nfet and pfet" : p ? "pfet" : "nfet";
      estimates[{name, state.when}] = estimate;
    }
  }
  auto estimate_w = [&](const std::string& cell, const Estimate& estimate, const DeviceRun& run, size_t corner,
                        bool twin) {
    auto kind_of = [&](size_t d) {
      const Device& device = devices[cell][d];
      return kind_index.at(twin && !twin_kind(device).empty() ? twin_kind(device) : device_kind(device));
    };
    double sum = 0;
    for (size_t d : estimate.paths.channels) sum += run.powers[corner][2 * kind_of(d)];
    for (size_t d : estimate.paths.junctions) sum += run.powers[corner][2 * kind_of(d) + 1];
    return sum;
  };
  auto has_twin = [&](const std::string& cell, const Estimate& estimate) {
    for (size_t d : estimate.paths.channels)
      if (!twin_kind(devices[cell][d]).empty()) return true;
    return false;
  };

  // Hypotheses tried against the estimates
  Hypothesis own_decks("omleak's value follows from its single transistors", "omleak over the estimate in the corner's own section, every written corner");
  Hypothesis same_models("the shipped tables come from the kit's models", "shipped over the estimate in the corner's own section");
  Hypothesis other_section("the shipped tables come from another model section", "shipped over the closest estimate of any section");
  Hypothesis twin("the shipped tables use the standard-threshold pfet", "shipped over the estimate with pfet_01v8 in place of pfet_01v8_hvt");
  Hypothesis floor("the shipped tables carry ngspice's default gmin of 1e-12 S", "shipped over the estimate at gmin 1e-12 S");
  std::map<std::string, size_t> best_sections;
  for (const auto& [key, estimate] : estimates) {
    const std::string& cell = key.first;
    for (size_t c = 0; c < written.size(); ++c) {
      auto own = written[c].cells.find(cell);
      if (own == written[c].cells.end()) continue;
      const std::string& section = config.corner(written[c].corner)->section;
      for (const auto& state : own->second.states)
        if (state.when == key.second) {
          double ratio = state.value * written[c].unit_w / estimate_w(cell, estimate, run_of(section, false), c, false);
          own_decks.add(estimate.family, ratio, cell + " " + key.second + " " + written[c].corner,
                        config.corner(written[c].corner)->temp);
        }
    }
  }
  for (const auto& row : rows) {
    size_t c = corner_index(row.corner);
    for (const auto& state : row.states) {
      auto found = estimates.find({row.cell, state.when});
      if (found == estimates.end()) continue;
      const Estimate& estimate = found->second;
      const std::string label = row.cell + " " + state.when + " " + row.corner;
      const double temp = config.corner(row.corner)->temp;
      same_models.add(estimate.family,
                      state.shipped_w / estimate_w(row.cell, estimate, run_of(row.section, false), c, false), label, temp);

      // Closest section
      double best = 0;
      std::string best_section;
      for (const auto& run : runs) {
        if (run.default_gmin) continue;
        double ratio = state.shipped_w / estimate_w(row.cell, estimate, run, c, false);
        if (best_section.empty() || std::fabs(std::log(ratio)) < std::fabs(std::log(best))) {
          best = ratio;
          best_section = run.section;
        }
      }
      other_section.add(estimate.family, best, label + " (" + best_section + ")", temp);
      ++best_sections[best_section];

      if (has_twin(row.cell, estimate)) {
        twin.add(estimate.family,
                 state.shipped_w / estimate_w(row.cell, estimate, run_of(row.section, false), c, true), label, temp);
      }
      floor.add(estimate.family,
                state.shipped_w / estimate_w(row.cell, estimate, run_of(row.section, true), c, false), label, temp);
    }
  }

  // Write the table of every point
  fs::create_directories(options.out / "report");
  std::string tsv = "cell\tcorner\tsection\twhen\tomleak_w\tshipped_w\tratio\testimate_w\n";
  for (const auto& row : rows)
    for (const auto& state : row.states) {
      auto found = estimates.find({row.cell, state.when});
      std::string estimate = found == estimates.end()
                                 ? "stacked"
                                 : fmt::format("{:.6e}", estimate_w(row.cell, found->second, run_of(row.section, false),
                                                                    corner_index(row.corner), false));
      tsv += fmt::format("{}\t{}\t{}\t{}\t{:.6e}\t{:.6e}\t{:.6g}\t{}\n", row.cell, row.corner, row.section, state.when,
                         state.own_w, state.shipped_w, state.ratio, estimate);
    }
  write_atomic(options.out / "report" / "calibration.tsv", tsv);

  // Report
  const std::string commit = source_commit(options.root);
  std::string md = "# Calibration against the kit's shipped tables\n\n";
  md += fmt::format(
      "Generated by `omleak calibrate` at commit {} from the libraries in `{}`. Every figure below comes from "
      "this one run. For the kit cells, each written state is matched by its `when` to the shipped "
      "`leakage_power` group of the same input state and reported as the ratio of omleak's value to the shipped "
      "one. No bound is set on these ratios. The shipped values are read here only, and none is written to a "
      "library or used in a fit.\n\n",
      commit, fs::proximate(options.libraries.front().parent_path().parent_path(), options.root).string());

  // Summary per cell and section
  md += "## Ratios per cell and section\n\n";
  md += "A pair of states counts toward the rank order only where its two states differ by more than 5% both in "
        "omleak's values and in the shipped ones.\n\n";
  md += "| cell | section | corners | median ratio | worst ratio | where | pairs ranked the other way |\n|---|---|---|---|---|---|---|\n";
  std::set<std::pair<std::string, std::string>> groups;
  for (const auto& row : rows) groups.insert({row.cell, row.section});
  for (const auto& [cell, section] : groups) {
    std::vector<double> ratios;
    std::vector<std::string> where;
    size_t corners = 0, counted = 0, misranked = 0;
    for (const auto& row : rows) {
      if (row.cell != cell || row.section != section) continue;
      ++corners;
      counted += row.pairs.counted;
      misranked += row.pairs.misranked;
      for (const auto& state : row.states) {
        ratios.push_back(state.ratio);
        where.push_back("`" + state.when + "` at " + row.corner);
      }
    }
    size_t worst = worst_ratio(ratios);
    md += fmt::format("| {} | {} | {} | {:.3g} | {:.3g} | {} | {} of {} |\n", cell, section, corners, median(ratios),
                      ratios[worst], where[worst], misranked, counted);
  }
  md += "\n";
  md += "Written corners without a shipped table, so without a ratio: " + joined(unshipped) + ".\n\n";
  md += "Written corners whose shipped table holds no leakage for any kit cell, neither a `leakage_power` group nor "
        "a `cell_leakage_power` above 0, so without a ratio: " + joined(no_leakage_corners) + ".\n\n";
  if (!no_leakage_cells.empty())
    md += "Kit cells without shipped leakage at a corner where other kit cells have it: " + joined(no_leakage_cells) +
          ".\n\n";
  md += "Kit cells that a written corner with a shipped table leaves out: " + joined(absent) + ".\n\n";

  // Per cell and corner
  md += "## Ratios per state and corner\n\n";
  for (const auto& cell : kit_cells) {
    std::vector<const Row*> cell_rows;
    for (const auto& row : rows)
      if (row.cell == cell) cell_rows.push_back(&row);
    if (cell_rows.empty()) continue;
    md += "`" + cell + "`, omleak over shipped:\n\n| corner |";
    for (const auto& state : cell_rows.front()->states) md += " `" + state.when + "` |";
    md += " pairs ranked the other way |\n|---|";
    for (size_t s = 0; s < cell_rows.front()->states.size(); ++s) md += "---|";
    md += "---|\n";
    for (const Row* row : cell_rows) {
      md += "| " + row->corner + " |";
      for (const auto& state : row->states) md += fmt::format(" {:.3g} |", state.ratio);
      md += fmt::format(" {} of {} |\n", row->pairs.misranked, row->pairs.counted);
    }
    md += "\n";
  }

  // Second simulation
  md += "## Single devices\n\n";
  md += fmt::format(
      "To explain the ratios, every transistor of the kit cells, as the netlist that their values were written "
      "from gives it (the extracted view of a cell with a layout, with its junction geometry), was simulated alone in "
      "a second deck (`decks/devices.sp`), off with VDD across its channel: gate, source and body at one rail and the drain at "
      "the other. The decks ran at every written corner in each of the {} configured model sections at the "
      "configured gmin ({:g} S), and again in the shipped corners' own sections at ngspice's default gmin "
      "(1e-12 S). Each pfet_01v8_hvt was also simulated as pfet_01v8 of the same size.\n\n",
      config.sections.size(), config.gmin);
  md += "A switch-level view of that netlist gives, for each state, the transistors that are off with a rail "
        "on each side and those whose drain and source sit together at the rail away from their body. The "
        "state's estimate is the sum of the first ones' power off and the second ones' junction power, each taken "
        "from its own single transistor in the same deck. ";
  std::string stacked_list;
  for (const auto& [cell, whens] : stacked)
    for (const auto& when : whens) stacked_list += (stacked_list.empty() ? "" : ", ") + cell + " `" + when + "`";
  md += stacked_list.empty() ? "Every state has such an estimate.\n\n"
                             : "States with a stack of off transistors have no estimate (" + stacked_list + ").\n\n";
  md += "States are grouped by the transistors that carry their leakage. A hypothesis holds for a group when "
        "every point lies within a factor of 2.\n\n";
  md += "| hypothesis | test | leaking transistors | points | range | verdict |\n|---|---|---|---|---|---|\n";
  std::vector<const Hypothesis*> hypotheses = {&own_decks, &same_models, &other_section, &twin, &floor};
  std::map<std::string, std::vector<std::string>> holding;
  std::set<std::string> families;
  for (const auto& [key, estimate] : estimates) families.insert(estimate.family);
  for (const Hypothesis* hypothesis : hypotheses)
    for (const auto& family : families) {
      auto found = hypothesis->ratios.find(family);
      std::vector<double> ratios = found == hypothesis->ratios.end() ? std::vector<double>{} : found->second;
      std::vector<double> temps = found == hypothesis->ratios.end() ? std::vector<double>{} : hypothesis->temps.at(family);
      std::string text = verdict(ratios, temps);
      if (hypothesis != &own_decks && holds(ratios)) holding[family].push_back(hypothesis->name);
      md += fmt::format("| {} | {} | {} | {} | {} | {} |\n", hypothesis->name, hypothesis->test, family, ratios.size(),
                        range_of(ratios), text);
    }
  md += "\n";
  if (!best_sections.empty()) {
    md += "The closest section, point by point:";
    for (const auto& [section, count] : best_sections) md += fmt::format(" {} ({} points)", section, count);
    md += ".\n\n";
  }

  // What the second simulation rules in
  {
    bool own_holds = true;
    for (const auto& [family, ratios] : own_decks.ratios)
      if (!holds(ratios)) own_holds = false;
    md += own_holds ? "omleak's values agree with their single-transistor estimates within a factor of 2 at every "
                      "written corner, so the cell decks, the state mapping and the units are not the cause of "
                      "the difference. "
                    : "omleak's values do not everywhere agree with their single-transistor estimates (see the "
                      "first rows), so that comparison cannot separate a deck error from a model difference. ";
    for (const auto& family : families) {
      if (holding[family].empty()) {
        md += "For the states whose leakage is carried by " + family + " transistors, no hypothesis tried holds. ";
      } else {
        md += "For the states whose leakage is carried by " + family + " transistors, these hold: ";
        for (size_t i = 0; i < holding[family].size(); ++i) md += (i ? "; " : "") + holding[family][i];
        md += ". ";
      }
    }
    md += "\n\n";
  }

  // Device powers
  md += "Power of each transistor off with VDD across it, in the corner's own section at the configured gmin, "
        "in pW:\n\n| corner |";
  for (const auto& kind : kinds) md += " " + short_kind(kind.name) + " |";
  md += "\n|---|";
  for (size_t k = 0; k < kinds.size(); ++k) md += "---|";
  md += "\n";
  std::set<std::string> compared;
  for (const auto& row : rows) compared.insert(row.corner);
  for (size_t c = 0; c < written.size(); ++c) {
    if (!compared.count(written[c].corner)) continue;
    const DeviceRun& run = run_of(config.corner(written[c].corner)->section, false);
    md += "| " + written[c].corner + " |";
    for (size_t k = 0; k < kinds.size(); ++k) md += fmt::format(" {:.4g} |", run.powers[c][2 * k] * 1e12);
    md += "\n";
  }
  md += "\n";

  fs::create_directories(options.report.parent_path());
  write_atomic(options.report, md);
  std::cerr << "calibrate: " << rows.size() << " cell corners compared, " << unshipped.size()
            << " written corners without a shipped table, " << no_leakage_corners.size()
            << " with a shipped table that holds no leakage; report " << options.report.string() << "\n";
  return 0;
}

}  // namespace omleak
