// Characterisation pipeline
#include "characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <mutex>
#include <numeric>
#include <set>
#include <sstream>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "corners/config.h"
#include "fit/fit.h"
#include "fit/forms.h"
#include "liberty/liberty.h"
#include "netlist/netlist.h"
#include "figures.h"
#include "sim/floor.h"
#include "sim/session.h"
#include "sim/sim.h"
#include "util/error.h"
#include "util/files.h"
#include "util/library_name.h"
#include "util/process.h"
#include "verify/verify.h"
#include "section.h"
#include "slurm.h"

namespace omleak {

namespace {

// A library must keep a cell of each of these functions to be mapped
struct MappingRole {
  const char* name;
  int inputs;
  std::vector<bool> outputs;             // by minterm, the first input most significant
};
const std::vector<MappingRole> mapping_roles = {
    {"an inverter", 1, {true, false}},
    {"a buffer", 1, {false, true}},
    {"a NAND2", 2, {true, true, true, false}},
};

// Whether a cell's single output has the role's truth table
bool plays_role(const Cell& cell, const MappingRole& role) {
  if (cell.spec.outputs.size() != 1 || static_cast<int>(cell.spec.inputs.size()) != role.inputs) return false;
  if (cell.states.size() != role.outputs.size()) return false;
  for (const auto& state : cell.states)
    if (state.outputs.size() != 1 || state.outputs[0] != role.outputs[state.index]) return false;
  return true;
}

}  // namespace

std::string mapping_gaps(const std::vector<Cell>& cells, const std::set<std::string>& kept) {
  std::string missing;
  for (const auto& role : mapping_roles) {
    bool found = false;
    std::string candidates;
    for (const auto& cell : cells) {
      if (!cell.spec.twin_of.empty() || !plays_role(cell, role)) continue;
      candidates += std::string(candidates.empty() ? "" : ", ") + cell.spec.name;
      found |= kept.count(cell.spec.name) > 0;
    }
    if (!found) missing += std::string(missing.empty() ? "" : ", ") + (candidates.empty() ? role.name : candidates);
  }
  return missing;
}

namespace {

struct LeftOutRow {
  std::string corner;
  std::string cell;    // "*" for the whole corner
  std::string reason;
};

struct Exclusion {
  std::string cell, corner, when;
  double error_pct = 0, error_fw = 0;
  std::string at = "corner";   // or the range point whose miss left the cell out of the corner
};

// Compare borrowing sections with their owner at one direct point per state
std::string compare_borrowed(const Setup& job, const std::vector<SectionRun>& runs, std::vector<LeftOutRow>& left_out) {
  std::ostringstream table;
  for (const auto& own : runs) {
    if (own.own) continue;
    const SectionRun* owner = nullptr;
    for (const auto& run : runs)
      if (run.section->name == own.section->surrogate && run.part == own.part) owner = &run;
    if (!owner) throw Error("run " + own.name + ": the same part of " + own.section->surrogate + " was not run");
    std::vector<IdentityReading> readings;
    for (size_t k = 0; k < own.spec.points.size(); ++k) {
      const Point& point = own.spec.points[k];
      auto found = owner->point_of.find({point.temp, point.vdd});
      if (found == owner->point_of.end() || owner->spec.points[found->second].kind != PointKind::identity)
        throw Error(owner->folder.string() + ": no identity point for section " + own.section->name);
      for (const Cell* cell : own.cells)
        for (const auto& state : cell->states)
          readings.push_back({cell->spec.name + " `" + state.when + "`",
                              result_at(own, cell->spec.name, state.index, k).power_w,
                              result_at(*owner, cell->spec.name, state.index, found->second).power_w});
    }
    IdentityCheck identity = compare_identity(readings, job.config.resolution_fw * femto);
    table << "| " << own.name << " | " << owner->name << " | " << own.spec.points.size() << " | "
          << fmt::format("{:.4f}", identity.worst_w / femto) << " | "
          << (identity.worst_label.empty() ? "every state equal" : identity.worst_label) << " |\n";
    if (!identity.within)
      for (const auto& corner : job.corners)
        if (corner.section == own.section->name)
          left_out.push_back({corner.name, "*",
                              fmt::format("run {} differs from {} by {:.3f} fW, above the resolution of {} fW",
                                          own.name, owner->name, identity.worst_w / femto,
                                          number(job.config.resolution_fw))});
  }
  return table.str();
}

// Leave a cell out of the corners of a section where a check still misses
void leave_out_misses(const std::vector<SectionRun>& runs, std::vector<LeftOutRow>& left_out) {
  for (const auto& run : runs) {
    if (!run.own) continue;
    for (const Cell* part_cell : run.cells) {
      const Cell& cell = *part_cell;
      if (!cell.spec.twin_of.empty()) continue;
      const auto& misses = run.misses.at(cell.spec.name);
      double worst = 0;
      std::string state;
      for (size_t s = 0; s < misses.size(); ++s)
        if (misses[s].misses() && misses[s].ratio > worst) {
          worst = misses[s].ratio;
          state = cell.states[s].when;
        }
      if (state.empty()) continue;
      for (const auto& corner : run.served)
        left_out.push_back({corner.name, cell.spec.name,
                            fmt::format("check miss of {:.2f} times the bound in state {} of run {}", worst, state,
                                        run.name)});
    }
  }
}

struct Prediction {
  std::vector<std::pair<fs::path, LibraryEntry>> libraries;
  std::string table;                  // predictions.tsv rows
  std::string extrapolated;           // report rows
  std::string floor;                  // report rows of written states at the floor
  std::vector<std::string> warnings;  // one per extrapolated corner
};

bool is_left_out(const std::vector<LeftOutRow>& left_out, const std::string& corner, const std::string& cell) {
  for (const auto& row : left_out)
    if (row.corner == corner && (row.cell == "*" || row.cell == cell)) return true;
  return false;
}

// The part of a section that fits each cell's surrogate, by cell
std::map<std::string, const SectionRun*> runs_by_cell(const std::vector<SectionRun>& runs, const std::string& section) {
  std::map<std::string, const SectionRun*> run_of;
  for (const auto& entry : runs)
    if (entry.own && entry.section->name == section)
      for (const Cell* cell : entry.cells) run_of[cell->spec.name] = &entry;
  return run_of;
}

// Every sample line of any part of a section, so that a corner off this grid is off the grid of each part
SampleGrid section_grid(const std::vector<SectionRun>& runs, const std::string& section_name) {
  std::set<double> temps, vdds;
  for (const auto& run : runs)
    if (run.own && run.section->name == section_name) {
      temps.insert(run.grid.temps.begin(), run.grid.temps.end());
      vdds.insert(run.grid.vdds.begin(), run.grid.vdds.end());
    }
  return SampleGrid{{temps.begin(), temps.end()}, {vdds.begin(), vdds.end()}};
}

// Predict every corner's library, without what is left out
Prediction predict_corners(const Setup& job, const std::vector<SectionRun>& runs, std::vector<LeftOutRow>& left_out) {
  const Config& config = job.config;
  Prediction prediction;
  std::ostringstream table, extrapolated, floor;
  for (const auto& corner : job.corners) {
    if (is_left_out(left_out, corner.name, "*")) continue;
    const std::string& section_name = config.surrogate_section(corner).name;
    const auto run_of = runs_by_cell(runs, section_name);
    if (run_of.empty()) throw Error("corner " + corner.name + ": section " + section_name + " was not run");
    const SampleGrid grid = section_grid(runs, section_name);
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
      prediction.warnings.push_back(corner.name + " is extrapolated: " + flag_text);
      extrapolated << "| " << corner.name << " | " << flag_text << " |\n";
    }

    LibraryEntry library;
    library.name = corner_library(config.library_name, corner.name);
    library.header = job.headers.at(corner.name);
    library.comments = {
        "Generated by omleak characterise from its own ngspice runs; do not edit.",
        "omleak section: " + section_name,
        "omleak model section: " + corner.section,
        std::string("omleak surrogate form: ") + form_name(job.fit.form),
        "omleak sample temps_c: " + join_numbers(grid.temps),
        "omleak sample vdds: " + join_numbers(grid.vdds),
    };
    if (flags.any()) library.comments.push_back("omleak extrapolated: " + flag_text);

    for (const auto& cell : job.cells) {
      if (is_left_out(left_out, corner.name, cell.spec.name)) continue;
      const bool twin = !cell.spec.twin_of.empty();
      CellEntry entry;
      entry.name = cell.spec.name;
      entry.area_um2 = cell.spec.area_um2 ? *cell.spec.area_um2 : read_lef_area(config.kit.lef, class_cell(cell.spec));
      entry.inputs = cell.spec.inputs;
      entry.outputs = cell.spec.outputs;
      if (cell.spec.area_um2) entry.comments.push_back("area is an estimate until the layout exists");
      if (flags.any()) entry.comments.push_back("extrapolated: " + flag_text);
      auto owner = run_of.find(cell.spec.name);
      if (owner == run_of.end()) throw Error("corner " + corner.name + ": no run of " + section_name + " holds " + cell.spec.name);
      const auto& models = owner->second->models.at(cell.spec.name);
      for (const auto& state : cell.states) {
        // Write a prediction below zero as zero, which lies within the resolution of it
        double power = std::max(0.0, models[state.index]->predict(corner.temp, corner.vdd));
        entry.states.push_back({state.when, power});
        table << corner.name << "\t" << cell.spec.name << "\t" << state.when << "\t" << number(power) << "\t"
              << (flags.any() ? "extrapolated" : "interpolated") << "\t"
              << (power < floor_level(job.fit.floor_w) ? "floor" : "above") << "\n";
        if (!twin && power < floor_level(job.fit.floor_w))
          floor << "| " << corner.name << " | " << cell.spec.name << " | `" << state.when << "` | "
                << fmt::format("{:.3f}", power / femto) << " |\n";
      }
      // Keep a record twin's values for the extraction report only
      if (!twin) library.cells.push_back(std::move(entry));
    }

    // Keep a corner only when it can be mapped
    std::set<std::string> kept;
    for (const auto& entry : library.cells) kept.insert(entry.name);
    std::string missing = mapping_gaps(job.cells, kept);
    if (!missing.empty()) {
      left_out.push_back({corner.name, "*", "left out whole: the library would lack " + missing});
      continue;
    }
    prediction.libraries.push_back(
        {job.options.out / "stage" / corner.name / (library.name + ".lib"), std::move(library)});
  }
  prediction.table = table.str();
  prediction.extrapolated = extrapolated.str();
  prediction.floor = floor.str();
  return prediction;
}

fs::path exclusion_file(const Setup& job) { return job.options.out / "verify" / "excluded.tsv"; }

// Read the exclusions of earlier runs, so that a miss never comes back published
std::vector<Exclusion> read_exclusions(const Setup& job) {
  std::vector<Exclusion> rows;
  fs::path file = exclusion_file(job);
  if (!fs::exists(file)) return rows;
  // Take a list of an earlier release, which had no column "at", as misses at corners
  auto lines = split_lines(read_text(file));
  const bool with_at = !lines.empty() && lines[0] == "cell\tcorner\twhen\terror_pct\terror_fw\tat";
  if (lines.empty() || (!with_at && lines[0] != "cell\tcorner\twhen\terror_pct\terror_fw"))
    fail_at(file.string(), 1, "missing or wrong column header");
  const size_t count = with_at ? 6 : 5;
  for (size_t i = 1; i < lines.size(); ++i) {
    if (trim(lines[i]).empty()) continue;
    std::vector<std::string> columns = split_tabs(lines[i]);
    if (columns.size() != count) fail_at(file.string(), static_cast<int>(i + 1), fmt::format("expected {} columns", count));
    std::string where = file.string() + ":" + std::to_string(i + 1);
    Exclusion row{columns[0], columns[1], columns[2], parse_double(columns[3], where), parse_double(columns[4], where)};
    if (with_at) row.at = columns[5];
    if (row.at.empty()) fail_at(file.string(), static_cast<int>(i + 1), "the column at is empty");
    rows.push_back(row);
  }
  return rows;
}

void write_exclusions(const Setup& job, const std::vector<Exclusion>& rows) {
  std::string text = "cell\tcorner\twhen\terror_pct\terror_fw\tat\n";
  for (const auto& row : rows)
    text += fmt::format("{}\t{}\t{}\t{:.4f}\t{:.4f}\t{}\n", row.cell, row.corner, row.when, row.error_pct, row.error_fw,
                        row.at);
  write_atomic(exclusion_file(job), text);
}

std::string exclusion_reason(const Exclusion& row) {
  std::string state = row.when.empty() ? "cell_leakage_power" : row.when;
  if (row.at != "corner")
    return fmt::format("verify miss of {:.2f}% ({:.3f} fW) in state {} at range point {}", row.error_pct, row.error_fw,
                       state, row.at);
  return fmt::format("verify miss of {:.2f}% ({:.3f} fW) in state {}", row.error_pct, row.error_fw, state);
}

// Predict every state of every written cell at the range points of each section that owns a surrogate and
// serves a staged library, one file per section
std::vector<fs::path> write_ranges(const Setup& job, const std::vector<SectionRun>& runs, const Prediction& prediction) {
  const fs::path folder = job.options.out / "range";
  fs::remove_all(folder);
  std::vector<fs::path> files;
  std::set<std::string> done;
  for (const auto& run : runs) {
    if (!run.own || !done.insert(run.section->name).second) continue;
    const std::string& section = run.section->name;

    // Every cell of a staged library that the section's surrogate serves
    std::set<std::string> written;
    for (const auto& [file, library] : prediction.libraries) {
      const std::string corner = file.parent_path().filename().string();
      for (const auto& entry : job.corners)
        if (entry.name == corner && job.config.surrogate_section(entry).name == section)
          for (const auto& cell : library.cells) written.insert(cell.name);
    }
    if (written.empty()) continue;

    const auto run_of = runs_by_cell(runs, section);
    std::string text = "# omleak range points, generated by omleak characterise from its surrogates; do not edit\n";
    text += "section\t" + section + "\n";
    text += "temps_c";
    for (double temp : run.first_grid.temps) text += fmt::format("\t{:.12g}", temp);
    text += "\nvdds";
    for (double vdd : run.first_grid.vdds) text += fmt::format("\t{:.12g}", vdd);
    text += "\npoint\ttemp_c\tvdd\tcell\twhen\tpower_w\n";
    for (const auto& point : range_points(run.first_grid)) {
      const std::string name = fmt::format("{}_range_t{}_v{}", section, point.temp_cell, point.vdd_cell);
      for (const auto& cell : job.cells) {
        if (!written.count(cell.spec.name)) continue;
        const auto& models = run_of.at(cell.spec.name)->models.at(cell.spec.name);
        for (const auto& state : cell.states) {
          double power = std::max(0.0, models[state.index]->predict(point.temp, point.vdd));
          text += fmt::format("{}\t{:.12g}\t{:.12g}\t{}\t{}\t{:.9e}\n", name, point.temp, point.vdd, cell.spec.name,
                              state.when, power);
        }
      }
    }
    files.push_back(folder / (section + ".tsv"));
    write_atomic(files.back(), text);
  }
  return files;
}

// Write the staged libraries, verify them, and leave out every cell that misses
struct Staging {
  std::vector<fs::path> published;
  size_t verified_points = 0;
  size_t passes = 0;
};

Staging stage_and_verify(const Setup& job, const std::vector<SectionRun>& runs, std::vector<LeftOutRow>& left_out,
                         std::vector<Exclusion>& exclusions, Prediction& prediction) {
  Staging staging;
  fs::remove_all(job.options.out / "stage");

  // Drop the later passes of an earlier run, so that the published check reads this run's alone
  fs::path verify_folder = job.options.out / "verify";
  if (fs::is_directory(verify_folder))
    for (const auto& entry : fs::directory_iterator(verify_folder))
      if (entry.is_directory() && entry.path().filename().string().rfind("pass-", 0) == 0)
        fs::remove_all(entry.path());
  std::vector<std::pair<fs::path, LibraryEntry>> current;

  // Apply the exclusions of earlier runs
  for (const auto& row : exclusions)
    for (const auto& corner : job.corners)
      if (corner.name == row.corner) left_out.push_back({row.corner, row.cell, "earlier " + exclusion_reason(row)});
  prediction = predict_corners(job, runs, left_out);
  current = prediction.libraries;
  std::vector<fs::path> ranges = write_ranges(job, runs, prediction);
  // Warn only here, because a verify miss predicts every corner again
  for (const auto& warning : prediction.warnings) std::cerr << "omleak: warning: " << warning << "\n";

  // Verify until no staged value misses; each pass can only remove cells
  while (!current.empty()) {
    for (const auto& [file, library] : current) write_atomic(file, format_library(library));
    VerifyOptions options;
    options.root = job.options.root;
    options.config = job.options.config;
    options.bounds = job.options.bounds;
    // Keep the first pass's report in build/verify and each later pass's beside it
    options.out = job.options.out / "verify";
    if (staging.passes > 0) options.out /= "pass-" + std::to_string(staging.passes + 1);
    options.models = model_copies(job.options);
    options.direct = job.options.out / "direct";
    options.workers = job.options.workers;
    for (const auto& entry : current) options.libraries.push_back(entry.first);
    // Hold the range points in the first pass, which reads every staged library
    if (staging.passes == 0) options.ranges = ranges;
    say(fmt::format("verify: {} staged libraries{}", options.libraries.size(),
                    options.ranges.empty() ? "" : fmt::format(" and the range points of {} sections", options.ranges.size())));
    VerifyResult result = verify_libraries(options);
    staging.verified_points += result.points;
    ++staging.passes;
    if (result.misses.empty()) break;

    // Leave out every cell that missed at its corner, and one that missed at a range point at every corner
    // that the section's surrogate serves
    std::set<std::string> changed;
    auto leave_out = [&](const Exclusion& row) {
      bool known = false;
      for (auto& existing : exclusions)
        if (existing.cell == row.cell && existing.corner == row.corner) {
          known = true;
          if (std::abs(row.error_pct) > std::abs(existing.error_pct)) existing = row;
        }
      if (!known) exclusions.push_back(row);
      if (!is_left_out(left_out, row.corner, row.cell)) left_out.push_back({row.corner, row.cell, ""});
      changed.insert(row.corner);
    };
    for (const auto& miss : result.misses) {
      Exclusion row{miss.cell, miss.corner, miss.when, miss.error_pct, miss.error_w / femto};
      if (miss.section.empty()) {
        leave_out(row);
        continue;
      }
      row.at = fmt::format("{} ({} C, {} V)", miss.corner, number(miss.temp_c), number(miss.vdd));
      for (const auto& corner : job.corners)
        if (job.config.surrogate_section(corner).name == miss.section) {
          row.corner = corner.name;
          leave_out(row);
        }
    }
    for (auto& row : left_out)
      if (row.reason.empty())
        for (const auto& exclusion : exclusions)
          if (exclusion.cell == row.cell && exclusion.corner == row.corner) row.reason = exclusion_reason(exclusion);
    write_exclusions(job, exclusions);

    // Rewrite only the corners that changed
    prediction = predict_corners(job, runs, left_out);
    fs::remove_all(job.options.out / "stage");
    std::vector<std::pair<fs::path, LibraryEntry>> next;
    for (const auto& entry : prediction.libraries) {
      const std::string corner = entry.first.parent_path().filename().string();
      if (changed.count(corner)) next.push_back(entry);
      else write_atomic(entry.first, format_library(entry.second));
    }
    current = next;
  }
  if (!fs::exists(exclusion_file(job))) write_exclusions(job, exclusions);
  for (const auto& entry : prediction.libraries) staging.published.push_back(entry.first);
  return staging;
}

}  // namespace

