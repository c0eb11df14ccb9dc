// Characterisation pipeline
#include "characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "corners/config.h"
#include "fit/fit.h"
#include "liberty/liberty.h"
#include "netlist/netlist.h"
#include "sim/floor.h"
#include "sim/sim.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

namespace omleak {

namespace {

constexpr double femto = 1e-15;

struct Run {
  RunSpec spec;
  fs::path folder;
  std::vector<Result> results;
  // power by (cell, state, point)
  std::map<std::tuple<std::string, int, int>, double> power;

  double at(const std::string& cell, int state, int point) const {
    auto found = power.find({cell, state, point});
    if (found == power.end())
      throw Error(folder.string() + ": no result for " + cell + " state " + std::to_string(state) +
                  " point " + std::to_string(point));
    return found->second;
  }
};

struct LeftOutRow {
  std::string corner;
  std::string cell;    // "*" for the whole corner
  std::string reason;
};

std::string number(double value) { return fmt::format("{:.10g}", value); }

std::string join_numbers(const std::vector<double>& values) {
  std::string out;
  for (double value : values) out += (out.empty() ? "" : " ") + number(value);
  return out;
}

// Include every netlist that defines a configured cell
std::vector<fs::path> cell_includes(const Config& config) {
  std::vector<fs::path> includes;
  bool kit = false;
  for (const auto& cell : config.cells) {
    if (cell.kit) {
      if (!kit) includes.push_back(config.kit.cells_spice);
      kit = true;
    } else {
      includes.push_back(cell.netlist);
    }
  }
  return includes;
}

// Make a run spec for one model section
RunSpec make_spec(const Config& config, const Section& section, const std::vector<Cell>& cells,
                  std::vector<Point> points, const std::string& name) {
  RunSpec spec;
  spec.name = name;
  spec.lib_entry = section.lib_entry;
  spec.models = config.kit.models;
  spec.includes = cell_includes(config);
  for (const auto& cell : cells) spec.cells.push_back(&cell);
  spec.points = std::move(points);
  spec.gmin = config.gmin;
  return spec;
}

void index_results(Run& run) {
  run.power.clear();
  for (const auto& result : run.results) run.power[{result.cell, result.state, result.point}] = result.power_w;
  size_t states = 0;
  for (const Cell* cell : run.spec.cells) states += cell->states.size();
  if (run.power.size() != states * run.spec.points.size())
    throw Error(run.folder.string() + ": " + std::to_string(run.power.size()) + " results for " +
                std::to_string(states * run.spec.points.size()) + " expected");
}

// Check that a result table was made by this plan
void check_plan(const Run& run) {
  for (const auto& result : run.results) {
    if (result.point < 0 || result.point >= static_cast<int>(run.spec.points.size()))
      throw Error(run.folder.string() + ": result for unknown point " + std::to_string(result.point));
    const Point& point = run.spec.points[result.point];
    if (std::abs(point.temp - result.temp) > 1e-9 || std::abs(point.vdd - result.vdd) > 1e-9 ||
        point.kind != result.kind)
      throw Error(run.folder.string() + ": point " + std::to_string(result.point) +
                  " of the result table differs from the plan; simulate again without --collect");
  }
}

// Simulate every run, or read back its result table
void simulate(std::vector<Run>& runs, const Config& config, const fs::path& deck_template,
              int workers, bool collect) {
  if (!collect) {
    if (find_program(config.ngspice).empty())
      throw Error(config.file.string() + ": " + config.ngspice + " was not found on PATH");
    std::string deck_text = read_text(deck_template);
    std::vector<Job> jobs;
    for (auto& run : runs) {
      fs::create_directories(run.folder);
      fs::remove(run.folder / "results.tsv");
      write_atomic(run.folder / "deck.sp", write_deck(run.spec, deck_text));
      // Line-buffer stdout so that ngspice's stderr lines never land inside a printed vector
      jobs.push_back({run.spec.name, {"stdbuf", "-oL", config.ngspice, "-b", "deck.sp"}, run.folder,
                      run.folder / "ngspice.log"});
    }
    std::cout << "simulate: " << jobs.size() << " runs on " << workers << " workers\n" << std::flush;
    auto outcomes = run_jobs(jobs, workers);
    std::string failures;
    for (size_t i = 0; i < outcomes.size(); ++i)
      if (!outcomes[i].error.empty())
        failures += "\n  " + runs[i].folder.string() + ": ngspice " + outcomes[i].error + " (see ngspice.log)";
    if (!failures.empty()) throw Error("simulation failed:" + failures);
    for (auto& run : runs) {
      fs::path log = run.folder / "ngspice.log";
      run.results = parse_log(read_text(log), log.string(), run.spec);
      write_atomic(run.folder / "results.tsv", format_results(run.spec, run.results));
    }
  } else {
    for (auto& run : runs) {
      run.results = read_results(run.folder / "results.tsv");
      check_plan(run);
    }
  }
  for (auto& run : runs) index_results(run);
}

// Take a kit-shipped corner's header as it stands, else the template's units
KitHeader corner_header(const Config& config, const Corner& corner) {
  fs::path kit_file = config.kit_liberty(corner.name);
  if (fs::exists(kit_file)) {
    KitHeader header = read_kit_header(kit_file);
    const OperatingConditions* conditions = nullptr;
    for (const auto& entry : header.operating_conditions)
      if (entry.name == header.default_operating_conditions) conditions = &entry;
    if (!conditions) throw Error(kit_file.string() + ": no default operating conditions");
    if (std::abs(conditions->voltage - corner.vdd) > 1e-9 || std::abs(conditions->temperature - corner.temp) > 1e-9)
      throw Error(kit_file.string() + ": conditions " + number(conditions->voltage) + " V " +
                  number(conditions->temperature) + " C differ from corner " + corner.name + " of " +
                  config.file.string());
    return header;
  }
  return header_for_corner(read_kit_header(config.kit_liberty(config.kit.header_template)), corner);
}

struct StateFit {
  Surrogate surrogate;
  MidpointMiss miss;
};

}  // namespace

int run_characterise(const CharacteriseOptions& options) {
  Config config = load_config(options.config, options.root);
  Bounds bounds = load_bounds(options.bounds);
  std::vector<Cell> cells = load_cells(config);
  for (const auto& cell : cells) bounds.allowed(cell.spec.name, 1.0);

  // Sections to build
  std::set<std::string> wanted(options.sections.begin(), options.sections.end());
  for (const auto& name : wanted) config.section(name);
  std::vector<const Section*> built;
  for (const auto& section : config.sections)
    if (section.build && (wanted.empty() || wanted.count(section.name))) built.push_back(&section);
  if (built.empty()) throw Error(config.file.string() + ": no section to build");
  for (const Section* section : built)
    if (!section->surrogate.empty()) {
      bool owner_built = false;
      for (const Section* other : built) owner_built |= other->name == section->surrogate;
      if (!owner_built)
        throw Error(config.file.string() + ": section " + section->name + " takes the surrogate of " +
                    section->surrogate + ", which is not being built");
    }

  // Headers of every corner to write
  std::vector<Corner> corners;
  for (const auto& corner : config.corners)
    for (const Section* section : built)
      if (corner.section == section->name) corners.push_back(corner);
  std::map<std::string, KitHeader> headers;
  for (const auto& corner : corners) headers[corner.name] = corner_header(config, corner);

  // Plan every run
  std::map<std::string, SampleGrid> grids;
  std::map<std::string, size_t> sample_count;
  std::vector<Run> runs;
  for (const Section* section : built) {
    if (!section->surrogate.empty()) continue;
    std::vector<Corner> served;
    for (const auto& corner : corners)
      if (config.surrogate_section(corner).name == section->name) served.push_back(corner);
    SampleGrid grid = plan_samples(config.plan, served);
    grids[section->name] = grid;

    std::vector<Point> points;
    for (double temp : grid.temps)
      for (double vdd : grid.vdds) points.push_back({temp, vdd, PointKind::sample, 0});
    sample_count[section->name] = points.size();
    for (const auto& point : midpoints(grid)) points.push_back(point);
    std::set<std::pair<double, double>> identity;
    for (const auto& corner : corners)
      if (corner.section != section->name && config.surrogate_section(corner).name == section->name)
        identity.insert({corner.temp, corner.vdd});
    for (const auto& [temp, vdd] : identity) points.push_back({temp, vdd, PointKind::identity, 0});

    Run run;
    run.spec = make_spec(config, *section, cells, points, section->name);
    run.folder = options.out / "runs" / section->name;
    runs.push_back(std::move(run));
  }
  for (const Section* section : built) {
    if (section->surrogate.empty()) continue;
    std::set<std::pair<double, double>> identity;
    for (const auto& corner : corners)
      if (corner.section == section->name) identity.insert({corner.temp, corner.vdd});
    std::vector<Point> points;
    for (const auto& [temp, vdd] : identity) points.push_back({temp, vdd, PointKind::identity, 0});
    Run run;
    run.spec = make_spec(config, *section, cells, points, section->name);
    run.folder = options.out / "runs" / section->name;
    runs.push_back(std::move(run));
  }

  simulate(runs, config, options.root / "decks" / "characterise.sp", options.workers, options.collect);
  std::map<std::string, const Run*> run_of;
  for (const auto& run : runs) run_of[run.spec.name] = &run;

  // Fit each state and check it at the midpoints
  std::map<std::pair<std::string, std::string>, std::vector<StateFit>> fits;  // (section, cell)
  std::vector<LeftOutRow> left_out;
  std::ostringstream midpoint_table;
  for (const auto& [section_name, grid] : grids) {
    const Run& run = *run_of.at(section_name);
    size_t temps = grid.temps.size(), vdds = grid.vdds.size();
    for (const auto& cell : cells) {
      auto& states = fits[{section_name, cell.spec.name}];
      double cell_worst = 0;
      std::string cell_worst_state;
      for (const auto& state : cell.states) {
        Eigen::MatrixXd power(temps, vdds);
        for (size_t i = 0; i < temps; ++i)
          for (size_t j = 0; j < vdds; ++j)
            power(i, j) = run.at(cell.spec.name, state.index, static_cast<int>(i * vdds + j));
        StateFit fit;
        fit.surrogate = Surrogate(grid, power);
        std::vector<MidpointCheck> checks;
        for (size_t k = sample_count[section_name]; k < run.spec.points.size(); ++k) {
          const Point& point = run.spec.points[k];
          if (point.kind != PointKind::midpoint) continue;
          double direct = run.at(cell.spec.name, state.index, static_cast<int>(k));
          checks.push_back({point, direct, bounds.allowed(cell.spec.name, direct)});
        }
        fit.miss = worst_midpoint(fit.surrogate, checks);
        midpoint_table << "| " << section_name << " | " << cell.spec.name << " | `" << state.when << "` | "
                       << fmt::format("{:.3f}", fit.miss.error_pct) << " | " << fmt::format("{:.4f}", fit.miss.error_fw)
                       << " | " << fmt::format("{:.3f}", fit.miss.ratio) << " | " << number(fit.miss.point.temp)
                       << " C, " << number(fit.miss.point.vdd) << " V |\n";
        if (fit.miss.misses() && fit.miss.ratio > cell_worst) {
          cell_worst = fit.miss.ratio;
          cell_worst_state = state.when;
        }
        states.push_back(std::move(fit));
      }

      // Leave out a cell whose surrogate misses a midpoint
      if (!cell_worst_state.empty())
        for (const auto& corner : corners)
          if (config.surrogate_section(corner).name == section_name)
            left_out.push_back({corner.name, cell.spec.name,
                                fmt::format("midpoint miss of {:.2f} times the bound in state {} of section {}",
                                            cell_worst, cell_worst_state, section_name)});
    }
  }

  // Compare borrowing sections with their owner at one direct point per state
  std::ostringstream identity_table;
  for (const Section* section : built) {
    if (section->surrogate.empty()) continue;
    const Run& own = *run_of.at(section->name);
    const Run& owner = *run_of.at(section->surrogate);
    std::vector<IdentityReading> readings;
    for (size_t k = 0; k < own.spec.points.size(); ++k) {
      const Point& point = own.spec.points[k];
      int owner_point = -1;
      for (size_t m = 0; m < owner.spec.points.size(); ++m) {
        const Point& other = owner.spec.points[m];
        if (other.kind == PointKind::identity && other.temp == point.temp && other.vdd == point.vdd)
          owner_point = static_cast<int>(m);
      }
      if (owner_point < 0) throw Error(owner.folder.string() + ": no identity point for section " + section->name);
      for (const auto& cell : cells)
        for (const auto& state : cell.states)
          readings.push_back({cell.spec.name + " `" + state.when + "`",
                              own.at(cell.spec.name, state.index, static_cast<int>(k)),
                              owner.at(cell.spec.name, state.index, owner_point)});
    }
    IdentityCheck identity = compare_identity(readings, config.resolution_fw * femto);
    identity_table << "| " << section->name << " | " << section->surrogate << " | " << own.spec.points.size()
                   << " | " << fmt::format("{:.4f}", identity.worst_w / femto) << " | "
                   << (identity.worst_label.empty() ? "every state equal" : identity.worst_label) << " |\n";
    if (!identity.within)
      for (const auto& corner : corners)
        if (corner.section == section->name)
          left_out.push_back({corner.name, "*",
                              fmt::format("section {} differs from {} by {:.3f} fW, above the resolution of {} fW",
                                          section->name, section->surrogate, identity.worst_w / femto,
                                          number(config.resolution_fw))});
  }

  // Leave out what the configuration lists
  for (const auto& entry : config.left_out)
    for (const auto& corner : corners)
      if (corner.name == entry.corner) left_out.push_back({entry.corner, entry.cell, entry.reason});

  // Predict every corner
  auto is_left_out = [&](const std::string& corner, const std::string& cell) {
    for (const auto& row : left_out)
      if (row.corner == corner && (row.cell == "*" || row.cell == cell)) return true;
    return false;
  };
  std::vector<std::pair<fs::path, LibraryEntry>> libraries;
  std::ostringstream prediction_table, extrapolation_table;
  for (const auto& corner : corners) {
    const std::string& section_name = config.surrogate_section(corner).name;
    const SampleGrid& grid = grids.at(section_name);
    Extrapolation flags = extrapolation(grid, config.plan.temp_low, config.plan.temp_high, corner.temp, corner.vdd);
    std::string flag_text;
    if (flags.temp)
      flag_text = fmt::format("temperature {} C lies outside the characterised range {} C to {} C",
                              number(corner.temp), number(config.plan.temp_low), number(config.plan.temp_high));
    if (flags.vdd)
      flag_text += std::string(flag_text.empty() ? "" : "; ") +
                   fmt::format("VDD {} V lies outside the sampled range {} V to {} V", number(corner.vdd),
                               number(grid.vdds.front()), number(grid.vdds.back()));
    if (flags.any()) {
      std::cerr << "omleak: warning: " << corner.name << " is extrapolated: " << flag_text << "\n";
      extrapolation_table << "| " << corner.name << " | " << flag_text << " |\n";
    }

    LibraryEntry library;
    library.name = "omleak__" + corner.name;
    library.header = headers.at(corner.name);
    library.comments = {
        "Generated by omleak characterise from its own ngspice runs; do not edit.",
        "omleak section: " + section_name,
        "omleak model section: " + corner.section,
        "omleak sample temps_c: " + join_numbers(grid.temps),
        "omleak sample vdds: " + join_numbers(grid.vdds),
    };
    if (flags.any()) library.comments.push_back("omleak extrapolated: " + flag_text);

    for (const auto& cell : cells) {
      if (is_left_out(corner.name, cell.spec.name)) continue;
      CellEntry entry;
      entry.name = cell.spec.name;
      entry.area_um2 = cell.spec.area_um2 ? *cell.spec.area_um2 : read_lef_area(config.kit.lef, cell.spec.name);
      entry.inputs = cell.spec.inputs;
      entry.outputs = cell.spec.outputs;
      if (cell.spec.area_um2) entry.comments.push_back("area is an estimate until the layout exists");
      if (flags.any()) entry.comments.push_back("extrapolated: " + flag_text);
      const auto& state_fits = fits.at({section_name, cell.spec.name});
      for (const auto& state : cell.states) {
        double power = state_fits[state.index].surrogate.predict(corner.temp, corner.vdd);
        entry.states.push_back({state.when, power});
        prediction_table << corner.name << "\t" << cell.spec.name << "\t" << state.when << "\t" << number(power)
                         << "\t" << (flags.any() ? "extrapolated" : "interpolated") << "\n";
      }
      library.cells.push_back(std::move(entry));
    }

    // Keep a corner only when it can be mapped
    std::string missing;
    for (const char* needed : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"}) {
      bool found = false;
      for (const auto& entry : library.cells) found |= entry.name == needed;
      if (!found) missing += std::string(missing.empty() ? "" : ", ") + needed;
    }
    if (!missing.empty()) {
      left_out.push_back({corner.name, "*", "left out whole: the library would lack " + missing});
      continue;
    }
    libraries.push_back({options.out / "lib" / corner.name / (library.name + ".lib"), std::move(library)});
  }

  // Format everything before the first file is written
  std::vector<std::pair<fs::path, std::string>> texts;
  for (const auto& [file, library] : libraries) texts.push_back({file, format_library(library)});
  for (const auto& corner : corners) fs::remove_all(options.out / "lib" / corner.name);
  for (const auto& [file, text] : texts) {
    write_atomic(file, text);
    std::cout << "write: " << fs::relative(file, options.root).string() << "\n";
  }

  // Report
  std::ostringstream report;
  report << "# Characterisation report\n\n"
         << "Generated by `omleak characterise" << (options.collect ? " --collect" : "") << "`.\n\n"
         << "## Runs\n\n| run | model section | operating points | states | model loads |\n|---|---|---|---|---|\n";
  size_t loads = 0, operating_points = 0;
  for (const auto& run : runs) {
    size_t states = 0;
    for (const Cell* cell : run.spec.cells) states += cell->states.size();
    report << "| " << run.spec.name << " | " << run.spec.lib_entry << " | " << run.spec.points.size() << " | "
           << states << " | 1 |\n";
    loads += 1;
    operating_points += run.spec.points.size();
  }
  report << "\nIn all " << loads << " model loads and " << operating_points
         << " operating points, each of which solves every state at once.\n\n";
  for (const auto& [section_name, grid] : grids)
    report << "Section " << section_name << " samples " << grid.temps.size() << " temperatures ("
           << join_numbers(grid.temps) << " C) by " << grid.vdds.size() << " voltages (" << join_numbers(grid.vdds)
           << " V).\n";
  report << "\n## Worst midpoint miss per state\n\n"
         << "The surrogate is compared with direct operating points halfway between samples, in the same session. "
            "The ratio is the error over the allowed error of the cell's class.\n\n"
         << "| section | cell | state | error % | error fW | ratio | at |\n|---|---|---|---|---|---|---|\n"
         << midpoint_table.str();
  if (!identity_table.str().empty())
    report << "\n## Borrowed surrogates\n\n"
           << "| section | takes | direct points | largest difference fW | state |\n|---|---|---|---|---|\n"
           << identity_table.str();
  report << "\n## Extrapolated corners\n\n";
  if (extrapolation_table.str().empty())
    report << "None.\n";
  else
    report << "| corner | flag |\n|---|---|\n" << extrapolation_table.str();
  report << "\n## Left out\n\n";
  if (left_out.empty()) report << "Nothing.\n";
  else {
    report << "| corner | cell | reason |\n|---|---|---|\n";
    for (const auto& row : left_out) report << "| " << row.corner << " | " << row.cell << " | " << row.reason << " |\n";
  }
  fs::path report_folder = options.out / "report";
  write_atomic(report_folder / "characterise.md", report.str());
  write_atomic(report_folder / "predictions.tsv",
               "corner\tcell\twhen\tpower_w\tposition\n" + prediction_table.str());
  std::ostringstream left_out_text;
  left_out_text << "corner\tcell\treason\n";
  for (const auto& row : left_out) left_out_text << row.corner << "\t" << row.cell << "\t" << row.reason << "\n";
  write_atomic(report_folder / "left_out.tsv", left_out_text.str());

  std::cout << "characterise: " << libraries.size() << " libraries, " << loads << " model loads, "
            << operating_points << " operating points, " << left_out.size() << " left out\n";
  for (const auto& row : left_out)
    std::cout << "left out: " << row.corner << " " << row.cell << ": " << row.reason << "\n";
  return 0;
}

int run_floor(const FloorOptions& options) {
  Config config = load_config(options.config, options.root);
  std::vector<Cell> cells = load_cells(config);

  // Decades of gmin from the default down
  std::vector<double> gmins;
  for (int exponent = -12; exponent >= -24; --exponent) gmins.push_back(std::pow(10.0, exponent));

  std::vector<Run> runs;
  for (const auto& section : config.sections) {
    if (!section.build || !section.surrogate.empty()) continue;
    std::vector<Corner> served;
    for (const auto& corner : config.corners)
      if (config.surrogate_section(corner).name == section.name) served.push_back(corner);
    SampleGrid grid = plan_samples(config.plan, served);
    std::vector<Point> points;
    for (double gmin : gmins) points.push_back({grid.temps.front(), grid.vdds.front(), PointKind::floor, gmin});
    Run run;
    run.spec = make_spec(config, section, cells, points, "floor-" + section.name);
    run.folder = options.out / "runs" / run.spec.name;
    runs.push_back(std::move(run));
  }
  if (runs.empty()) throw Error(config.file.string() + ": no section to study");
  simulate(runs, config, options.root / "decks" / "characterise.sp", options.workers, false);

  // Largest gmin whose reading holds over the next two decades
  std::vector<FloorReading> readings;
  for (const auto& run : runs)
    for (const auto& cell : cells)
      for (const auto& state : cell.states) {
        FloorReading reading{run.spec.name + " " + cell.spec.name + " `" + state.when + "`", {}};
        for (size_t k = 0; k < gmins.size(); ++k)
          reading.power_w.push_back(run.at(cell.spec.name, state.index, static_cast<int>(k)));
        readings.push_back(std::move(reading));
      }
  FloorChoice choice = choose_gmin(gmins, readings, 0.1 * femto);
  const auto& worst_move = choice.worst_move_w;
  const auto& worst_state = choice.worst_label;
  double wander = choice.wander_w;
  const std::string& wander_state = choice.wander_label;

  double gmin = choice.gmin;
  std::ostringstream report;
  report << "# gmin floor study\n\n"
         << "Generated by `omleak floor`. Every state of every configured cell is solved at the coldest, "
            "lowest-voltage sample point of each built section";
  for (const auto& run : runs)
    report << " (" << run.spec.name << ": " << number(run.spec.points.front().temp) << " C, "
           << number(run.spec.points.front().vdd) << " V)";
  report << ", with gmin stepped by decades from 1e-12 S to 1e-24 S in one session per section.\n\n"
         << "The chosen gmin is the largest at which no state's power moves by more than 0.1 fW over the next "
            "two decades.\n\n| gmin S | largest move over the next two decades fW | state |\n|---|---|---|\n";
  for (size_t k = 0; k < worst_move.size(); ++k)
    report << "| " << fmt::format("{:.0e}", gmins[k]) << " | " << fmt::format("{:.4f}", worst_move[k] / femto)
           << " | " << worst_state[k] << " |\n";
  report << "\nChosen gmin: " << fmt::format("{:.0e}", gmin) << " S. Below it, the largest spread of any state's "
         << "power over the remaining decades (ngspice's wander) is " << fmt::format("{:.4f}", wander / femto)
         << " fW, in " << wander_state << ".\n";
  write_atomic(options.report, report.str());
  std::cout << "floor: gmin " << fmt::format("{:.0e}", gmin) << " S, wander " << fmt::format("{:.4f}", wander / femto)
            << " fW; report " << options.report.string() << "\n";

  if (options.check && std::abs(gmin - config.gmin) > 1e-6 * gmin) {
    std::cerr << "omleak: floor study chooses gmin " << fmt::format("{:.0e}", gmin) << " S but "
              << config.file.string() << " holds " << fmt::format("{:.0e}", config.gmin) << " S\n";
    return 1;
  }
  return 0;
}

}  // namespace omleak
