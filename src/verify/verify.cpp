// Held-out verification run
#include "verify/verify.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <mutex>
#include <set>

#include <fmt/format.h>

#include "liberty/liberty.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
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

struct SectionRun {
  const ConfigSection* section = nullptr;
  std::vector<size_t> libraries;
  std::vector<CornerRun> corners;
  std::map<std::string, size_t> corner_index;
  std::vector<Probe> probes;
  std::map<std::pair<std::string, std::vector<int>>, size_t> probe_index;
  fs::path folder;
  fs::path log;
  std::vector<std::vector<double>> powers;
};

struct PointRow {
  std::string library, corner, cell, when;
  Comparison comparison;
  std::string position;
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

// Deck of one model section: every state of every cell once, every corner in turn
std::string section_deck(SectionRun& run, const std::vector<Library>& libraries,
                         const VerifyConfig& config, const fs::path& template_file, const fs::path& copies) {
  std::vector<std::string> netlists;
  std::set<fs::path> included;
  std::map<std::string, std::pair<const LibCell*, std::string>> cells;
  std::string kit_text;

  for (size_t index : run.libraries) {
    const Library& library = libraries[index];

    // Collect corners in order of first use
    const ConfigCorner& corner = *library.corner;
    if (!run.corner_index.count(corner.name)) {
      run.corner_index[corner.name] = run.corners.size();
      run.corners.push_back({corner.name, corner.vdd, corner.temp});
    }

    for (const auto& cell : library.text.cells) {
      auto known = cells.find(cell.name);
      if (known != cells.end()) {
        if (!same_pins(*known->second.first, cell))
          fail_at(library.file.string(), cell.line,
                  "cell " + cell.name + " has other pins or functions than in " + known->second.second);
      } else {
        cells[cell.name] = {&cell, library.file.string()};

        // Find the netlist the values were written from: the extracted view as extract wrote it, else
        // the netlist of record
        const ConfigCell& entry = *config.cell(cell.name);
        Subckt subckt;
        if (!entry.extracted.empty()) {
          if (!fs::is_regular_file(entry.extracted))
            fail_in(config.file.string(), "the extracted view of " + cell.name + " does not exist: " +
                                              entry.extracted.string() + " (run omleak extract)");
          subckt = find_subckt(read_text(entry.extracted), cell.name, entry.extracted.string());
          fs::path netlist = fs::absolute(entry.extracted);
          if (included.insert(netlist).second) netlists.push_back(".include \"" + netlist.string() + "\"");
        } else if (entry.kit) {
          if (kit_text.empty()) kit_text = read_text(config.cells_spice);
          subckt = find_subckt(kit_text, cell.name, config.cells_spice.string());
          netlists.push_back("* " + config.cells_spice.string() + "\n" + subckt.text);
        } else {
          subckt = find_subckt(read_text(entry.netlist), cell.name, entry.netlist.string());
          fs::path netlist = fs::absolute(entry.netlist);
          if (included.insert(netlist).second) netlists.push_back(".include \"" + netlist.string() + "\"");
        }

        for (const auto& state : cell.states) {
          run.probe_index[{cell.name, state.levels}] = run.probes.size();
          run.probes.push_back(make_probe(static_cast<int>(run.probes.size() + 1), cell, state, subckt,
                                          library.file.string()));
        }
      }
    }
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

std::string report_text(const std::vector<CellRow>& cells, const std::vector<PointRow>& points,
                        const VerifyConfig& config, const Spec& spec, size_t misses) {
  std::string text = "# Verify report\n\n";
  text += fmt::format(
      "Every leakage value written in the libraries below is compared with a direct ngspice operating "
      "point of the same state at the library's corner, with gmin at {:g} S. A point passes when its "
      "error is within the larger of {:g}% of the direct value and the absolute bound of the cell's "
      "class, and when the corner is not a sample point of the surrogate's grid. A library without "
      "its sample grid comments has the position \"unknown\" and misses, because the held-out check "
      "cannot be made. The characterised range is {:g} C to {:g} C.\n\n",
      config.gmin, spec.relative_pct, spec.characterised_low, spec.characterised_high);
  text += fmt::format("The run compared {} points and found {} misses.\n\n", points.size(), misses);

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

  text += "\n## Points\n\n";
  text += "| library | corner | cell | when | Liberty (fW) | direct (fW) | error (fW) | error (%) | allowed (fW) | position | verdict |\n";
  text += "|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& row : points)
    text += fmt::format("| {} | {} | {} | `{}` | {} | {} | {} | {:.3f} | {} | {} | {} |\n", row.library,
                        row.corner, row.cell, row.when, fw(row.comparison.liberty_w),
                        fw(row.comparison.direct_w), fw(row.comparison.error_w), row.comparison.error_pct,
                        fw(row.comparison.allowed_w), row.position, row.pass ? "pass" : "miss");
  return text;
}

std::string points_tsv(const std::vector<PointRow>& points) {
  std::string text =
      "library\tcorner\tcell\twhen\tliberty_w\tdirect_w\terror_w\terror_pct\tallowed_w\tposition\tverdict\n";
  for (const auto& row : points)
    text += fmt::format("{}\t{}\t{}\t{}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.6f}\t{:.9e}\t{}\t{}\n", row.library,
                        row.corner, row.cell, row.when, row.comparison.liberty_w, row.comparison.direct_w,
                        row.comparison.error_w, row.comparison.error_pct, row.comparison.allowed_w,
                        row.position, row.pass ? "pass" : "miss");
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

  // Group by model section
  std::vector<SectionRun> runs;
  std::map<std::string, size_t> run_of;
  for (size_t i = 0; i < libraries.size(); ++i) {
    const std::string& section = libraries[i].corner->section;
    if (!run_of.count(section)) {
      run_of[section] = runs.size();
      runs.emplace_back();
      runs.back().section = config.section(section);
    }
    runs[run_of[section]].libraries.push_back(i);
  }

  // Write decks
  fs::path template_file = options.root / "decks" / "verify.sp";
  std::vector<Job> jobs;
  for (auto& run : runs) {
    run.folder = fs::absolute(options.out / "runs" / run.section->name);
    run.log = run.folder / "ngspice.log";
    fs::create_directories(run.folder);
    fs::remove(run.log);
    write_atomic(run.folder / "verify.sp", section_deck(run, libraries, config, template_file,
                                                        options.models.empty() ? options.out / "models" : options.models));
    // Line-buffer stdout so that stderr notes never split a printed line
    jobs.push_back({"verify " + run.section->name, {"stdbuf", "-oL", config.ngspice, "-b", "verify.sp"},
                    run.folder, run.log});
  }

  // Run ngspice, one run per section, and report each run as it starts and ends
  std::vector<JobResult> results(jobs.size());
  std::mutex progress;
  size_t started = 0, ended = 0;
  auto plural = [](size_t count, const std::string& noun) {
    return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
  };
  run_parallel(jobs.size(), options.workers, [&](size_t i) {
    const SectionRun& run = runs[i];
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
  for (size_t i = 0; i < runs.size(); ++i)
    if (!results[i].error.empty())
      fail_in(runs[i].log.string(), "ngspice run of section " + runs[i].section->name + ": " + results[i].error);

  // Read direct powers
  for (auto& run : runs) run.powers = read_log(read_text(run.log), run.log.string(), run.corners, run.probes);

  // Compare every written value
  std::vector<PointRow> points;
  std::vector<CellRow> cells;
  std::vector<ReadLibrary> read_rows;
  size_t misses = 0;
  for (size_t i = 0; i < libraries.size(); ++i) {
    const Library& library = libraries[i];
    const SectionRun& run = runs[run_of[library.corner->section]];
    size_t corner = run.corner_index.at(library.corner->name);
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
        double direct = run.powers[corner][run.probe_index.at({cell.name, state.levels})];
        double liberty = state.value * library.unit_w;
        Comparison comparison = compare_point(liberty, direct, spec.relative_pct, absolute_fw);
        bool pass = comparison.within && library.position.held_out;
        points.push_back({name, library.corner->name, cell.name, state.when, comparison,
                          library.position.text, pass});
        cell_points.push_back(comparison);
        library_points.push_back(comparison);
        library_labels.push_back(cell.name + " " + state.when);
        written.push_back(state.value);
        if (!pass) {
          cell_pass = false;
          ++library_misses;
          result.misses.push_back(
              {library.file, library.corner->name, cell.name, state.when, comparison.error_pct, comparison.error_w});
          fmt::print("verify: MISS {} {} {}: Liberty {:.6g} W, direct {:.6g} W, error {:.2f}%, allowed {:.6g} W{}\n",
                     library.corner->name, cell.name, state.when, liberty, direct, comparison.error_pct,
                     comparison.allowed_w, library.position.held_out ? "" : ", corner is a sample point");
        }
      }

      bool mean_ok = mean_matches(cell.cell_leakage, written);
      if (!mean_ok) {
        cell_pass = false;
        ++library_misses;
        result.misses.push_back({library.file, library.corner->name, cell.name, "", 0, 0});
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

  // Write results, and each library as it was read, so that a published file can be compared with it
  fs::remove_all(options.out / "libraries");
  for (size_t i = 0; i < libraries.size(); ++i)
    write_atomic(options.out / "libraries" / read_rows[i].copy, libraries[i].bytes);
  write_atomic(options.out / "libraries.tsv", format_read_libraries(read_rows));
  write_atomic(options.out / "points.tsv", points_tsv(points));
  write_atomic(options.out / "report.md", report_text(cells, points, config, spec, misses));
  fmt::print("verify: {} points, {} misses\n", points.size(), misses);
  std::fflush(stdout);
  result.points = points.size();
  return result;
}

int run_verify(const VerifyOptions& options) { return verify_libraries(options).misses.empty() ? 0 : 1; }

}  // namespace omleak