std::vector<fs::path> publish_staged(const fs::path& out, const std::vector<fs::path>& staged, const fs::path& root) {
  // Remove the corners that this run did not pass
  std::set<std::string> passed;
  for (const auto& file : staged) passed.insert(file.parent_path().filename().string());
  const fs::path lib = out / "lib";
  if (fs::is_directory(lib)) {
    std::vector<fs::path> stale;
    for (const auto& entry : fs::directory_iterator(lib))
      if (!passed.count(entry.path().filename().string())) stale.push_back(entry.path());
    std::sort(stale.begin(), stale.end());
    for (const auto& folder : stale) {
      fs::remove_all(folder);
      say("publish: removed " + fs::relative(folder, root).string() + ", which this run did not pass");
    }
  }

  // Move the verified libraries in
  for (const auto& corner : passed) fs::remove_all(lib / corner);
  std::vector<fs::path> published;
  for (const auto& file : staged) {
    fs::path target = lib / file.parent_path().filename() / file.filename();
    fs::create_directories(target.parent_path());
    fs::rename(file, target);
    published.push_back(target);
    say("publish: " + fs::relative(target, root).string());
  }
  return published;
}

namespace {

std::string count_of(size_t count, const std::string& noun) {
  return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
}

void write_report(const Setup& job, const std::vector<SectionRun>& runs, const std::string& identity,
                  const Prediction& prediction, const Staging& staging, const std::vector<LeftOutRow>& left_out) {
  const CharacteriseOptions& options = job.options;
  std::ostringstream report;
  report << "# Characterisation report\n\n"
         << "Generated by `omleak characterise" << (options.collect ? " --collect" : "") << "`. The surrogate form is `"
         << form_name(job.fit.form) << "`, the checks follow the `" << job.config.plan.checks
         << "` pattern, and a state line gains at most " << job.config.plan.refine_limit << " samples.\n\n"
         << "## Runs\n\n"
         << "Each run is one part of a model section: whole cells, in configuration order, up to "
         << job.config.plan.part_transistors << " transistors in its deck, in a session of its own.\n\n"
         << "| run | model section | cells | states | passes | samples | checks | identity | operating points | "
            "table | wall s | ngspice CPU s | ngspice peak MB |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  size_t simulated = 0, reused = 0, loads = 0;
  for (const auto& run : runs) {
    size_t samples = 0, checks = 0, identities = 0, states = 0;
    for (const auto& point : run.spec.points) {
      samples += point.kind == PointKind::sample;
      checks += point.kind == PointKind::midpoint;
      identities += point.kind == PointKind::identity;
    }
    for (const Cell* cell : run.cells) states += cell->states.size();
    report << "| " << run.spec.name << " | " << run.spec.lib_entry << " | " << run.cells.size() << " | " << states
           << " | " << run.passes << " | " << samples << " | " << checks << " | " << identities << " | "
           << run.spec.points.size() << " | " << (run.reused ? "reused" : "simulated") << " | "
           << (run.reused ? std::string("-") : fmt::format("{:.1f} | {:.1f} | {:.0f}", run.wall_s, run.cpu_s,
                                                           run.peak_kb / 1024.0))
           << (run.reused ? " | - | -" : "") << " |\n";
    if (run.reused) {
      reused += run.spec.points.size();
    } else {
      simulated += run.spec.points.size();
      ++loads;
    }
  }

  // Count what this run simulated apart from what it read from earlier result tables
  report << "\nThis run simulated " << count_of(loads, "model load") << " and " << count_of(simulated, "operating point")
         << " for the fit, and reused result tables that hold " << count_of(reused, "operating point")
         << ". Each operating point solves every state of its run at once.\n\n";
  for (const auto& run : runs)
    if (run.own)
      report << "Run " << run.name << " samples " << run.grid.temps.size() << " temperatures ("
             << join_numbers(run.grid.temps) << " C) by " << run.grid.vdds.size() << " voltages ("
             << join_numbers(run.grid.vdds) << " V); refinement added " << run.temps_added << " temperatures and "
             << run.vdds_added << " voltages" << (run.capped ? " and stopped at the limit" : "") << ".\n";

  report << "\n## Worst check per state\n\n"
         << "The surrogate is compared with direct operating points between samples, in the same session. The "
            "direct value is the total read on the side of the cell whose bias pin carries a real current. The "
            "ratio is the error over the allowed error of the cell's class.\n\n"
         << "| run | cell | state | error % | error fW | ratio | at |\n|---|---|---|---|---|---|---|\n";
  for (const auto& run : runs) {
    if (!run.own) continue;
    for (const Cell* part_cell : run.cells) {
      const Cell& cell = *part_cell;
      const auto& misses = run.misses.at(cell.spec.name);
      for (size_t s = 0; s < misses.size(); ++s)
        report << "| " << run.name << " | " << cell.spec.name << " | `" << cell.states[s].when << "` | "
               << fmt::format("{:.3f} | {:.4f} | {:.3f}", misses[s].error_pct, misses[s].error_fw, misses[s].ratio)
               << " | " << number(misses[s].point.temp) << " C, " << number(misses[s].point.vdd) << " V |\n";
    }
  }
  // Share of the input drivers
  std::vector<Result> results;
  for (const auto& run : runs) results.insert(results.end(), run.results.begin(), run.results.end());
  auto shares = input_shares(results, 1e-3, floor_level(job.fit.floor_w));
  report << "\n## Input drivers\n\n"
         << "The defined total counts the power that the input drivers deliver. The table lists every state of "
            "each cell whose inputs deliver more than 0.1% of a state's power at some point where the state is "
            "above the floor. The share is given at "
            "the first direct identity point and as the least and the most over every operating point of every "
            "section.\n\n";
  if (shares.empty()) {
    report << "No cell.\n";
  } else {
    report << "| cell | state | identity point | share there % | least % | most % | points |\n"
              "|---|---|---|---|---|---|---|\n";
    for (const auto& share : shares)
      report << "| " << share.cell << " | `" << share.when << "` | "
             << (share.identity ? number(share.identity_temp) + " C, " + number(share.identity_vdd) + " V | " +
                                      fmt::format("{:.2f}", 100 * *share.identity)
                                : std::string("none | -"))
             << fmt::format(" | {:.2f} | {:.2f} | {} |\n", 100 * share.least, 100 * share.most, share.points);
  }

  // Cells of one function at two drives
  std::vector<std::pair<std::string, LibraryEntry>> written;
  for (const auto& [file, library] : prediction.libraries)
    written.push_back({file.parent_path().filename().string(), library});
  auto ratios = drive_ratios(written, "tt_025C_1v80");
  report << "\n## Drive strengths\n\n"
         << "Each state of a cell against the same state of the cell of the same function at a weaker drive, from "
            "the written values. It is a figure, not a gate.\n\n";
  if (ratios.empty()) {
    report << "No pair.\n";
  } else {
    report << "| cell | over | state | at tt_025C_1v80 | least | at | most | at | corners |\n"
              "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& ratio : ratios)
      report << "| " << ratio.cell << " | " << ratio.weaker << " | `" << ratio.when << "` | "
             << (ratio.reference ? fmt::format("{:.3f}", *ratio.reference) : std::string("not written"))
             << fmt::format(" | {:.3f} | {} | {:.3f} | {} | {} |\n", ratio.least, ratio.least_corner, ratio.most,
                            ratio.most_corner, ratio.corners);
  }

  if (!identity.empty())
    report << "\n## Borrowed surrogates\n\n"
           << "| run | takes | direct points | largest difference fW | state |\n|---|---|---|---|---|\n"
           << identity;
  report << "\n## Extrapolated corners\n\n";
  if (prediction.extrapolated.empty()) report << "None.\n";
  else report << "| corner | flag |\n|---|---|\n" << prediction.extrapolated;
  report << "\n## States at the floor\n\n"
         << "A written value below " << number(floor_level(job.fit.floor_w) / femto)
         << " fW, ten times ngspice's resolution, is at the floor. A state line with any sample below that level "
            "is fitted on ln(P + P0), with P0 the resolution, and a prediction below zero is written as zero. The "
            "absolute bound of the cell's class governs these values.\n\n";
  if (prediction.floor.empty()) report << "None.\n";
  else report << "| corner | cell | state | written fW |\n|---|---|---|---|\n" << prediction.floor;
  report << "\n## Verify before publishing\n\n"
         << "The staged libraries were verified in " << staging.passes << " passes over " << staging.verified_points
         << " points, and " << staging.published.size() << " libraries were published.\n";
  report << "\n## Left out\n\n";
  if (left_out.empty()) {
    report << "Nothing.\n";
  } else {
    report << "| corner | cell | reason |\n|---|---|---|\n";
    for (const auto& row : left_out) report << "| " << row.corner << " | " << row.cell << " | " << row.reason << " |\n";
  }

  fs::path folder = options.out / "report";
  const fs::path report_file = folder / "characterise.md";
  write_atomic(report_file, report.str());
  write_atomic(folder / "predictions.tsv", "corner\tcell\twhen\tpower_w\tposition\tlevel\n" + prediction.table);
  std::string rows = "corner\tcell\treason\n";
  for (const auto& row : left_out) rows += row.corner + "\t" + row.cell + "\t" + row.reason + "\n";
  write_atomic(folder / "left_out.tsv", rows);

  // Name the report from the root when it lies there
  fs::path shown = fs::relative(report_file, options.root);
  if (shown.empty() || *shown.begin() == "..") shown = report_file;
  std::string counts = count_of(loads, "model load") + " and " + count_of(simulated, "operating point") + " simulated";
  if (reused > 0) counts += ", " + count_of(reused, "operating point") + " reused from result tables";
  say(fmt::format("characterise: {} {}, {}, {} verified, {} left out, report {}", staging.published.size(),
                  staging.published.size() == 1 ? "library" : "libraries", counts,
                  count_of(staging.verified_points, "point"), left_out.size(), shown.string()));
  for (const auto& row : left_out) say("left out: " + row.corner + " " + row.cell + ": " + row.reason);
}

}  // namespace

