// Held-out verification run
#include "verify/verify.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <mutex>
#include <optional>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"
#include "verify/detail.h"

namespace omleak {

namespace {

using namespace verify;

struct Library {
  fs::path file;
  std::string bytes;            // as read, for the copy beside the report
  const ConfigCorner* corner = nullptr;
  double unit_w = 0;
  LibText text;
  GridPosition position;
};

// One cell of a section's deck, with the netlist it was written from
struct DeckCell {
  const LibCell* cell = nullptr;
  std::string library;              // the file that lists it first
  Subckt subckt;
  std::string netlist;              // the deck's line for it: an .include or the kit's subckt
  fs::path include;                 // the included file, empty for a kit cell
  std::vector<std::string> keys;    // per corner of the run
  std::set<size_t> corners;         // of the libraries that list it
  bool stored = false;
};

struct Direct {
  double power_w = 0;
  bool stored = false;
};

struct SectionRun {
  const ConfigSection* section = nullptr;
  std::vector<size_t> libraries;
  std::vector<CornerRun> corners;
  std::map<std::string, size_t> corner_index;
  std::vector<DeckCell> cells;
  std::map<std::string, size_t> cell_index;
  std::vector<size_t> ranges;       // range files of the section's surrogate
  std::vector<Probe> probes;        // of the simulated cells
  fs::path folder;
  fs::path log;
  std::map<std::tuple<std::string, std::string, std::vector<int>>, Direct> direct;  // by cell, corner and levels
};

// Stored rows of one cell
struct CellStore {
  std::vector<StoredValue> rows;
  std::map<std::tuple<std::string, std::string, std::string>, double> values;  // by key, corner and when
  bool changed = false;
};

struct PointRow {
  std::string library, corner, cell, when;
  Comparison comparison;
  bool stored = false;
  std::string position;
  bool pass = false;
};

struct RangeRowResult {
  std::string section, point;
  double temp_c = 0, vdd = 0;
  std::string cell, when;
  Comparison comparison;
  bool pass = false;
};

struct CellRow {
  std::string library, corner, cell;
  Comparison worst;
  std::string position;
  bool mean_ok = false;
  bool pass = false;
};

Library read_library(const fs::path& file, const VerifyConfig& config, const Spec& spec) {
  Library library;
  library.file = file;
  const std::string name = file.string();

  // Take the corner from the header
  KitHeader header = read_kit_header(file);
  const std::string& corner_name = header.default_operating_conditions;
  if (corner_name.empty()) fail_in(name, "names no default_operating_conditions");
  const OperatingConditions* conditions = nullptr;
  for (const auto& entry : header.operating_conditions)
    if (entry.name == corner_name) conditions = &entry;
  if (!conditions) fail_in(name, "has no operating_conditions (\"" + corner_name + "\")");
  library.corner = config.corner(corner_name);
  if (!library.corner)
    fail_in(name, "corner " + corner_name + " is not listed in " + config.file.string());
  if (std::fabs(conditions->voltage - library.corner->vdd) > 1e-9)
    fail_in(name, fmt::format("corner {} has voltage {:g} V, the configuration {:g} V", corner_name,
                              conditions->voltage, library.corner->vdd));
  if (std::fabs(conditions->temperature - library.corner->temp) > 1e-9)
    fail_in(name, fmt::format("corner {} has temperature {:g} C, the configuration {:g} C",
                              corner_name, conditions->temperature, library.corner->temp));
  library.unit_w = leakage_unit_watts(header);

  // Check every cell against the bounds and the configuration
  library.bytes = read_text(file);
  library.text = parse_library(library.bytes, name);
  for (const auto& cell : library.text.cells) {
    if (!spec.class_of.count(cell.name))
      fail_at(name, cell.line, "cell " + cell.name + " is in no class of " + spec.file.string());
    if (!config.cell(cell.name))
      fail_at(name, cell.line, "cell " + cell.name + " is not listed in " + config.file.string());
  }
  library.position = grid_position(library.text.grid, library.corner->temp, library.corner->vdd);
  return library;
}

bool same_pins(const LibCell& first, const LibCell& second) {
  if (first.pins.size() != second.pins.size()) return false;
  for (size_t i = 0; i < first.pins.size(); ++i) {
    const LibPin& a = first.pins[i];
    const LibPin& b = second.pins[i];
    if (a.name != b.name || a.direction != b.direction || a.function != b.function) return false;
  }
  return true;
}

// Cells of one model section, each with the netlist its values were written from and its keys, at the
// corners of its libraries and at the range points of its surrogate
void collect_cells(SectionRun& run, const std::vector<Library>& libraries, const std::vector<RangeFile>& ranges,
                   const VerifyConfig& config, const Fingerprint& inputs) {
  // Collect corners in order of first use, then the range points
  for (size_t index : run.libraries) {
    const ConfigCorner& corner = *libraries[index].corner;
    if (!run.corner_index.count(corner.name)) {
      run.corner_index[corner.name] = run.corners.size();
      run.corners.push_back({corner.name, corner.vdd, corner.temp});
    }
  }
  for (size_t index : run.ranges)
    for (const auto& point : ranges[index].points) {
      if (config.corner(point.name) || run.corner_index.count(point.name))
        fail_in(ranges[index].file.string(), "range point " + point.name + " has the name of a corner");
      run.corner_index[point.name] = run.corners.size();
      run.corners.push_back({point.name, point.vdd, point.temp_c});
    }

  std::string kit_text;
  auto add_cell = [&](const LibCell& cell, const std::string& file, size_t corner) {
    auto known = run.cell_index.find(cell.name);
    if (known != run.cell_index.end()) {
      DeckCell& first = run.cells[known->second];
      if (!same_pins(*first.cell, cell))
        fail_at(file, cell.line, "cell " + cell.name + " has other pins or functions than in " + first.library);
      first.corners.insert(corner);
      return;
    }

    // Find the netlist the values were written from: the extracted view as extract wrote it, else
    // the netlist of record
    DeckCell entry;
    entry.cell = &cell;
    entry.library = file;
    entry.corners.insert(corner);
    const ConfigCell& config_cell = *config.cell(cell.name);
    std::string text;
    if (!config_cell.extracted.empty()) {
      if (!fs::is_regular_file(config_cell.extracted))
        fail_in(config.file.string(), "the extracted view of " + cell.name + " does not exist: " +
                                          config_cell.extracted.string() + " (run omleak extract)");
      text = read_text(config_cell.extracted);
      entry.subckt = find_subckt(text, cell.name, config_cell.extracted.string());
      entry.include = fs::absolute(config_cell.extracted);
    } else if (config_cell.kit) {
      if (kit_text.empty()) kit_text = read_text(config.cells_spice);
      entry.subckt = find_subckt(kit_text, cell.name, config.cells_spice.string());
      text = entry.subckt.text;
      entry.netlist = "* " + config.cells_spice.string() + "\n" + entry.subckt.text;
    } else {
      text = read_text(config_cell.netlist);
      entry.subckt = find_subckt(text, cell.name, config_cell.netlist.string());
      entry.include = fs::absolute(config_cell.netlist);
    }
    if (!entry.include.empty()) entry.netlist = ".include \"" + entry.include.string() + "\"";
    entry.keys = direct_keys(inputs, text, cell, entry.subckt, run.corners, entry.library);
    run.cell_index[cell.name] = run.cells.size();
    run.cells.push_back(std::move(entry));
  };
  for (size_t index : run.libraries) {
    const Library& library = libraries[index];
    size_t corner = run.corner_index.at(library.corner->name);
    for (const auto& cell : library.text.cells) add_cell(cell, library.file.string(), corner);
  }

  // Add each cell of a range file at every range point, as the first library that lists it gives it
  for (size_t index : run.ranges) {
    const RangeFile& range = ranges[index];
    std::set<std::string> names;
    for (const auto& row : range.rows) names.insert(row.cell);
    for (const auto& name : names) {
      const LibCell* cell = nullptr;
      std::string file;
      for (const auto& library : libraries)
        for (const auto& entry : library.text.cells)
          if (!cell && entry.name == name) {
            cell = &entry;
            file = library.file.string();
          }
      if (!cell) fail_in(range.file.string(), "cell " + name + " is in no library given");
      for (const auto& point : range.points) add_cell(*cell, file, run.corner_index.at(point.name));
    }
  }
}

// Hold a range file against the libraries whose corners its surrogate serves: the same cells, every
// state of each at every point, and a first-pass grid among the libraries' sample lines
void check_range_rows(const RangeFile& range, const std::vector<Library>& libraries, const VerifyConfig& config) {
  const std::string file = range.file.string();
  std::map<std::string, const LibCell*> served;
  bool any = false;
  for (const auto& library : libraries) {
    if (config.surrogate_of(library.corner->section) != range.section) continue;
    any = true;
    for (const auto& cell : library.text.cells) served.emplace(cell.name, &cell);

    // The first pass's lines stay sample lines of the refined grid that the library was written from
    if (!library.text.grid) fail_in(library.file.string(), "has no sample grid comments to hold " + file + " against");
    auto among = [](const std::vector<double>& lines, double value) {
      return std::any_of(lines.begin(), lines.end(), [&](double line) { return std::fabs(line - value) <= 1e-6; });
    };
    for (double temp : range.grid.temps_c)
      if (!among(library.text.grid->temps_c, temp))
        fail_in(file, fmt::format("first-pass temperature {:g} C is no sample of {}", temp, library.file.string()));
    for (double vdd : range.grid.vdds)
      if (!among(library.text.grid->vdds, vdd))
        fail_in(file, fmt::format("first-pass voltage {:g} V is no sample of {}", vdd, library.file.string()));
  }
  if (!any) fail_in(file, "no library given comes from section " + range.section);

  // Every cell and state of the served libraries, and no other, at every point
  std::set<std::tuple<std::string, std::string, std::vector<int>>> rows;
  for (const auto& row : range.rows) {
    auto cell = served.find(row.cell);
    if (cell == served.end())
      fail_at(file, row.line, "cell " + row.cell + " is in no library of a corner that section " + range.section +
                                  " serves");
    if (!rows.insert({row.point, row.cell, parse_when(row.when, cell->second->inputs(), file, row.line)}).second)
      fail_at(file, row.line, "cell " + row.cell + " has this state twice at " + row.point);
  }
  for (const auto& [name, cell] : served)
    for (const auto& point : range.points)
      for (const auto& state : cell->states)
        if (!rows.count({point.name, name, state.levels}))
          fail_in(file, "range point " + point.name + " lacks cell " + name + " in state " + state.when);
}

// A state as the store names it, whatever spacing its library used (!A&B)
std::string minterm(const LibCell& cell, const std::vector<int>& levels) {
  std::vector<std::string> inputs = cell.inputs();
  std::string text;
  for (size_t i = 0; i < inputs.size(); ++i) text += (i == 0 ? "" : "&") + std::string(levels[i] ? "" : "!") + inputs[i];
  return text;
}

// Take the stored values of a cell when every one that the run compares is stored under its keys
bool take_stored(SectionRun& run, DeckCell& entry, const CellStore& store) {
  std::map<std::tuple<std::string, std::string, std::vector<int>>, Direct> found;
  for (size_t corner : entry.corners) {
    const std::string& name = run.corners[corner].name;
    for (const auto& state : entry.cell->states) {
      auto value = store.values.find({entry.keys[corner], name, minterm(*entry.cell, state.levels)});
      if (value == store.values.end()) return false;
      found[{entry.cell->name, name, state.levels}] = {value->second, true};
    }
  }
  run.direct.insert(found.begin(), found.end());
  entry.stored = true;
  return true;
}

// Deck of one model section: every state of every simulated cell once, every corner in turn
std::string section_deck(SectionRun& run, const VerifyConfig& config, const fs::path& template_file,
                         const fs::path& copies) {
  std::vector<std::string> netlists;
  std::set<fs::path> included;
  for (const auto& entry : run.cells) {
    if (entry.stored) continue;
    if (entry.include.empty() || included.insert(entry.include).second) netlists.push_back(entry.netlist);
    for (const auto& state : entry.cell->states)
      run.probes.push_back(
          make_probe(static_cast<int>(run.probes.size() + 1), *entry.cell, state, entry.subckt, entry.library));
  }

  DeckInput input;
  input.models = config.models;
  input.lib_entry = run.section->lib;
  input.netlists = netlists;
  input.probes = run.probes;
  input.corners = run.corners;
  input.gmin = config.gmin;
  use_model_copy(input, (run.folder / "verify.sp").string(), copies);
  return build_deck(read_text(template_file), template_file.string(), input);
}

std::string fw(double watts) { return fmt::format("{:.4f}", watts * 1e15); }

std::string report_text(const std::vector<CellRow>& cells, const std::vector<RangeRowResult>& ranges,
                        const std::vector<PointRow>& points, const VerifyConfig& config, const Spec& spec,
                        size_t misses) {
  std::string text = "# Verify report\n\n";
  text += fmt::format(
      "Every leakage value written in the libraries below is compared with a direct ngspice operating "
      "point of the same state at the library's corner, with gmin at {:g} S. A point passes when its "
      "error is within the larger of {:g}% of the direct value and the absolute bound of the cell's "
      "class, and when the corner is not a sample point of the surrogate's grid. A library without "
      "its sample grid comments has the position \"unknown\" and misses, because the held-out check "
      "cannot be made. The characterised range is {:g} C to {:g} C.\n\n",
      config.gmin, spec.relative_pct, spec.characterised_low, spec.characterised_high);
  size_t stored = 0;
  for (const auto& row : points) stored += row.stored ? 1 : 0;
  text += fmt::format("The run compared {} points and found {} misses. Of the direct values, {} were simulated in this "
                      "run and {} were stored.\n\n",
                      points.size(), misses, points.size() - stored, stored);

  text += "## Cells\n\n";
  text += "The worst point of a cell is the one with the largest error relative to its allowed error. "
          "The column `mean` tells whether `cell_leakage_power` equals the mean of the written states "
          "within 1e-6 relative.\n\n";
  text += "| library | corner | cell | worst error (%) | worst error (fW) | allowed (fW) | mean | position | verdict |\n";
  text += "|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : cells)
    text += fmt::format("| {} | {} | {} | {:.3f} | {} | {} | {} | {} | {} |\n", row.library, row.corner,
                        row.cell, row.worst.error_pct, fw(row.worst.error_w), fw(row.worst.allowed_w),
                        row.mean_ok ? "ok" : "miss", row.position, row.pass ? "pass" : "miss");

  if (!ranges.empty()) {
    text += "\n## Range points\n\n";
    text += "Each section's surrogate is also compared with direct operating points at its range points, one a third of "
            "the way across each cell of the section's first-pass sample grid in 1/T and in VDD, where no sample or check "
            "lies. A miss there leaves the cell out of every corner that the surrogate serves. The table gives the worst "
            "range point of each cell.\n\n";
    text += "| section | cell | points | worst error (%) | worst error (fW) | allowed (fW) | at | verdict |\n";
    text += "|---|---|---|---|---|---|---|---|\n";
    std::map<std::pair<std::string, std::string>, std::vector<const RangeRowResult*>> by_cell;
    std::vector<std::pair<std::string, std::string>> order;
    for (const auto& row : ranges) {
      auto key = std::make_pair(row.section, row.cell);
      if (!by_cell.count(key)) order.push_back(key);
      by_cell[key].push_back(&row);
    }
    for (const auto& key : order) {
      const auto& rows = by_cell.at(key);
      std::vector<Comparison> comparisons;
      std::set<std::string> names;
      bool pass = true;
      for (const auto* row : rows) {
        comparisons.push_back(row->comparison);
        names.insert(row->point);
        pass = pass && row->pass;
      }
      const RangeRowResult& worst = *rows[worst_index(comparisons)];
      text += fmt::format("| {} | {} | {} | {:.3f} | {} | {} | `{}` at {} ({:g} C, {:g} V) | {} |\n", key.first,
                          key.second, names.size(), worst.comparison.error_pct, fw(worst.comparison.error_w),
                          fw(worst.comparison.allowed_w), worst.when, worst.point, worst.temp_c, worst.vdd,
                          pass ? "pass" : "miss");
    }
  }

  text += "\n## Points\n\n";
  text += "The column `direct` is `run` for a direct value simulated in this run and `stored` for one taken from the "
          "direct-value store, where an earlier run left it under a key of the inputs that decide it in the cell's "
          "verify deck at that corner. The written value is compared afresh either way.\n\n";
  text += "| library | corner | cell | when | Liberty (fW) | direct (fW) | direct | error (fW) | error (%) | allowed (fW) | position | verdict |\n";
  text += "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : points)
    text += fmt::format("| {} | {} | {} | `{}` | {} | {} | {} | {} | {:.3f} | {} | {} | {} |\n", row.library,
                        row.corner, row.cell, row.when, fw(row.comparison.liberty_w),
                        fw(row.comparison.direct_w), row.stored ? "stored" : "run", fw(row.comparison.error_w),
                        row.comparison.error_pct, fw(row.comparison.allowed_w), row.position,
                        row.pass ? "pass" : "miss");
  return text;
}

std::string points_tsv(const std::vector<PointRow>& points) {
  std::string text =
      "library\tcorner\tcell\twhen\tliberty_w\tdirect_w\tdirect\terror_w\terror_pct\tallowed_w\tposition\tverdict\n";
  for (const auto& row : points)
    text += fmt::format("{}\t{}\t{}\t{}\t{:.9e}\t{:.9e}\t{}\t{:.9e}\t{:.6f}\t{:.9e}\t{}\t{}\n", row.library,
                        row.corner, row.cell, row.when, row.comparison.liberty_w, row.comparison.direct_w,
                        row.stored ? "stored" : "run", row.comparison.error_w, row.comparison.error_pct,
                        row.comparison.allowed_w, row.position, row.pass ? "pass" : "miss");
  return text;
}

}  // namespace

VerifyResult verify_libraries(const VerifyOptions& options) {
  VerifyResult result;
  VerifyConfig config = read_config(options.config, options.root);
  Spec spec = read_spec(options.bounds);
  if (options.libraries.empty()) throw Error("verify: no library given");

  // Read every library
  std::vector<Library> libraries;
  for (const auto& file : options.libraries) libraries.push_back(read_library(file, config, spec));

  // Read the range points, one file per section that owns a surrogate
  std::vector<RangeFile> ranges;
  for (const auto& file : options.ranges) {
    ranges.push_back(read_range_file(file));
    check_range_covers(ranges.back(), config, spec);
    check_range_rows(ranges.back(), libraries, config);
    for (size_t k = 0; k + 1 < ranges.size(); ++k)
      if (ranges[k].section == ranges.back().section)
        fail_in(file.string(), "section " + ranges.back().section + " has a range file already: " +
                                   ranges[k].file.string());
  }
  if (!ranges.empty())
    for (const auto& library : libraries) {
      const std::string& owner = config.surrogate_of(library.corner->section);
      if (std::none_of(ranges.begin(), ranges.end(), [&](const RangeFile& range) { return range.section == owner; }))
        fail_in(library.file.string(), "no range file is given for section " + owner + ", whose surrogate it comes from");
    }

  // Group by model section, with the range points of a section's surrogate in its own run
  std::vector<SectionRun> runs;
  std::map<std::string, size_t> run_of;
  auto run_for = [&](const std::string& section) -> SectionRun& {
    if (!run_of.count(section)) {
      run_of[section] = runs.size();
      runs.emplace_back();
      runs.back().section = config.section(section);
    }
    return runs[run_of[section]];
  };
  for (size_t i = 0; i < libraries.size(); ++i) run_for(libraries[i].corner->section).libraries.push_back(i);
  for (size_t i = 0; i < ranges.size(); ++i) run_for(ranges[i].section).ranges.push_back(i);

  // Read each cell's store when it is first asked for
  fs::path template_file = options.root / "decks" / "verify.sp";
  std::string deck_template = read_text(template_file);
  if (!options.direct.empty() && fs::exists(options.direct) && !fs::is_directory(options.direct))
    fail_in(options.direct.string(), "the direct-value store is not a folder");
  std::map<std::string, CellStore> stores;
  auto store_of = [&](const std::string& cell) -> CellStore& {
    auto known = stores.find(cell);
    if (known != stores.end()) return known->second;
    CellStore& store = stores[cell];
    store.rows = read_store(options.direct / (cell + ".tsv"));
    for (const auto& row : store.rows) store.values[{row.key, row.corner, row.when}] = row.power_w;
    return store;
  };

  // Take stored values where a cell's keys allow, and write a deck of the other cells
  auto plural = [](size_t count, const std::string& noun) {
    return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
  };
  std::vector<Job> jobs;
  std::vector<size_t> job_runs;
  for (size_t i = 0; i < runs.size(); ++i) {
    SectionRun& run = runs[i];
    collect_cells(run, libraries, ranges, config, deck_inputs(config, *run.section, deck_template));
    std::vector<std::string> simulated;
    for (auto& entry : run.cells)
      if (options.direct.empty() || !take_stored(run, entry, store_of(entry.cell->name)))
        simulated.push_back(entry.cell->name);
    std::string names;
    for (const auto& name : simulated) names += (names.empty() ? " (" : ", ") + name;
    if (!names.empty()) names += ")";
    std::cerr << fmt::format("verify {}: {} simulated{}, {} took stored values\n", run.section->name,
                             plural(simulated.size(), "cell"), names, run.cells.size() - simulated.size());

    run.folder = fs::absolute(options.out / "runs" / run.section->name);
    run.log = run.folder / "ngspice.log";
    fs::remove(run.log);
    fs::remove(run.folder / "verify.sp");
    if (simulated.empty()) continue;
    fs::create_directories(run.folder);
    write_atomic(run.folder / "verify.sp", section_deck(run, config, template_file,
                                                        options.models.empty() ? options.out / "models" : options.models));
    // Line-buffer stdout so that stderr notes never split a printed line
    jobs.push_back({"verify " + run.section->name, ngspice_batch(config.ngspice, "verify.sp"),
                    run.folder, run.log});
    job_runs.push_back(i);
  }

  // Run ngspice, one run per section with a cell to simulate, and report each run as it starts and ends
  std::vector<JobResult> results(jobs.size());
  std::mutex progress;
  size_t started = 0, ended = 0;
  run_parallel(jobs.size(), options.workers, [&](size_t i) {
    const SectionRun& run = runs[job_runs[i]];
    {
      std::lock_guard<std::mutex> lock(progress);
      std::cerr << fmt::format("verify {}: ngspice run {} of {} started, {} at {}\n", run.section->name, ++started,
                               jobs.size(), plural(run.probes.size(), "state"), plural(run.corners.size(), "corner"));
    }
    auto start = std::chrono::steady_clock::now();
    results[i] = run_jobs({jobs[i]}, 1).front();
    std::chrono::duration<double> seconds = std::chrono::steady_clock::now() - start;
    std::lock_guard<std::mutex> lock(progress);
    std::cerr << fmt::format("verify {}: ngspice run {} after {:.0f} s, {} of {} runs ended\n", run.section->name,
                             results[i].error.empty() ? "done" : "failed", seconds.count(), ++ended, jobs.size());
  });
  for (size_t i = 0; i < jobs.size(); ++i) {
    const SectionRun& run = runs[job_runs[i]];
    if (!results[i].error.empty())
      fail_in(run.log.string(), "ngspice run of section " + run.section->name + ": " + results[i].error);
  }

  // Read direct powers
  for (size_t i : job_runs) {
    SectionRun& run = runs[i];
    std::vector<std::vector<double>> powers = read_log(read_text(run.log), run.log.string(), run.corners, run.probes);
    for (size_t corner = 0; corner < run.corners.size(); ++corner)
      for (size_t probe = 0; probe < run.probes.size(); ++probe)
        run.direct[{run.probes[probe].cell, run.corners[corner].name, run.probes[probe].levels}] = {
            powers[corner][probe], false};
  }

  // Store every simulated value in place of the rows of its cell at the run's corners
  if (!options.direct.empty()) {
    for (const auto& run : runs) {
      for (const auto& entry : run.cells) {
        if (entry.stored) continue;
        CellStore& store = store_of(entry.cell->name);
        std::vector<StoredValue> rows;
        for (const auto& row : store.rows)
          if (!run.corner_index.count(row.corner)) rows.push_back(row);
        for (size_t corner = 0; corner < run.corners.size(); ++corner) {
          const std::string& name = run.corners[corner].name;
          for (const auto& state : entry.cell->states)
            rows.push_back({entry.keys[corner], name, minterm(*entry.cell, state.levels),
                            run.direct.at({entry.cell->name, name, state.levels}).power_w, 0});
        }
        store.rows = rows;
        store.changed = true;
      }
    }
    for (const auto& [cell, store] : stores)
      if (store.changed) write_atomic(options.direct / (cell + ".tsv"), format_store(store.rows));
  }

  // Compare every written value
  std::vector<PointRow> points;
  std::vector<CellRow> cells;
  std::vector<ReadLibrary> read_rows;
  size_t misses = 0;
  for (size_t i = 0; i < libraries.size(); ++i) {
    const Library& library = libraries[i];
    const SectionRun& run = runs[run_of[library.corner->section]];
    const std::string name = fs::proximate(library.file, options.root).string();

    std::vector<Comparison> library_points;
    std::vector<std::string> library_labels;
    size_t library_misses = 0;
    for (const auto& cell : library.text.cells) {
      double absolute_fw = spec.class_of.at(cell.name).absolute_fw;
      std::vector<Comparison> cell_points;
      std::vector<double> written;
      bool cell_pass = true;
      for (const auto& state : cell.states) {
        const Direct& direct_value = run.direct.at({cell.name, library.corner->name, state.levels});
        double direct = direct_value.power_w;
        double liberty = state.value * library.unit_w;
        Comparison comparison = compare_point(liberty, direct, spec.relative_pct, absolute_fw);
        bool pass = comparison.within && library.position.held_out;
        points.push_back({name, library.corner->name, cell.name, state.when, comparison, direct_value.stored,
                          library.position.text, pass});
        cell_points.push_back(comparison);
        library_points.push_back(comparison);
        library_labels.push_back(cell.name + " " + state.when);
        written.push_back(state.value);
        if (!pass) {
          cell_pass = false;
          ++library_misses;
          result.misses.push_back(
              {library.file, library.corner->name, cell.name, state.when, comparison.error_pct, comparison.error_w, "", 0, 0});
          fmt::print("verify: MISS {} {} {}: Liberty {:.6g} W, direct {:.6g} W, error {:.2f}%, allowed {:.6g} W{}\n",
                     library.corner->name, cell.name, state.when, liberty, direct, comparison.error_pct,
                     comparison.allowed_w, library.position.held_out ? "" : ", corner is a sample point");
        }
      }

      bool mean_ok = mean_matches(cell.cell_leakage, written);
      if (!mean_ok) {
        cell_pass = false;
        ++library_misses;
        result.misses.push_back({library.file, library.corner->name, cell.name, "", 0, 0, "", 0, 0});
        fmt::print("verify: MISS {} {}: cell_leakage_power is not the mean of the written states\n",
                   library.corner->name, cell.name);
      }
      cells.push_back({name, library.corner->name, cell.name, cell_points[worst_index(cell_points)],
                       library.position.text, mean_ok, cell_pass});
    }
    misses += library_misses;
    read_rows.push_back({library.file, library.corner->name,
                         fmt::format("{}_{}", i + 1, library.file.filename().string()), library_points.size(),
                         library_misses});

    size_t worst = worst_index(library_points);
    fmt::print("verify: {} at {}: {} cells, {} points, worst {:.2f}% ({} fW) on {}, {} misses, {}\n", name,
               library.corner->name, library.text.cells.size(), library_points.size(),
               library_points[worst].error_pct, fw(library_points[worst].error_w), library_labels[worst],
               library_misses, library.position.text);
  }

  // Compare the surrogate's prediction at every range point, which no sample or check of the grid meets
  std::vector<RangeRowResult> range_rows;
  for (const auto& range : ranges) {
    const SectionRun& run = runs[run_of.at(range.section)];
    const std::string name = fs::proximate(range.file, options.root).string();
    std::optional<SampleGrid> grid;
    for (const auto& library : libraries)
      if (!grid && config.surrogate_of(library.corner->section) == range.section) grid = library.text.grid;
    std::vector<Comparison> range_points;
    std::vector<std::string> labels;
    size_t range_misses = 0;
    for (const auto& row : range.rows) {
      const RangePlace& point = *std::find_if(range.points.begin(), range.points.end(),
                                              [&](const RangePlace& entry) { return entry.name == row.point; });
      const DeckCell& entry = run.cells[run.cell_index.at(row.cell)];
      std::vector<int> levels = parse_when(row.when, entry.cell->inputs(), range.file.string(), row.line);
      const Direct& direct = run.direct.at({row.cell, row.point, levels});
      Comparison comparison =
          compare_point(row.power_w, direct.power_w, spec.relative_pct, spec.class_of.at(row.cell).absolute_fw);
      GridPosition position = grid_position(grid, point.temp_c, point.vdd);
      bool pass = comparison.within && position.held_out;
      points.push_back({name, row.point, row.cell, row.when, comparison, direct.stored, position.text, pass});
      range_rows.push_back({range.section, row.point, point.temp_c, point.vdd, row.cell, row.when, comparison, pass});
      range_points.push_back(comparison);
      labels.push_back(row.cell + " " + row.when + " at " + row.point);
      if (pass) continue;
      ++range_misses;
      result.misses.push_back({range.file, row.point, row.cell, row.when, comparison.error_pct, comparison.error_w,
                               range.section, point.temp_c, point.vdd});
      fmt::print("verify: MISS range point {} of {} ({:g} C, {:g} V) {} {}: predicted {:.6g} W, direct {:.6g} W, "
                 "error {:.2f}%, allowed {:.6g} W{}\n",
                 row.point, range.section, point.temp_c, point.vdd, row.cell, row.when, row.power_w, direct.power_w,
                 comparison.error_pct, comparison.allowed_w, position.held_out ? "" : ", the point is a sample point");
    }
    misses += range_misses;
    size_t worst = worst_index(range_points);
    fmt::print("verify: {}: {} range points of {}, {} values, worst {:.2f}% ({} fW) on {}, {} misses\n", name,
               range.points.size(), range.section, range_points.size(), range_points[worst].error_pct,
               fw(range_points[worst].error_w), labels[worst], range_misses);
  }

  // Write results, and each library as it was read, so that a published file can be compared with it
  fs::remove_all(options.out / "libraries");
  for (size_t i = 0; i < libraries.size(); ++i)
    write_atomic(options.out / "libraries" / read_rows[i].copy, libraries[i].bytes);
  write_atomic(options.out / "libraries.tsv", format_read_libraries(read_rows));
  write_atomic(options.out / "points.tsv", points_tsv(points));
  write_atomic(options.out / "report.md", report_text(cells, range_rows, points, config, spec, misses));
  fmt::print("verify: {} points, {} misses\n", points.size(), misses);
  std::fflush(stdout);
  result.points = points.size();
  return result;
}

int run_verify(const VerifyOptions& options) { return verify_libraries(options).misses.empty() ? 0 : 1; }

}  // namespace omleak
