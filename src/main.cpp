// omleak command line
#include <algorithm>
#include <cstdio>
#include <iostream>

#include <CLI/CLI.hpp>

#include "bench.h"
#include "bins.h"
#include "calibrate/calibrate.h"
#include "design/design.h"
#include "characterise.h"
#include "extract/extract.h"
#include "study.h"
#include "util/error.h"
#include "util/interrupt.h"
#include "util/process.h"
#include "verify/detail.h"
#include "verify/verify.h"
#include "viewratios/viewratios.h"

namespace fs = std::filesystem;

namespace {

// Accept -j before or after the subcommand, as make users type it
void add_jobs(CLI::App& command, std::string& jobs) {
  command.add_option("-j,--jobs", jobs, "ngspice processes at once (default: the number of cores)")
      ->type_name("N");
}

int parse_jobs(const std::string& text) {
  if (text.empty()) return omleak::default_workers();
  size_t used = 0;
  int value = 0;
  try {
    value = std::stoi(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used != text.size() || value < 1)
    throw omleak::Error("-j wants a whole number of ngspice processes, at least 1, not \"" + text + "\"");
  return value;
}

// Written libraries: those given, else every one under build/lib
std::vector<fs::path> written_libraries(const std::vector<std::string>& given, const fs::path& lib_root) {
  std::vector<fs::path> files;
  if (!given.empty()) {
    for (const auto& library : given) files.push_back(fs::absolute(library));
    return files;
  }
  if (fs::is_directory(lib_root))
    for (const auto& entry : fs::recursive_directory_iterator(lib_root))
      if (entry.path().extension() == ".lib") files.push_back(entry.path());
  std::sort(files.begin(), files.end());
  if (files.empty()) throw omleak::Error(lib_root.string() + ": no written Liberty file");
  return files;
}

// Report a word in the subcommand's place that names no subcommand, and list the subcommands
bool unknown_subcommand(const CLI::App& app) {
  if (!app.get_subcommands().empty()) return false;
  std::vector<std::string> words = app.remaining();
  if (words.empty() || words.front().rfind("-", 0) == 0) return false;
  std::vector<const CLI::App*> commands = app.get_subcommands({});
  std::string names;
  for (size_t i = 0; i < commands.size(); ++i)
    names += (i == 0 ? "" : i + 1 == commands.size() ? " and " : ", ") + commands[i]->get_name();
  std::cerr << "omleak: error: unknown subcommand \"" << words.front() << "\". The subcommands are " << names
            << ".\nRun with --help for more information.\n";
  return true;
}

}  // namespace

int run_command(int argc, char** argv) {
  CLI::App app{"omleak: state-dependent leakage of standard cells, written as Liberty"};
  app.require_subcommand(1);
  app.set_version_flag("--version", std::string("omleak ") + OMLEAK_VERSION + " (commit " + OMLEAK_COMMIT + ")",
                       "print the version and the source commit, and exit");

  std::string root = ".";
  std::string config = "config/library.toml";
  std::string bounds = "spec/leakage.toml";
  std::string out = "build";
  std::string jobs;
  app.add_option("--root", root, "project root");
  app.add_option("--config", config, "library configuration, relative to the root");
  app.add_option("--bounds", bounds, "classes and bounds, relative to the root");
  app.add_option("--out", out, "build folder, relative to the root");
  add_jobs(app, jobs);

  omleak::CharacteriseOptions characterise;
  auto* characterise_command = app.add_subcommand("characterise", "simulate, fit, verify and publish every corner");
  characterise_command->add_flag("--collect", characterise.collect,
                                 "refit from the result tables in build/runs without simulating");
  characterise_command->add_option("--section", characterise.sections, "build only these sections");
  characterise_command->add_option("--run-section", characterise.run_section,
                                   "simulate, fit and refine one section of the build and keep its result table; "
                                   "publish nothing (one task of the Slurm array)");
  characterise_command->add_option("--manifest", characterise.manifest,
                                   "with --collect: the Slurm array's tasks, named when a table is missing");
  characterise_command->add_flag("--slurm", characterise.slurm,
                                 "write build/slurm/ with the job array and its collect job instead of running");
  characterise_command->add_flag("--submit", characterise.submit, "with --slurm: submit both with sbatch");
  characterise_command->add_option("--sbatch-option", characterise.sbatch_options,
                                   "with --slurm: an sbatch option for both scripts, such as --sbatch-option=--partition=short");
  add_jobs(*characterise_command, jobs);

  std::vector<std::string> libraries;
  std::string verify_out = "";
  auto* verify_command = app.add_subcommand("verify", "hold every written value against a direct ngspice run");
  verify_command->add_option("libraries", libraries, "Liberty files (default: build/lib/*/*.lib)");
  verify_command->add_option("--report", verify_out, "report folder (default: build/verify)");
  std::vector<std::string> ranges;
  verify_command->add_option("--range", ranges, "range points of a section, as characterise writes them to build/range");
  bool published = false;
  verify_command->add_flag("--published", published,
                           "simulate nothing: hold build/lib against the files that characterise's verify passes "
                           "read and passed, byte for byte");
  add_jobs(*verify_command, jobs);

  omleak::FloorOptions floor;
  std::string floor_report = "doc/reports/floor.md";
  auto* floor_command = app.add_subcommand("floor", "gmin floor study");
  floor_command->add_option("--report", floor_report, "Markdown report, relative to the root");
  floor_command->add_flag("--check", floor.check, "fail when the study's gmin differs from the configuration's");
  add_jobs(*floor_command, jobs);

  omleak::StudyOptions study;
  std::string study_report = "doc/reports/surrogate.md";
  auto* study_command = app.add_subcommand("study", "surrogate study against dense reference sweeps");
  study_command->add_option("--report", study_report, "Markdown report, relative to the root");
  study_command->add_option("--section", study.sections, "study only these sections");
  study_command->add_option("--form", study.forms, "try only these forms (spline, split, mechanism, lowrank)");
  study_command->add_option("--budget", study.budgets, "try only these budgets, by name, such as \"9 T, lean\"");
  add_jobs(*study_command, jobs);

  omleak::BenchOptions bench;
  std::string bench_report = "doc/reports/benchmark.md";
  auto* bench_command = app.add_subcommand("bench", "omleak against direct runs of every listed corner");
  bench_command->add_option("--report", bench_report, "Markdown report, relative to the root");
  bench_command->add_option("--sample", bench.sample, "(state, corner) pairs timed one process each");
  add_jobs(*bench_command, jobs);

  std::vector<std::string> calibrate_libraries;
  std::string calibrate_report = "doc/reports/calibration.md";
  auto* calibrate_command = app.add_subcommand("calibrate", "kit cells against the kit's shipped tables, and single devices");
  calibrate_command->add_option("libraries", calibrate_libraries, "written Liberty files (default: build/lib/*/*.lib)");
  calibrate_command->add_option("--report", calibrate_report, "Markdown report, relative to the root");
  add_jobs(*calibrate_command, jobs);

  std::vector<std::string> multiplier_libraries;
  std::string multiplier_report = "doc/reports/multiplier.md";
  omleak::MultiplierOptions multiplier;
  auto* multiplier_command = app.add_subcommand("multiplier", "written values against one scale factor per corner");
  multiplier_command->add_option("libraries", multiplier_libraries, "written Liberty files (default: build/lib/*/*.lib)");
  multiplier_command->add_option("--report", multiplier_report, "Markdown report, relative to the root");
  multiplier_command->add_option("--base", multiplier.base_corner, "corner that is scaled");
  multiplier_command->add_option("--reference", multiplier.reference_cell, "cell whose cell_leakage_power gives the factor");
  multiplier_command->add_option("--plot-cell", multiplier.plot_cell, "cell drawn against temperature");
  add_jobs(*multiplier_command, jobs);

  std::string design_cases = "tests/cases/design/designs.toml";
  std::string design_report = "doc/reports/design.md";
  auto* design_command = app.add_subcommand("design", "OpenSTA on mapped designs against ngspice of the same netlists");
  design_command->add_option("--cases", design_cases, "designs, vectors and corners, relative to the root");
  design_command->add_option("--report", design_report, "Markdown report, relative to the root");
  add_jobs(*design_command, jobs);

  std::string bins_report = "build/report/bins.md";
  auto* bins_command = app.add_subcommand("bins", "one transistor of each size with the shipped models and with the "
                                          "copy cut to the library's sizes, which must print the same values");
  bins_command->add_option("--report", bins_report, "Markdown report, relative to the root");
  add_jobs(*bins_command, jobs);

  auto* extract_command = app.add_subcommand("extract", "extract the cells that name a layout with Magic, match them "
                                             "with netgen and write their DC views");
  add_jobs(*extract_command, jobs);

  std::string view_ratios_report = "doc/reports/extraction.md";
  std::string predictions;
  std::vector<std::string> dc_views;
  bool devices_only = false;
  auto* view_ratios_command =
      app.add_subcommand("view-ratios", "extracted views over their netlists of record, against single devices");
  view_ratios_command->add_option("--report", view_ratios_report, "Markdown report, relative to the root");
  view_ratios_command->add_option("--predictions", predictions,
                                  "predictions table, relative to the root (default: report/predictions.tsv of --out)");
  view_ratios_command->add_option("--view", dc_views,
                                  "a cell and its DC view, as CELL=PATH (default: the configuration's extracted views)");
  view_ratios_command->add_flag("--devices-only", devices_only, "read no predictions and simulate the devices alone");
  add_jobs(*view_ratios_command, jobs);

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError& error) {
    if (unknown_subcommand(app)) return static_cast<int>(CLI::ExitCodes::ExtrasError);
    return app.exit(error);
  }