int run_characterise(const CharacteriseOptions& options) {
  // Extract the cells that have layouts. A refit and an array task read the views already written.
  Setup job = load_job(options, !options.collect && options.run_section.empty());

  // Write, and perhaps submit, the Slurm job array
  if (options.slurm) {
    SlurmScripts scripts = write_slurm(job);
    say(fmt::format("slurm: {} array tasks ({}), scripts in {}", scripts.runs.size(),
                    fmt::join(scripts.runs, " "), scripts.folder.string()));
    if (options.submit) {
      auto [array, collect] = submit_slurm(scripts);
      say("slurm: array job " + array + ", collect job " + collect + " (afterok:" + array + ")");
    }
    return 0;
  }

  if (!options.collect) require_simulator(job.config);
  std::vector<SectionRun> runs = plan_runs(job);

  // As one task of the array: simulate, fit and refine one part and keep its table
  if (!options.run_section.empty()) {
    auto run = std::find_if(runs.begin(), runs.end(),
                            [&](const SectionRun& entry) { return entry.name == options.run_section; });
    if (run == runs.end()) {
      std::string names;
      for (const auto& entry : runs) names += " " + entry.name;
      throw Error(job.config.file.string() + ": run " + options.run_section + " is not among the parts built:" + names);
    }
    simulate_section(job, *run);
    say(fmt::format("characterise: run {} simulated, {} points in {:.1f} s, ngspice {:.1f} s CPU and {:.0f} MB at "
                    "peak, table {}",
                    run->name, run->spec.points.size(), run->wall_s, run->cpu_s, run->peak_kb / 1024.0,
                    (run->folder / "results.tsv").string()));
    return 0;
  }

  // Name the array task of every table that is missing
  if (options.collect && !options.manifest.empty()) {
    std::vector<ManifestTask> tasks = read_manifest(options.manifest);
    std::string missing;
    for (const auto& run : runs) {
      auto task = std::find_if(tasks.begin(), tasks.end(),
                               [&](const ManifestTask& entry) { return entry.run == run.name; });
      if (task == tasks.end()) fail_in(options.manifest.string(), "has no task for run " + run.name);
      if (!fs::exists(run.folder / "results.tsv"))
        missing += fmt::format("\n  array task {} (run {}) left no result table; see its log {}", task->task,
                               task->run, task->log.string());
    }
    if (!missing.empty()) throw Error("characterise --collect refuses to publish:" + missing);
  }

  // Simulate, fit and refine each part in its own session, or refit it from a table of the same inputs
  // Parts that fit a surrogate start first. A part that borrows one solves a single identity point per
  // state, so it fills the last gap of a worker instead of starting after the longest run.
  std::vector<size_t> order(runs.size());
  std::iota(order.begin(), order.end(), 0);
  std::stable_partition(order.begin(), order.end(), [&](size_t i) { return runs[i].own; });
  run_parallel(runs.size(), options.workers, [&](size_t k) {
    SectionRun& run = runs[order[k]];
    if (options.collect) {
      collect_section(job, run);
      return;
    }
    if (table_matches(run)) {
      try {
        collect_section(job, run);
        say(fmt::format("reuse {}: its result table was made from the same inputs", run.name));
        return;
      } catch (const Error& error) {
        say(fmt::format("simulate {} again: {}", run.name, error.what()));
        run = plan_part(job, *run.section, run.part);
      }
    } else if (fs::exists(run.folder / "results.tsv")) {
      say(fmt::format("simulate {} again: its result table was made from other inputs", run.name));
    }
    simulate_section(job, run);
  });

  // Leave out what misses or differs
  std::vector<LeftOutRow> left_out;
  std::string identity = compare_borrowed(job, runs, left_out);
  leave_out_misses(runs, left_out);
  for (const auto& entry : job.config.left_out)
    for (const auto& corner : job.corners)
      if (corner.name == entry.corner) left_out.push_back({entry.corner, entry.cell, entry.reason});

  // Stage, verify, publish
  std::vector<Exclusion> exclusions = read_exclusions(job);
  Prediction prediction;
  Staging staging = stage_and_verify(job, runs, left_out, exclusions, prediction);
  publish_staged(job.options.out, staging.published, job.options.root);
  write_report(job, runs, identity, prediction, staging, left_out);
  if (staging.published.empty()) {
    std::cerr << "omleak: characterise published no library\n";
    return 1;
  }
  return 0;
}

