// Characterisation decks, runs and results
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "corners/config.h"
#include "netlist/netlist.h"

namespace omleak {

enum class PointKind { sample, midpoint, identity, floor, reference };
const char* kind_name(PointKind kind);
PointKind parse_kind(const std::string& word);   // throws Error on an unknown word

struct Point {
  double temp = 0;          // C
  double vdd = 0;           // V
  PointKind kind = PointKind::sample;
  double gmin = 0;          // S; 0 takes the run's gmin
};

struct RunSpec {
  std::string name;                         // run folder name, such as "tt"
  std::string lib_entry;                    // .lib entry of the models
  std::filesystem::path models;             // the model copy cut to the deck's sizes
  std::string models_fingerprint;           // of the files that the deck loads
  std::vector<std::filesystem::path> includes;  // netlists that define the cells
  std::vector<const Cell*> cells;           // every state of each is its own instance
  std::vector<Point> points;                // solved in this order
  double gmin = 0;                          // S
  double resolution_w = 0;                  // W, ngspice's wander: the Kirchhoff limit per transistor
  std::filesystem::path deck_template;      // decks/characterise.sp, for sessions
  std::string fingerprint;                  // of the inputs, written into the result table
};

// Fill the deck template (decks/characterise.sp) for one run. Every state of every
// cell is an instance whose terminals are fed through their own zero-volt sources
// from the supply node `sup` or from ground. Each point sets temp and VDD, runs
// `destroy all` and `op`, and prints "@point N" and "@plot $curplot" before its vectors.
// With with_points false the control block only sets options, so that an interactive
// session can send the points later.
std::string write_deck(const RunSpec& run, const std::string& deck_template, bool with_points = true);

// Commands that solve and print run.points[index]
std::string point_commands(const RunSpec& run, size_t index);

// Currents in A that each kind of source drives into the cell. VPWR, VPB and the high
// inputs sit at VDD, VGND, VNB and the low inputs at 0 V.
struct Currents {
  double vpwr = 0, vpb = 0, in_high = 0;
  double vgnd = 0, vnb = 0, in_low = 0;
};

struct Result {
  std::string cell;
  int state = 0;
  std::string when;
  int point = 0;              // index into RunSpec::points
  PointKind kind = PointKind::sample;
  double temp = 0, vdd = 0, gmin = 0;
  double power_w = 0;         // V*I summed over every source of the state
  Currents currents;
};

// Parse an ngspice log of a deck from write_deck. The run fails (Error naming the log and
// line) on a missing point, a plot other than a fresh op plot, a missing or non-finite vector,
// an output outside 10% of the rail that its function gives, or a state whose source currents
// do not balance: their sum times VDD may be at most resolution_w for each transistor of the cell.
std::vector<Result> parse_log(const std::string& log_text, const std::string& log_name,
                              const RunSpec& run);

// The same for the `count` points from `first` on, as an interactive session prints them.
// Line numbers in messages count from line_offset + 1, the first line of log_text in the log.
std::vector<Result> parse_points(const std::string& log_text, const std::string& log_name,
                                 const RunSpec& run, size_t first, size_t count, int line_offset = 0);

// True for a line in which ngspice reports a failed analysis, an error, or a fallback to a transient
// operating point
bool reports_failure(const std::string& text);

// Result table of one run folder (results.tsv), and its strict reader
std::string format_results(const RunSpec& run, const std::vector<Result>& results);
std::vector<Result> read_results(const std::filesystem::path& file);

}  // namespace omleak
