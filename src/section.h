// Model-section runs shared by characterise, study and bench
#pragma once

#include <filesystem>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <tuple>
#include <vector>

#include "corners/config.h"
#include "fit/fit.h"
#include "fit/forms.h"
#include "liberty/liberty.h"
#include "netlist/netlist.h"
#include "options.h"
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
};

// One model section's session and what it gave
struct SectionRun {
  const Section* section = nullptr;
  std::string name;                            // run folder name: SECTION-PART, such as tt-1
  int part = 0;                                // from 1, in configuration order
  std::vector<const Cell*> cells;              // whole cells of the part, in configuration order
  bool own = true;                             // fits a surrogate; else identity points only
  std::vector<Corner> served;                  // corners predicted from its surrogate
  RunSpec spec;                                // the point list grows with refinement
  fs::path folder;
  SampleGrid first_grid;                       // the plan's, before refinement
  SampleGrid grid;
  std::vector<size_t> checks;                  // indices of check points off the grid
  std::map<std::pair<double, double>, size_t> point_of;
  std::vector<Result> results;
  std::map<std::tuple<std::string, int, int>, size_t> result_of;
  int passes = 0, temps_added = 0, vdds_added = 0;
  bool capped = false;
  bool reused = false;                         // refitted from an earlier result table
  double wall_s = 0, cpu_s = 0;                // of its simulation, ngspice's CPU time apart
  long peak_kb = 0;                            // ngspice's peak resident memory
  std::map<std::string, std::vector<std::unique_ptr<StateModel>>> models;  // by cell
  std::map<std::string, std::vector<MidpointMiss>> misses;                 // by cell, per state
};

std::string number(double value);
std::string join_numbers(const std::vector<double>& values);

// Print a line on standard output while other sections run
void say(const std::string& line);

// Netlists that define the given cells in a deck, each once
std::vector<fs::path> cell_includes(const Config& config, const std::vector<const Cell*>& cells);

// Characterisation options of a command that builds on the setup (study, bench, bins)
CharacteriseOptions setup_options(const fs::path& root, const fs::path& config, const fs::path& bounds,
                                  const fs::path& out, const fs::path& models, int workers);

// Folder of the model copies: the options' own, else out/models
fs::path model_copies(const CharacteriseOptions& options);

// Deck spec of the given cells, every cell of the job when none are given
RunSpec make_spec(const Setup& job, const Section& section, const std::string& name,
                  const std::vector<const Cell*>& cells = {});

// Transistors that a cell adds to a deck: one instance per state
int deck_transistors(const Cell& cell);

// Split the cells, in order, into parts of at most `limit` deck transistors. A cell is never split,
// and a cell larger than the limit gets a part of its own.
std::vector<std::vector<const Cell*>> split_parts(const std::vector<Cell>& cells, int limit);

// FNV-1a hash, as 16 hex digits, of what decides a part's samples: the models and model section,
// gmin, ngspice's settings, the plan, the deck template, the part's cells with their netlists, and its
// planned samples and checks
std::string part_fingerprint(const Setup& job, const SectionRun& run);

// The template corner's header is read into `base` the first time that a corner needs it, because a
// gzipped kit file is inflated whole on every read.
KitHeader corner_header(const Config& config, const Corner& corner, std::optional<KitHeader>& base);

// Header, corners and cells of the sections to build. With extract, the cells that have layouts are
// extracted first; otherwise their views must already exist.
Setup load_job(const CharacteriseOptions& options, bool extract = false);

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

// True when the run's folder holds a result table made from the run's own inputs
bool table_matches(const SectionRun& run);

// Plan one part of a section afresh, as plan_runs does
SectionRun plan_part(const Setup& job, const Section& section, int part);

// Plan every built section's first pass
std::vector<SectionRun> plan_runs(const Setup& job);

}  // namespace omleak
