// Model-section runs
#include "section.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <fstream>
#include <cmath>
#include <iostream>
#include <mutex>
#include <set>

#include <fmt/format.h>

#include "extract/extract.h"
#include "models/bins.h"
#include "sim/session.h"
#include "util/error.h"
#include "util/files.h"
#include "util/hash.h"
#include "util/process.h"
#include "util/spice.h"

namespace omleak {

namespace {

std::mutex output_mutex;

// Mark every simulated point on the grid a sample, and the others checks
void classify_points(SectionRun& run) {
  std::set<double> temps(run.grid.temps.begin(), run.grid.temps.end());
  std::set<double> vdds(run.grid.vdds.begin(), run.grid.vdds.end());
  run.checks.clear();
  for (size_t k = 0; k < run.spec.points.size(); ++k) {
    Point& point = run.spec.points[k];
    if (point.kind == PointKind::identity) continue;
    bool on_grid = temps.count(point.temp) && vdds.count(point.vdd);
    point.kind = on_grid ? PointKind::sample : PointKind::midpoint;
    if (!on_grid) run.checks.push_back(k);
  }
  for (auto& result : run.results) result.kind = run.spec.points[result.point].kind;
}

std::vector<Point> check_list(const Setup& job, const SampleGrid& grid) {
  std::vector<Point> points;
  for (const auto& check : check_points(grid, job.config.plan.checks)) points.push_back(check.point);
  return points;
}

}  // namespace

void require_simulator(const Config& config) {
  if (find_program(config.ngspice).empty())
    throw Error(config.file.string() + ": " + config.ngspice + " was not found on PATH");
}

// Record points to simulate, once each; returns the index of the first new one
size_t add_points(SectionRun& run, const std::vector<Point>& points) {
  size_t first = run.spec.points.size();
  for (const auto& point : points)
    if (run.point_of.emplace(std::make_pair(point.temp, point.vdd), run.spec.points.size()).second)
      run.spec.points.push_back(point);
  return first;
}

void record(SectionRun& run, const std::vector<Result>& results) {
  for (const auto& result : results) {
    run.result_of[{result.cell, result.state, result.point}] = run.results.size();
    run.results.push_back(result);
  }
}

const Result& result_at(const SectionRun& run, const std::string& cell, int state, size_t point) {
  auto found = run.result_of.find({cell, state, static_cast<int>(point)});
  if (found == run.result_of.end())
    throw Error(run.folder.string() + ": no result for " + cell + " state " + std::to_string(state) + " point " +
                std::to_string(point));
  return run.results[found->second];
}

std::vector<Point> grid_points(const SampleGrid& grid) {
  std::vector<Point> points;
  for (double temp : grid.temps)
    for (double vdd : grid.vdds) points.push_back({temp, vdd, PointKind::sample, 0});
  return points;
}

std::string number(double value) { return fmt::format("{:.10g}", value); }

std::string join_numbers(const std::vector<double>& values) {
  std::string out;
  for (double value : values) out += (out.empty() ? "" : " ") + number(value);
  return out;
}

void say(const std::string& line) {
  std::lock_guard<std::mutex> lock(output_mutex);
  std::cout << line << "\n" << std::flush;
}

// Include every netlist that defines one of the cells
// Netlist that defines a cell in a deck: its extracted view, the kit's SPICE or its own netlist
fs::path cell_netlist(const Config& config, const Cell& cell) {
  if (!cell.spec.extracted.empty()) return cell.spec.extracted;
  return cell.spec.kit ? config.kit.cells_spice : cell.spec.netlist;
}

std::vector<fs::path> cell_includes(const Config& config, const std::vector<const Cell*>& cells) {
  std::vector<fs::path> includes;
  for (const Cell* cell : cells) {
    fs::path file = cell_netlist(config, *cell);
    if (std::find(includes.begin(), includes.end(), file) == includes.end()) includes.push_back(file);
  }
  return includes;
}

CharacteriseOptions setup_options(const fs::path& root, const fs::path& config, const fs::path& bounds,
                                  const fs::path& out, const fs::path& models, int workers) {
  CharacteriseOptions options;
  options.root = root;
  options.config = config;
  options.bounds = bounds;
  options.out = out;
  options.models = models;
  options.workers = workers;
  return options;
}

fs::path model_copies(const CharacteriseOptions& options) {
  return options.models.empty() ? options.out / "models" : options.models;
}

RunSpec make_spec(const Setup& job, const Section& section, const std::string& name,
                  const std::vector<const Cell*>& cells) {
  RunSpec spec;
  spec.name = name;
  spec.lib_entry = section.lib_entry;
  spec.models = job.config.kit.models;
  if (cells.empty())
    for (const auto& cell : job.cells) spec.cells.push_back(&cell);
  else
    spec.cells = cells;
  spec.includes = cell_includes(job.config, spec.cells);
  spec.gmin = job.config.gmin;
  spec.resolution_w = job.config.resolution_fw * femto;
  spec.deck_template = job.deck_template;

  // Load only the model cards that the deck's sizes use
  std::vector<std::string> subckts;
  for (const Cell* cell : spec.cells) subckts.push_back(cell->subckt.name);
  ModelCopy copy = models_for_netlists(spec.models, spec.includes, subckts, "deck of run " + name,
                                       model_copies(job.options));
  spec.models = copy.lib(section.lib_entry);
  spec.models_fingerprint = copy.fingerprint;
  return spec;
}

// Take a kit-shipped corner's header as it stands, else the template's units
KitHeader corner_header(const Config& config, const Corner& corner, std::optional<KitHeader>& base) {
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
  if (!base) base = read_kit_header(config.kit_liberty(config.kit.header_template));
  return header_for_corner(*base, corner);
}

// Header, corners and cells
Setup load_job(const CharacteriseOptions& options, bool extract) {
  Setup job;
  job.options = options;
  job.config = load_config(options.config, options.root);
  job.bounds = load_bounds(options.bounds);
  job.fit.form = parse_form(job.config.plan.form);
  job.fit.floor_w = job.config.resolution_fw * femto;
  job.deck_template = options.root / "decks" / "characterise.sp";

  // Sections to build
  const Config& config = job.config;
  std::set<std::string> wanted(options.sections.begin(), options.sections.end());
  for (const auto& name : wanted) config.section(name);
  for (const auto& section : config.sections)
    if (section.build && (wanted.empty() || wanted.count(section.name))) job.built.push_back(&section);
  if (job.built.empty()) throw Error(config.file.string() + ": no section to build");
  for (const Section* section : job.built)
    if (!section->surrogate.empty()) {
      bool owner_built = false;
      for (const Section* other : job.built) owner_built |= other->name == section->surrogate;
      if (!owner_built)
        throw Error(config.file.string() + ": section " + section->name + " takes the surrogate of " +
                    section->surrogate + ", which is not being built");
    }

  // Extract the cells that have layouts, then read every cell
  bool layouts = std::any_of(config.cells.begin(), config.cells.end(),
                             [](const CellSpec& cell) { return !cell.layout.empty(); });
  if (extract && layouts) extract_views(config, options.workers);
  job.cells = load_cells(config);
  for (const auto& cell : job.cells) job.bounds.allowed(class_cell(cell.spec), 1.0);

  // Headers of every corner to write
  for (const auto& corner : config.corners)
    for (const Section* section : job.built)
      if (corner.section == section->name) job.corners.push_back(corner);
  std::optional<KitHeader> base;
  for (const auto& corner : job.corners) job.headers[corner.name] = corner_header(config, corner, base);
  return job;
}

int deck_transistors(const Cell& cell) { return static_cast<int>(cell.states.size()) * cell.subckt.transistors; }

std::vector<std::vector<const Cell*>> split_parts(const std::vector<Cell>& cells, int limit) {
  if (limit < 1) throw Error("parts: the transistor limit " + std::to_string(limit) + " is not at least 1");
  std::vector<std::vector<const Cell*>> parts;
  int count = 0;
  for (const auto& cell : cells) {
    int size = deck_transistors(cell);
    if (parts.empty() || count + size > limit) {
      parts.emplace_back();
      count = 0;
    }
    parts.back().push_back(&cell);
    count += size;
  }
  return parts;
}

std::string part_fingerprint(const Setup& job, const SectionRun& run) {
  Fingerprint fingerprint;
  const Config& config = job.config;
  const SamplePlan& plan = config.plan;

  // Models, gmin, plan and deck
  fingerprint.add(run.spec.models_fingerprint);
  fingerprint.add(run.spec.lib_entry);
  fingerprint.add(number(config.gmin));
  for (const auto& setting : ngspice_settings()) fingerprint.add(setting);
  fingerprint.add(fmt::format("{} {} {} {} {} {} {} {} {} {}", plan.temperatures, number(plan.temp_low),
                              number(plan.temp_high), plan.voltages, number(plan.voltage_step),
                              number(plan.vdd_margin), plan.form, plan.checks, plan.refine_limit,
                              plan.part_transistors));
  fingerprint.add(read_text(job.deck_template));

  // Cells of the part
  std::set<fs::path> added;
  for (const Cell* cell : run.cells) {
    std::string view = !cell->spec.extracted.empty() ? "extracted" : cell->spec.kit ? "kit" : "own";
    std::string pins = cell->spec.name + " " + view;
    for (const auto& input : cell->spec.inputs) pins += " " + input;
    for (const auto& output : cell->spec.outputs) pins += " " + output.pin + "=" + output.function;
    fingerprint.add(pins);
    fs::path file = cell_netlist(config, *cell);
    if (added.insert(file).second) fingerprint.add(read_text(file));
  }

  // Planned samples and checks, which hold the sampled range. The identity points are left out,
  // because they follow the sections being built; a table that lacks one is refused when it is read.
  for (const auto& point : run.spec.points)
    if (point.kind != PointKind::identity)
      fingerprint.add(fmt::format("{} {} {}", number(point.temp), number(point.vdd), kind_name(point.kind)));
  return fingerprint.hex();
}

Reading reading_of(const Result& result) {
  Reading reading;
  reading.vdd = result.vdd;
  reading.power_w = result.power_w;
  reading.currents = result.currents;
  return reading;
}

// Fit every state on the grid and hold it against every check point
std::vector<CheckOutcome> fit_section(const Setup& job, SectionRun& run) {
  std::vector<double> worst(run.checks.size(), 0.0);
  run.models.clear();
  run.misses.clear();
  for (const Cell* part_cell : run.cells) {
    const Cell& cell = *part_cell;
    std::vector<StateTable> tables;
    for (const auto& state : cell.states) {
      StateTable table;
      table.label = cell.spec.name + " `" + state.when + "` in section " + run.section->name;
      for (double temp : run.grid.temps)
        for (double vdd : run.grid.vdds)
          table.readings.push_back(
              reading_of(result_at(run, cell.spec.name, state.index, run.point_of.at({temp, vdd}))));
      tables.push_back(std::move(table));
    }
    auto models = fit_cell(job.fit, run.grid, tables);

    // Compare with the clean direct value at each check
    auto& misses = run.misses[cell.spec.name];
    for (size_t s = 0; s < cell.states.size(); ++s) {
      SideChoice side = choose_side(tables[s].readings);
      std::vector<MidpointCheck> checks;
      for (size_t c = 0; c < run.checks.size(); ++c) {
        const Point& point = run.spec.points[run.checks[c]];
        double direct = clean_power(side, reading_of(result_at(run, cell.spec.name, cell.states[s].index,
                                                               run.checks[c])));
        double allowed = job.bounds.allowed(class_cell(cell.spec), direct);
        checks.push_back({point, direct, allowed});
        worst[c] = std::max(worst[c], std::abs(models[s]->predict(point.temp, point.vdd) - direct) / allowed);
      }
      misses.push_back(worst_midpoint(*models[s], checks));
    }
    run.models[cell.spec.name] = std::move(models);
  }

  std::vector<CheckOutcome> outcomes;
  for (size_t c = 0; c < run.checks.size(); ++c) {
    CheckOutcome outcome;
    outcome.check.point = run.spec.points[run.checks[c]];
    bool on_temp = std::find(run.grid.temps.begin(), run.grid.temps.end(), outcome.check.point.temp) !=
                   run.grid.temps.end();
    outcome.check.along_temperature = !on_temp;
    outcome.ratio = worst[c];
    outcomes.push_back(outcome);
  }
  return outcomes;
}

// Simulate, fit and refine one section in one ngspice session
void simulate_section(const Setup& job, SectionRun& run) {
  const auto start = std::chrono::steady_clock::now();
  Session session(run.spec, run.folder, job.config.ngspice);
  size_t first = 0;
  while (true) {
    ++run.passes;
    record(run, session.solve(first, run.spec.points.size() - first, "pass " + std::to_string(run.passes)));
    if (!run.own) break;
    classify_points(run);
    auto outcomes = fit_section(job, run);

    // Turn missed checks into sample lines while the limit allows
    Refinement refinement = refine_grid(run.grid, outcomes, job.config.plan.refine_limit, run.temps_added,
                                        run.vdds_added, run.served);
    run.capped = refinement.capped;
    if (refinement.temps.empty() && refinement.vdds.empty()) break;
    run.grid = extend_grid(run.grid, refinement);
    run.temps_added += static_cast<int>(refinement.temps.size());
    run.vdds_added += static_cast<int>(refinement.vdds.size());
    say(fmt::format("refine {}: {} temperatures and {} voltages added, grid {} x {}", run.name,
                    refinement.temps.size(), refinement.vdds.size(), run.grid.temps.size(), run.grid.vdds.size()));
    first = add_points(run, grid_points(run.grid));
    add_points(run, check_list(job, run.grid));
    classify_points(run);
  }
  session.close();
  run.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  run.cpu_s = session.cpu_seconds();
  run.peak_kb = session.peak_kb();
  write_atomic(run.folder / "results.tsv", format_results(run.spec, run.results));
}

// Read a section back from its result table and refit it
void collect_section(const Setup& job, SectionRun& run) {
  fs::path table = run.folder / "results.tsv";
  auto results = read_results(table);

  // Refuse a table made with another model section or gmin, or from other inputs
  auto words = split_ws(split_lines(read_text(table)).front());
  if (std::find(words.begin(), words.end(), "lib=" + run.spec.lib_entry) == words.end())
    fail_at(table.string(), 1, "the table was not made with model section " + run.spec.lib_entry +
                                   "; simulate again without --collect");
  for (const auto& result : results)
    if (std::abs(result.gmin - run.spec.gmin) > 1e-6 * run.spec.gmin)
      fail_in(table.string(), fmt::format("the table was made with gmin {} S, the configuration holds {} S; simulate "
                                          "again without --collect",
                                          number(result.gmin), number(run.spec.gmin)));
  if (std::find(words.begin(), words.end(), "fingerprint=" + run.spec.fingerprint) == words.end())
    fail_at(table.string(), 1, "the table was made from other models, gmin, plan, deck template, netlists or "
                               "sampled range than the current ones of run " + run.name + " (fingerprint " +
                               run.spec.fingerprint + "); simulate again without --collect");

  // Rebuild the point list from the table
  std::map<int, Point> points;
  for (const auto& result : results) points[result.point] = {result.temp, result.vdd, result.kind, 0};
  std::vector<Point> planned = run.spec.points;
  run.spec.points.clear();
  run.point_of.clear();
  for (const auto& [index, point] : points) {
    if (index != static_cast<int>(run.spec.points.size())) fail_in(table.string(), "point indices have a gap");
    run.point_of[{point.temp, point.vdd}] = run.spec.points.size();
    run.spec.points.push_back(point);
  }
  for (const auto& point : planned)
    if (!run.point_of.count({point.temp, point.vdd}))
      fail_in(table.string(), fmt::format("the plan's point at {} C, {} V is missing; simulate again without --collect",
                                          number(point.temp), number(point.vdd)));
  record(run, results);
  run.reused = true;
  if (!run.own) return;

  // Take the grid from the sample points
  std::set<double> temps, vdds;
  for (const auto& point : run.spec.points)
    if (point.kind == PointKind::sample) {
      temps.insert(point.temp);
      vdds.insert(point.vdd);
    }
  run.grid.temps.assign(temps.begin(), temps.end());
  run.grid.vdds.assign(vdds.begin(), vdds.end());
  for (double temp : temps)
    for (double vdd : vdds)
      if (!run.point_of.count({temp, vdd}))
        fail_in(table.string(), fmt::format("the samples are no full grid: {} C, {} V is missing", number(temp),
                                            number(vdd)));
  check_held_out(run.grid, run.served);
  classify_points(run);
  fit_section(job, run);
}

bool table_matches(const SectionRun& run) {
  fs::path table = run.folder / "results.tsv";
  if (!fs::is_regular_file(table)) return false;
  std::ifstream in(table);
  std::string first;
  std::getline(in, first);
  auto words = split_ws(first);
  return std::find(words.begin(), words.end(), "fingerprint=" + run.spec.fingerprint) != words.end();
}

// Name the corners that widen a section's samples beyond the characterised range
void say_widened(const SamplePlan& plan, const Section& section, const std::vector<Corner>& served) {
  std::string names;
  double low = plan.temp_low, high = plan.temp_high;
  for (const auto& corner : served)
    if (corner.temp < plan.temp_low || corner.temp > plan.temp_high) {
      names += (names.empty() ? "" : ", ") + corner.name;
      low = std::min(low, corner.temp);
      high = std::max(high, corner.temp);
    }
  if (names.empty()) return;
  say(fmt::format("plan {}: samples run from {} C to {} C, beyond the characterised {} C to {} C, for {}",
                  section.name, number(low), number(high), number(plan.temp_low), number(plan.temp_high), names));
}

namespace {

// Points of a section's first pass, apart from the part
struct SectionPlan {
  bool own = true;
  std::vector<Corner> served;
  SampleGrid grid;
  std::vector<Point> identity;
};

SectionPlan plan_section(const Setup& job, const Section& section) {
  const Config& config = job.config;
  SectionPlan plan;
  plan.own = section.surrogate.empty();
  if (plan.own) {
    for (const auto& corner : job.corners)
      if (config.surrogate_section(corner).name == section.name) plan.served.push_back(corner);
    plan.grid = plan_samples(config.plan, plan.served);
  }

  // Add one direct point per corner of a section that borrows, here and in the borrower
  for (const auto& corner : job.corners)
    if ((plan.own && corner.section != section.name && config.surrogate_section(corner).name == section.name) ||
        (!plan.own && corner.section == section.name))
      plan.identity.push_back({corner.temp, corner.vdd, PointKind::identity, 0});
  return plan;
}

SectionRun part_run(const Setup& job, const Section& section, const SectionPlan& plan,
                    const std::vector<const Cell*>& cells, int part) {
  SectionRun run;
  run.section = &section;
  run.part = part;
  run.name = section.name + "-" + std::to_string(part);
  run.cells = cells;
  run.own = plan.own;
  run.spec = make_spec(job, section, run.name, run.cells);
  run.folder = job.options.out / "runs" / run.name;
  if (run.own) {
    run.served = plan.served;
    run.first_grid = plan.grid;
    run.grid = plan.grid;
    add_points(run, grid_points(run.grid));
    add_points(run, check_list(job, run.grid));
  }
  add_points(run, plan.identity);
  run.spec.fingerprint = part_fingerprint(job, run);
  return run;
}

}  // namespace

SectionRun plan_part(const Setup& job, const Section& section, int part) {
  const auto parts = split_parts(job.cells, job.config.plan.part_transistors);
  if (part < 1 || part > static_cast<int>(parts.size()))
    throw Error("section " + section.name + " has no part " + std::to_string(part));
  return part_run(job, section, plan_section(job, section), parts[part - 1], part);
}

// Plan every part's first pass
std::vector<SectionRun> plan_runs(const Setup& job) {
  const auto parts = split_parts(job.cells, job.config.plan.part_transistors);
  for (size_t k = 0; k < parts.size(); ++k) {
    int transistors = 0;
    std::string names;
    for (const Cell* cell : parts[k]) {
      transistors += deck_transistors(*cell);
      names += " " + cell->spec.name;
    }
    say(fmt::format("part {}: {} transistors in {} cells:{}", k + 1, transistors, parts[k].size(), names));
  }
  std::vector<SectionRun> runs;
  for (const Section* section : job.built) {
    SectionPlan plan = plan_section(job, *section);
    if (plan.own) say_widened(job.config.plan, *section, plan.served);
    for (size_t k = 0; k < parts.size(); ++k)
      runs.push_back(part_run(job, *section, plan, parts[k], static_cast<int>(k) + 1));
  }
  return runs;
}

}  // namespace omleak