int run_floor(const FloorOptions& options) {
  CharacteriseOptions base;
  base.root = options.root;
  base.config = options.config;
  base.out = options.out;
  Setup job;
  job.options = base;
  job.config = load_config(options.config, options.root);
  // Study the netlists of record: an extracted view's smallest states lie within the resolution of zero
  job.cells = load_cells(job.config, true);
  job.deck_template = options.root / "decks" / "characterise.sp";
  const Config& config = job.config;
  const Bounds bounds = load_bounds(options.bounds);
  for (const auto& cell : job.cells) bounds.allowed(class_cell(cell.spec), 1.0);
  require_simulator(config);

  // Decades of gmin from the default down; a check needs them only to two decades below its gmin
  std::vector<double> gmins;
  for (int exponent = -12; exponent >= -24; --exponent) gmins.push_back(std::pow(10.0, exponent));
  if (options.check) gmins = gmins_for_check(gmins, config.gmin);

  std::vector<SectionRun> runs;
  for (const auto& section : config.sections) {
    if (!section.build || !section.surrogate.empty()) continue;
    std::vector<Corner> served;
    for (const auto& corner : config.corners)
      if (config.surrogate_section(corner).name == section.name) served.push_back(corner);
    SampleGrid grid = plan_samples(config.plan, served);
    SectionRun run;
    run.section = &section;
    run.own = false;
    run.spec = make_spec(job, section, "floor-" + section.name);
    for (double gmin : gmins) run.spec.points.push_back({grid.temps.front(), grid.vdds.front(), PointKind::floor, gmin});
    run.folder = options.out / "runs" / run.spec.name;
    runs.push_back(std::move(run));
  }
  if (runs.empty()) throw Error(config.file.string() + ": no section to study");
  run_parallel(runs.size(), options.workers, [&](size_t i) {
    Session session(runs[i].spec, runs[i].folder, config.ngspice);
    record(runs[i], session.solve(0, runs[i].spec.points.size(), "floor"));
    session.close();
  });

  // Largest gmin whose reading holds over the next two decades
  std::vector<FloorReading> readings;
  for (const auto& run : runs)
    for (const auto& cell : job.cells)
      for (const auto& state : cell.states) {
        FloorReading reading{run.spec.name + " " + cell.spec.name + " `" + state.when + "`", {},
                             bounds.class_of.at(cell.spec.name).name, {}};
        for (size_t k = 0; k < gmins.size(); ++k) {
          const Result& result = result_at(run, cell.spec.name, state.index, k);
          const Currents& c = result.currents;
          reading.power_w.push_back(result.power_w);
          reading.sink_w.push_back(-result.vdd * (c.vgnd + c.vnb + c.in_low));
        }
        readings.push_back(std::move(reading));
      }
  FloorChoice choice = evaluate_floor(gmins, readings, 0.1 * femto);
  if (!choice.found) {
    size_t last = choice.worst_move_w.size() - 1;
    if (options.check) {
      std::cerr << "omleak: the configured gmin " << fmt::format("{:.0e}", config.gmin) << " S of "
                << config.file.string() << " does not hold: " << choice.worst_label[last] << " moves by "
                << fmt::format("{:.4f}", choice.worst_move_w[last] / femto)
                << " fW over the next two decades; run omleak floor for the study's choice\n";
      return 1;
    }
    throw Error("floor study: no gmin holds every state within the limit over two decades");
  }

  double gmin = choice.gmin;
  std::ostringstream report;
  report << "# gmin floor study\n\n"
         << "Generated by `omleak floor" << (options.check ? " --check" : "")
         << "`. Every state of every configured cell is solved at the coldest, lowest-voltage sample point of "
            "each built section";
  for (const auto& run : runs)
    report << " (" << run.spec.name << ": " << number(run.spec.points.front().temp) << " C, "
           << number(run.spec.points.front().vdd) << " V)";
  report << ", with gmin stepped by decades from " << fmt::format("{:.0e}", gmins.front()) << " S to "
         << fmt::format("{:.0e}", gmins.back()) << " S in one session per section"
         << (options.check ? ", the steps that a check of the configured gmin needs" : "") << ".\n\n"
         << "The chosen gmin is the largest at which no state's power moves by more than 0.1 fW over the next "
            "two decades. Each state is read on both sides of the cell: the defined total on the VPWR, VPB and "
            "high-input side, and the same power on the VGND, VNB and low-input side. A move counts as far as "
            "both sides move, because a change of the state's power shows on both sides while ngspice's "
            "round-off of one source's current shows on one.\n\n"
            "| gmin S | largest move over the next two decades fW | state |\n|---|---|---|\n";
  for (size_t k = 0; k < choice.worst_move_w.size(); ++k)
    report << "| " << fmt::format("{:.0e}", gmins[k]) << " | " << fmt::format("{:.4f}", choice.worst_move_w[k] / femto)
           << " | " << choice.worst_label[k] << " |\n";
  report << "\nChosen gmin: " << fmt::format("{:.0e}", gmin) << " S. Below it, the largest spread of any state's "
         << "power over the remaining decades (ngspice's wander) is " << fmt::format("{:.4f}", choice.wander_w / femto)
         << " fW, in " << choice.wander_label << ".\n";

  // Figures per class at the chosen gmin
  report << "\n## Classes at the chosen gmin\n\n"
         << "The wander is the largest spread of a state's power from the chosen gmin down. The smallest state is "
            "taken at the coldest, lowest-voltage sample point of each section.\n\n"
         << "| class | absolute bound fW | wander fW | in | smallest state fW | state | 5% of it fW |\n"
            "|---|---|---|---|---|---|---|\n";
  for (const auto& group : floor_by_group(readings, choice.index)) {
    double absolute_fw = 0;
    for (const auto& [cell, cell_class] : bounds.class_of)
      if (cell_class.name == group.group) absolute_fw = cell_class.absolute_fw;
    report << "| " << group.group << " | " << number(absolute_fw) << " | "
           << fmt::format("{:.4f}", group.wander_w / femto) << " | " << group.wander_label << " | "
           << fmt::format("{:.2f}", group.smallest_w / femto) << " | " << group.smallest_label << " | "
           << fmt::format("{:.2f}", bounds.relative_pct / 100 * group.smallest_w / femto) << " |\n";
  }
  write_atomic(options.report, report.str());
  std::cout << "floor: gmin " << fmt::format("{:.0e}", gmin) << " S, wander "
            << fmt::format("{:.4f}", choice.wander_w / femto) << " fW; report " << options.report.string() << "\n";

  if (options.check && std::abs(gmin - config.gmin) > 1e-6 * gmin) {
    std::cerr << "omleak: floor study chooses gmin " << fmt::format("{:.0e}", gmin) << " S but "
              << config.file.string() << " holds " << fmt::format("{:.0e}", config.gmin) << " S\n";
    return 1;
  }
  return 0;
}

}  // namespace omleak
