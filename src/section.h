// Model-section runs shared by characterise, study and bench
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <string>
#include <tuple>
#include <vector>

#include "characterise.h"
#include "corners/config.h"
#include "fit/fit.h"
#include "fit/forms.h"
#include "liberty/liberty.h"
#include "netlist/netlist.h"
#include "sim/sim.h"
#include "util/files.h"

namespace omleak {

constexpr double femto = 1e-15;

// What every step reads
struct Setup {
  CharacteriseOptions options;
  Config config;
  Bounds bounds;
  std::vector<Cell> cells;
  std::vector<const Section*> built;
  std::vector<Corner> corners;                 // corners of the built sections
  std::map<std::string, KitHeader> headers;
  FitSettings fit;
  fs::path deck_template;
  std::string fingerprint;                     // of the configuration, netlists and deck template
};

// One model section's session and what it gave
struct SectionRun {
  const Section* section = nullptr;
  bool own = true;                             // fits a surrogate; else identity points only
  std::vector<Corner> served;                  // corners predicted from its surrogate
  RunSpec spec;                                // the point list grows with refinement
  fs::path folder;
  SampleGrid grid;
  std::vector<size_t> checks;                  // indices of check points off the grid
  std::map<std::pair<double, double>, size_t> point_of;
  std::vector<Result> results;
  std::map<std::tuple<std::string, int, int>, size_t> result_of;
  int passes = 0, temps_added = 0, vdds_added = 0;
  bool capped = false;
  std::map<std::string, std::vector<std::unique_ptr<StateModel>>> models;  // by cell
  std::map<std::string, std::vector<MidpointMiss>> misses;                 // by cell, per state
};

std::string number(double value);
std::string join_numbers(const std::vector<double>& values);

// Print a line on standard output while other sections run
void say(const std::string& line);

RunSpec make_spec(const Setup& job, const Section& section, const std::string& name);
KitHeader corner_header(const Config& config, const Corner& corner);

// Header, corners and cells of the sections to build
Setup load_job(const CharacteriseOptions& options);

// FNV-1a hash, as 16 hex digits, of the texts that decide a result table: the configuration,
// every cell's netlist and the deck template
std::string input_fingerprint(const Config& config, const fs::path& deck_template);

// Throw an Error naming the configuration when its ngspice is not on PATH
void require_simulator(const Config& config);

// Record points to simulate, once each; returns the index of the first new one
size_t add_points(SectionRun& run, const std::vector<Point>& points);
void record(SectionRun& run, const std::vector<Result>& results);
const Result& result_at(const SectionRun& run, const std::string& cell, int state, size_t point);
std::vector<Point> grid_points(const SampleGrid& grid);
Reading reading_of(const Result& result);

// Fit every state on the run's grid and hold it against every check point
std::vector<CheckOutcome> fit_section(const Setup& job, SectionRun& run);

// Simulate, fit and refine one section in one ngspice session
void simulate_section(const Setup& job, SectionRun& run);

// Read a section back from its result table and refit it
void collect_section(const Setup& job, SectionRun& run);

// Plan every built section's first pass
std::vector<SectionRun> plan_runs(const Setup& job);

}  // namespace omleak