  fs::path root_path = fs::weakly_canonical(fs::absolute(root));
  try {
    int workers = parse_jobs(jobs);
    if (*characterise_command) {
      characterise.root = root_path;
      characterise.config = root_path / config;
      characterise.bounds = root_path / bounds;
      characterise.out = root_path / out;
      characterise.workers = workers;
      characterise.program = fs::read_symlink("/proc/self/exe");
      if (!characterise.manifest.empty()) characterise.manifest = fs::absolute(characterise.manifest);
      if (characterise.submit && !characterise.slurm) throw omleak::Error("--submit goes with --slurm");
      if (characterise.slurm && (characterise.collect || !characterise.run_section.empty()))
        throw omleak::Error("--slurm writes the array; it does not go with --collect or --run-section");
      if (characterise.collect && !characterise.run_section.empty())
        throw omleak::Error("--collect and --run-section do not go together");
      return omleak::run_characterise(characterise);
    }
    if (*verify_command) {
      omleak::VerifyOptions options;
      options.root = root_path;
      options.config = root_path / config;
      options.bounds = root_path / bounds;
      options.out = verify_out.empty() ? root_path / out / "verify" : fs::absolute(verify_out);
      options.models = root_path / out / "models";
      options.direct = root_path / out / "direct";
      options.workers = workers;
      if (published) {
        if (!libraries.empty() || !ranges.empty())
          throw omleak::Error("--published takes no library or range file; it reads build/lib");
        return omleak::run_check_published(options.out, root_path / out / "lib");
      }
      if (libraries.empty()) {
        fs::path lib_root = root_path / out / "lib";
        if (fs::is_directory(lib_root))
          for (const auto& entry : fs::recursive_directory_iterator(lib_root))
            if (entry.path().extension() == ".lib") options.libraries.push_back(entry.path());
        std::sort(options.libraries.begin(), options.libraries.end());
        if (options.libraries.empty()) throw omleak::Error(lib_root.string() + ": no Liberty file to verify");
      } else {
        for (const auto& library : libraries) options.libraries.push_back(fs::absolute(library));
      }
      for (const auto& range : ranges) options.ranges.push_back(fs::absolute(range));
      return omleak::run_verify(options);
    }
    if (*floor_command) {
      floor.root = root_path;
      floor.config = root_path / config;
      floor.out = root_path / out;
      floor.report = root_path / floor_report;
      floor.bounds = root_path / bounds;
      floor.workers = workers;
      return omleak::run_floor(floor);
    }
    if (*study_command) {
      study.root = root_path;
      study.config = root_path / config;
      study.bounds = root_path / bounds;
      study.out = root_path / out / "study";
      study.models = root_path / out / "models";
      study.report = root_path / study_report;
      study.workers = workers;
      return omleak::run_study(study);
    }
    if (*calibrate_command) {
      omleak::CalibrateOptions options;
      options.root = root_path;
      options.config = root_path / config;
      options.out = root_path / out;
      options.report = root_path / calibrate_report;
      options.libraries = written_libraries(calibrate_libraries, root_path / out / "lib");
      options.workers = workers;
      return omleak::run_calibrate(options);
    }
    if (*multiplier_command) {
      multiplier.root = root_path;
      multiplier.library_name = omleak::verify::read_config(root_path / config, root_path).library_name;
      multiplier.out = root_path / out;
      multiplier.report = root_path / multiplier_report;
      multiplier.libraries = written_libraries(multiplier_libraries, root_path / out / "lib");
      return omleak::run_multiplier(multiplier);
    }
    if (*design_command) {
      omleak::DesignOptions options;
      options.root = root_path;
      options.config = root_path / config;
      options.bounds = root_path / bounds;
      options.cases = root_path / design_cases;
      options.out = root_path / out;
      options.report = root_path / design_report;
      options.workers = workers;
      return omleak::run_design(options);
    }
    if (*bins_command) {
      omleak::BinsOptions options;
      options.root = root_path;
      options.config = root_path / config;
      options.bounds = root_path / bounds;
      options.out = root_path / out;
      options.models = root_path / out / "models";
      options.report = root_path / bins_report;
      options.workers = workers;
      return omleak::run_bins(options);
    }
    if (*extract_command) {
      omleak::ExtractOptions options;
      options.root = root_path;
      options.config = root_path / config;
      options.workers = workers;
      return omleak::run_extract(options);
    }
    if (*view_ratios_command) {
      omleak::ViewRatioOptions options;
      options.root = root_path;
      options.config = root_path / config;
      options.out = root_path / out;
      options.predictions = predictions.empty() ? root_path / out / "report/predictions.tsv" : root_path / predictions;
      options.report = root_path / view_ratios_report;
      options.devices_only = devices_only;
      options.workers = workers;
      for (const auto& view : dc_views) {
        size_t equals = view.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == view.size())
          throw omleak::Error("--view wants CELL=PATH, not \"" + view + "\"");
        fs::path path = view.substr(equals + 1);
        if (!options.views.emplace(view.substr(0, equals), fs::absolute(path)).second)
          throw omleak::Error("--view names cell " + view.substr(0, equals) + " twice");
      }
      options.command = "omleak";
      for (int i = 1; i < argc; ++i) options.command += std::string(" ") + argv[i];
      return omleak::run_view_ratios(options);
    }
    if (*bench_command) {
      bench.root = root_path;
      bench.config = root_path / config;
      bench.bounds = root_path / bounds;
      bench.out = root_path / out / "bench";
      bench.models = root_path / out / "models";
      bench.report = root_path / bench_report;
      bench.scale_table = root_path / out / "scale" / "sweep.tsv";
      bench.workers = workers;
      return omleak::run_bench(bench);
    }
  } catch (const omleak::Error& error) {
    omleak::wait_if_interrupted();
    std::cerr << "omleak: error: " << error.what() << "\n";
    return 2;
  } catch (const std::exception& error) {
    omleak::wait_if_interrupted();
    std::cerr << "omleak: error: " << error.what() << "\n";
    return 2;
  }
  return 0;
}

int main(int argc, char** argv) {
  omleak::handle_interrupts();
  int code = run_command(argc, argv);

  // Leave the exit code to the interrupt watcher once it has begun
  omleak::wait_if_interrupted();
  return code;
}
