// Benchmark against direct runs
#include "bench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <deque>
#include <map>
#include <sstream>
#include <thread>

#include <fmt/format.h>

#include "section.h"
#include "sim/session.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

namespace omleak {

namespace {

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

struct Pair {
  const Cell* cell = nullptr;
  const State* state = nullptr;
  const Corner* corner = nullptr;
};

}  // namespace

int run_bench(const BenchOptions& options) {
  if (options.sample < 1) throw Error("bench: the sample must hold at least one (state, corner) pair");
  CharacteriseOptions base;
  base.root = options.root;
  base.config = options.config;
  base.bounds = options.bounds;
  base.out = options.out;
  base.workers = options.workers;
  const std::string commit = source_commit(options.root);
  Setup setup = load_job(base);
  const Config& config = setup.config;
  require_simulator(config);
  size_t states = 0;
  for (const auto& cell : setup.cells) states += cell.states.size();

  // Time omleak's own sessions, refinement included
  std::vector<SectionRun> runs = plan_runs(setup);
  for (auto& run : runs) run.folder = options.out / "omleak" / run.name;
  say(fmt::format("bench: omleak, {} sessions", runs.size()));
  auto start = std::chrono::steady_clock::now();
  run_parallel(runs.size(), options.workers, [&](size_t i) { simulate_section(setup, runs[i]); });
  double omleak_s = seconds_since(start);
  size_t omleak_points = 0;
  for (const auto& run : runs) omleak_points += run.spec.points.size();

  // Time a direct run of every listed corner, one session per model section
  std::vector<SectionRun> direct;
  for (const Section* section : setup.built) {
    SectionRun run;
    run.section = section;
    run.own = false;
    run.spec = make_spec(setup, *section, "direct-" + section->name);
    run.folder = options.out / "direct" / section->name;
    std::vector<Point> points;
    for (const auto& corner : setup.corners)
      if (corner.section == section->name) points.push_back({corner.temp, corner.vdd, PointKind::reference, 0});
    add_points(run, points);
    direct.push_back(std::move(run));
  }
  say(fmt::format("bench: direct run of {} corners in {} sessions", setup.corners.size(), direct.size()));
  start = std::chrono::steady_clock::now();
  run_parallel(direct.size(), options.workers, [&](size_t i) { simulate_section(setup, direct[i]); });
  double direct_s = seconds_since(start);

  auto direct_value = [&](const Corner& corner, const std::string& cell, int state) {
    for (const auto& run : direct)
      if (run.section->name == corner.section)
        return result_at(run, cell, state, run.point_of.at({corner.temp, corner.vdd})).power_w;
    throw Error("bench: corner " + corner.name + " has no direct run");
  };

  // Compare omleak's prediction of every listed corner with the direct run
  double omleak_ratio = 0, omleak_pct = 0;
  std::string omleak_worst;
  for (const auto& corner : setup.corners) {
    for (const auto& cell : setup.cells)
      for (const auto& state : cell.states) {
        const SectionRun* owner = nullptr;
        for (const auto& run : runs)
          if (run.own && run.section->name == config.surrogate_section(corner).name &&
              std::find(run.cells.begin(), run.cells.end(), &cell) != run.cells.end())
            owner = &run;
        if (!owner) throw Error("bench: no run of " + corner.section + " holds " + cell.spec.name);
        double value = direct_value(corner, cell.spec.name, state.index);
        double predicted = owner->models.at(cell.spec.name)[state.index]->predict(corner.temp, corner.vdd);
        double error = std::abs(predicted - value);
        double ratio = error / setup.bounds.allowed(cell.spec.name, value);
        omleak_pct = std::max(omleak_pct, 100.0 * error / value);
        if (ratio > omleak_ratio) {
          omleak_ratio = ratio;
          omleak_worst = fmt::format("{} `{}` at {}", cell.spec.name, state.when, corner.name);
        }
      }
  }

  // Time one process per (state, corner) on a fixed sample spread over the list
  std::vector<Pair> pairs;
  for (const auto& corner : setup.corners)
    for (const auto& cell : setup.cells)
      for (const auto& state : cell.states) pairs.push_back({&cell, &state, &corner});
  size_t sample = std::min(pairs.size(), static_cast<size_t>(options.sample));
  std::deque<Cell> single_cells;
  std::vector<SectionRun> singles;
  std::vector<const Pair*> sampled;
  for (size_t k = 0; k < sample; ++k) {
    const Pair& pair = pairs[k * pairs.size() / sample];
    sampled.push_back(&pair);
    Cell cell = *pair.cell;
    cell.states = {*pair.state};
    single_cells.push_back(cell);
    SectionRun run;
    run.section = &config.section(pair.corner->section);
    run.own = false;
    run.spec = make_spec(setup, *run.section, fmt::format("single-{}", k));
    run.spec.cells.assign(1, &single_cells.back());
    run.folder = options.out / "single" / std::to_string(k);
    add_points(run, {{pair.corner->temp, pair.corner->vdd, PointKind::reference, 0}});
    singles.push_back(std::move(run));
  }
  say(fmt::format("bench: {} of {} (state, corner) pairs, one ngspice process each", sample, pairs.size()));
  std::vector<double> single_s(singles.size());
  start = std::chrono::steady_clock::now();
  run_parallel(singles.size(), options.workers, [&](size_t i) {
    auto own_start = std::chrono::steady_clock::now();
    simulate_section(setup, singles[i]);
    single_s[i] = seconds_since(own_start);
  });
  double single_sum_s = 0;
  for (double value : single_s) single_sum_s += value;
  double single_mean_s = single_sum_s / static_cast<double>(sample);
  double single_total_s = single_mean_s * static_cast<double>(pairs.size()) / std::max(1, options.workers);
  double single_pct = 0;
  for (size_t k = 0; k < singles.size(); ++k) {
    const Pair& pair = *sampled[k];
    double value = singles[k].results.at(0).power_w;
    double reference = direct_value(*pair.corner, pair.cell->spec.name, pair.state->index);
    single_pct = std::max(single_pct, 100.0 * std::abs(value - reference) / reference);
  }

  // Find the grid size from which the surrogate runs fewer points than a direct run
  std::ostringstream crossover;
  for (const auto& run : runs) {
    if (!run.own) continue;
    size_t listed = 0;
    for (const auto& corner : setup.corners) listed += config.surrogate_section(corner).name == run.section->name;
    size_t surrogate = 0;
    for (const auto& point : run.spec.points) surrogate += point.kind != PointKind::identity;
    crossover << "| " << run.section->name << " | " << listed << " | " << surrogate << " | " << surrogate + 1 << " |\n";
  }

  // Write the report
  unsigned cores = std::thread::hardware_concurrency();
  std::ostringstream text;
  text << "# Benchmark\n\n"
       << "Generated by `omleak bench -j " << options.workers << "` at commit " << commit << " on a machine with "
       << cores << " cores. It "
       << "characterises the " << setup.cells.size() << " configured cells (" << states << " states) over the "
       << setup.corners.size() << " listed corners of " << setup.built.size()
       << " model sections in three ways, in one run, and gates nothing. Wall times depend on the machine and its "
          "load; model loads and operating points do not.\n\n"
       << "| method | wall time s | model loads | operating points | worst error against the direct run |\n"
       << "|---|---|---|---|---|\n"
       << fmt::format("| omleak (simulate, fit and refine) | {:.1f} | {} | {} | {:.2f}% (ratio {:.2f}, {}) |\n",
                      omleak_s, runs.size(), omleak_points, omleak_pct, omleak_ratio, omleak_worst)
       << fmt::format("| direct, every listed corner in one session per section | {:.1f} | {} | {} | reference |\n",
                      direct_s, direct.size(), setup.corners.size())
       << fmt::format("| one ngspice process per (state, corner), scaled from {} of {} | {:.0f} | {} | {} | "
                      "{:.4f}% on the sample |\n",
                      sample, pairs.size(), single_total_s, pairs.size(), pairs.size(), single_pct);
  text << "\nRatios of wall time in this run: omleak takes " << fmt::format("{:.2f}", omleak_s / direct_s)
       << " times the direct in-session run, and the process-per-pair method "
       << fmt::format("{:.1f}", single_total_s / omleak_s) << " times omleak. A single process took "
       << fmt::format("{:.2f}", single_mean_s) << " s on average over the sample, which is scaled to all "
       << pairs.size() << " pairs on " << options.workers << " workers.\n\n"
       << "Note that `omleak characterise` also verifies every written value against a direct operating point "
          "before it publishes, so the full flow pays for the direct run as well. The surrogate pays off where a "
          "section's corner grid is larger than the points that the surrogate needs.\n\n"
       << "## Grid size from which the surrogate wins\n\n"
       << "A direct run costs one operating point per corner. The surrogate's points (samples and checks, without "
          "the direct points that compare hh and ll with tt) do not grow with the corner list, so it runs fewer "
          "operating points than the direct run from the grid size in the last column.\n\n"
       << "| section | listed corners served | surrogate operating points | corners from which omleak wins |\n"
       << "|---|---|---|---|\n"
       << crossover.str();
  write_atomic(options.report, text.str());
  say("bench: report " + options.report.string());
  return 0;
}

}  // namespace omleak
