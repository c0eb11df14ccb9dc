// Slurm job array scripts, manifests and input fingerprints
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

#include "characterise.h"
#include "section.h"
#include "slurm.h"
#include "util/error.h"
#include "util/files.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;

fs::path fresh_folder(const std::string& name) {
  fs::path folder = fs::path(OMLEAK_BINARY_DIR) / "slurm_cases" / (name + "-" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

CharacteriseOptions options_for(const fs::path& config, const fs::path& out) {
  CharacteriseOptions options;
  options.root = source;
  options.config = config;
  options.bounds = source / "spec/leakage.toml";
  options.out = out;
  options.program = "/opt/omleak/bin/omleak";
  return options;
}

std::string manifest_error(const std::string& text) {
  fs::path file = fresh_folder("manifest") / "manifest.tsv";
  write_atomic(file, text);
  try {
    read_manifest(file);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// A copy of the project's minimal configuration and the netlist it names, under a new root
fs::path copy_minimal(const fs::path& root) {
  fs::create_directories(root / "cells");
  fs::copy_file(source / "tests/cases/config/minimal.toml", root / "minimal.toml");
  fs::create_directories(root / "decks");
  for (const char* file : {"cells/omleak_nand4_1.spice", "cells/omleak_nand4_1.v", "decks/characterise.sp"})
    fs::copy_file(source / file, root / file);
  return root / "minimal.toml";
}

}  // namespace

TEST(Slurm, JobIdOfParsableOutput) {
  EXPECT_EQ(parse_job_id("12\n", "sbatch"), "12");
  EXPECT_EQ(parse_job_id("345;omleak\n", "sbatch"), "345");
  EXPECT_THROW(parse_job_id("", "sbatch"), Error);
  EXPECT_THROW(parse_job_id("sbatch: error: Batch job submission failed", "sbatch"), Error);
  EXPECT_THROW(parse_job_id("12x", "sbatch"), Error);
}

TEST(Slurm, ScriptsOfTheSmallLibrary) {
  fs::path out = fresh_folder("scripts");
  fs::create_directories(out / "runs/tt-1");
  write_atomic(out / "runs/tt-1/results.tsv", "an earlier table\n");
  CharacteriseOptions options = options_for(source / "tests/cases/slurm/broken_section.toml", out);
  options.sbatch_options = {"--partition=short", "--time=30"};
  omleak::Setup job = load_job(options);
  SlurmScripts scripts = write_slurm(job);

  // One task per part of a section, each running its own part of the whole build
  EXPECT_EQ(scripts.runs, (std::vector<std::string>{"tt-1", "broken-1"}));
  std::string array = read_text(scripts.array);
  EXPECT_EQ(array.rfind("#!/bin/bash\n", 0), 0u);
  EXPECT_NE(array.find("#SBATCH --array=0-1\n"), std::string::npos);
  EXPECT_NE(array.find("#SBATCH --cpus-per-task=1\n"), std::string::npos);
  EXPECT_NE(array.find("#SBATCH --partition=short\n#SBATCH --time=30\n"), std::string::npos);
  EXPECT_NE(array.find("runs=(tt-1 broken-1)\n"), std::string::npos);
  EXPECT_NE(array.find("'/opt/omleak/bin/omleak' --root"), std::string::npos);
  EXPECT_NE(array.find("-j \"${SLURM_CPUS_PER_TASK:-1}\" characterise --section tt --section broken --run-section "
                       "\"$run\""),
            std::string::npos)
      << array;

  // The collect job refits with the manifest, and waits for every task to end well
  std::string collect = read_text(scripts.collect);
  EXPECT_NE(collect.find("--collect --manifest '" + scripts.manifest.string() + "'"), std::string::npos) << collect;
  EXPECT_EQ(collect.find("--array"), std::string::npos);
  EXPECT_NE(read_text(scripts.submit).find("--dependency=afterok:${array%%;*}"), std::string::npos);
  std::vector<ManifestTask> tasks = read_manifest(scripts.manifest);
  ASSERT_EQ(tasks.size(), 2u);
  EXPECT_EQ(tasks[1].run, "broken-1");
  EXPECT_EQ(tasks[1].log, scripts.folder / "logs/run-1.log");

  // The earlier table is gone, so that it is never collected for this array
  EXPECT_FALSE(fs::exists(out / "runs/tt-1/results.tsv"));
}

TEST(Slurm, BadSbatchOptionFails) {
  CharacteriseOptions options = options_for(source / "tests/cases/characterise/small.toml", fresh_folder("option"));
  options.sbatch_options = {"partition=short"};
  omleak::Setup job = load_job(options);
  EXPECT_THROW(write_slurm(job), Error);
}

TEST(Slurm, SubmitWithoutSbatchFails) {
  CharacteriseOptions options = options_for(source / "tests/cases/characterise/small.toml", fresh_folder("nosbatch"));
  omleak::Setup job = load_job(options);
  SlurmScripts scripts = write_slurm(job);
  std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
  ::setenv("PATH", (fs::path(OMLEAK_BINARY_DIR) / "no_such_folder").c_str(), 1);
  std::string message;
  try {
    submit_slurm(scripts);
  } catch (const Error& error) {
    message = error.what();
  }
  ::setenv("PATH", path.c_str(), 1);
  EXPECT_NE(message.find("sbatch was not found on PATH"), std::string::npos) << message;
  EXPECT_FALSE(fs::exists(options.out / "lib"));
}

TEST(Slurm, GarbledManifestFails) {
  EXPECT_EQ(manifest_error("task\trun\tlog\n0\ttt\t/logs/section-0.log\n"), "");
  EXPECT_NE(manifest_error("task section log\n0\ttt\t/l\n").find(":1:"), std::string::npos);
  EXPECT_NE(manifest_error("task\trun\tlog\n1\ttt\t/l\n").find(":2:"), std::string::npos);
  EXPECT_NE(manifest_error("task\trun\tlog\n0\ttt\n").find(":2:"), std::string::npos);
  EXPECT_NE(manifest_error("task\trun\tlog\n").find("lists no task"), std::string::npos);
}

TEST(Slurm, CollectNamesTheTaskThatLeftNoTable) {
  fs::path out = fresh_folder("missing");
  CharacteriseOptions options = options_for(source / "tests/cases/slurm/broken_section.toml", out);
  omleak::Setup job = load_job(options);
  SlurmScripts scripts = write_slurm(job);
  CharacteriseOptions collect = options;
  collect.collect = true;
  collect.manifest = scripts.manifest;
  try {
    run_characterise(collect);
    ADD_FAILURE() << "collect ran without the tables";
  } catch (const Error& error) {
    std::string text = error.what();
    EXPECT_NE(text.find("array task 0 (run tt-1) left no result table; see its log " +
                        (scripts.folder / "logs/run-0.log").string()),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("array task 1 (run broken-1)"), std::string::npos) << text;
  }
  EXPECT_FALSE(fs::exists(out / "lib"));
}

TEST(Slurm, RunSectionOutsideTheBuildFails) {
  CharacteriseOptions options = options_for(source / "tests/cases/characterise/small.toml", fresh_folder("outside"));
  options.run_section = "ss";
  EXPECT_THROW(run_characterise(options), Error);
}

// Fingerprint of each part of the minimal configuration, split into the inverter and the NAND4
std::vector<std::string> part_prints(const fs::path& config, const std::vector<std::string>& sections = {}) {
  CharacteriseOptions options = options_for(config, config.parent_path() / "build");
  options.root = config.parent_path();
  options.sections = sections;
  omleak::Setup job = load_job(options);
  std::vector<std::string> prints;
  for (const auto& run : plan_runs(job)) prints.push_back(run.name + " " + run.spec.fingerprint);
  return prints;
}

// Write the minimal configuration with two parts and any replacements
void write_minimal(const fs::path& config, const std::vector<std::pair<std::string, std::string>>& changes) {
  std::string text = read_text(source / "tests/cases/config/minimal.toml");
  text.replace(text.find("part_transistors = 400"), 22, "part_transistors = 100");
  for (const auto& [old_text, new_text] : changes) {
    size_t at = text.find(old_text);
    ASSERT_NE(at, std::string::npos) << old_text;
    text.replace(at, old_text.size(), new_text);
  }
  write_atomic(config, text);
}

TEST(Slurm, FingerprintFollowsTheInputsNotTheirPlace) {
  fs::path first = copy_minimal(fresh_folder("print_first"));
  fs::path second = copy_minimal(fresh_folder("print_second"));
  write_minimal(first, {});
  write_minimal(second, {});
  const std::vector<std::string> reference = part_prints(first);
  ASSERT_EQ(reference.size(), 2u) << "the inverter and the NAND4 are two parts";
  EXPECT_EQ(reference[0].substr(0, 5), "tt-1 ");
  EXPECT_EQ(reference[0].size(), 5u + 16u);
  EXPECT_EQ(part_prints(second), reference) << "the same inputs in another folder";

  // A changed netlist changes its own part only
  fs::path netlist = second.parent_path() / "cells/omleak_nand4_1.spice";
  write_atomic(netlist, read_text(netlist) + "* changed\n");
  std::vector<std::string> changed = part_prints(second);
  EXPECT_EQ(changed[0], reference[0]);
  EXPECT_NE(changed[1], reference[1]);

  // A comment, or a corner inside the sampled range, leaves every part alone
  write_minimal(first, {{"[[corner]]", "# a comment\n[[corner]]"}});
  EXPECT_EQ(part_prints(first), reference);
  auto corner = [](const std::string& name, const std::string& vdd, const std::string& temp) {
    return "\n[[corner]]\nname = \"" + name + "\"\nprocess = \"tt\"\nvdd = " + vdd + "\ntemp = " + temp +
           "\nsection = \"tt\"\n";
  };
  const std::string last = "temp = 25\nsection = \"tt\"\n";
  write_minimal(first, {{last, last + corner("tt_060C_1v80", "1.80", "60")}});
  ASSERT_NE(read_text(first).find("tt_060C_1v80"), std::string::npos);
  EXPECT_EQ(part_prints(first), reference) << "the corner lies inside -40 C to 125 C and 1.75 V to 1.85 V";

  // A section that borrows tt's surrogate adds identity points to tt's parts, but no fingerprint changes
  const std::string hh = "\n[[section]]\nname = \"hh\"\nlib = \"hh\"\nsurrogate = \"tt\"\nbuild = true\n";
  const std::string hh_corner = "\n[[corner]]\nname = \"hh_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n"
                                "res = \"high\"\ncap = \"high\"\nsection = \"hh\"\n";
  write_minimal(first, {{"build = true\n", "build = true\n" + hh}, {last, last + hh_corner}});
  std::vector<std::string> with_hh = part_prints(first);
  ASSERT_EQ(with_hh.size(), 4u);
  EXPECT_EQ(std::vector<std::string>(with_hh.begin(), with_hh.begin() + 2), reference);
  EXPECT_EQ(part_prints(first, {"tt"}), reference) << "tt built alone";

  // A corner that widens the sampled range, gmin, the plan and the deck each change every part
  for (const auto& change : std::vector<std::pair<std::string, std::string>>{
           {last, last + corner("tt_130C_1v80", "1.80", "130")},
           {last, last + corner("tt_025C_1v70", "1.70", "25")},
           {"gmin = 1e-17", "gmin = 1e-18"},
           {"refine_limit = 3", "refine_limit = 2"}}) {
    write_minimal(first, {change});
    std::vector<std::string> moved = part_prints(first);
    EXPECT_NE(moved[0], reference[0]) << change.second;
    EXPECT_NE(moved[1], reference[1]) << change.second;
  }
}

// A borrowing part refitted from its table counts as reused, as an own part does
TEST(Slurm, BorrowerTableCountsAsReused) {
  fs::path config = copy_minimal(fresh_folder("borrower"));
  const std::string last = "temp = 25\nsection = \"tt\"\n";
  write_minimal(config, {{"build = true\n", "build = true\n\n[[section]]\nname = \"hh\"\nlib = \"hh\"\nsurrogate = \"tt\"\nbuild = true\n"},
                         {last, last + "\n[[corner]]\nname = \"hh_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\n"
                                       "res = \"high\"\ncap = \"high\"\nsection = \"hh\"\n"}});
  CharacteriseOptions options = options_for(config, config.parent_path() / "build");
  options.root = config.parent_path();
  omleak::Setup job = load_job(options);
  std::vector<SectionRun> runs = plan_runs(job);
  auto borrower = std::find_if(runs.begin(), runs.end(), [](const SectionRun& run) { return run.name == "hh-1"; });
  ASSERT_NE(borrower, runs.end());
  ASSERT_FALSE(borrower->own);

  // Write a table of its identity points, one reading per state
  std::vector<Result> results;
  for (size_t k = 0; k < borrower->spec.points.size(); ++k)
    for (const Cell* cell : borrower->cells)
      for (const auto& state : cell->states) {
        Result result;
        result.cell = cell->spec.name;
        result.state = state.index;
        result.when = state.when;
        result.point = static_cast<int>(k);
        result.kind = borrower->spec.points[k].kind;
        result.temp = borrower->spec.points[k].temp;
        result.vdd = borrower->spec.points[k].vdd;
        result.gmin = borrower->spec.gmin;
        result.power_w = 1e-13;
        result.currents.vpwr = 1e-13 / result.vdd;
        results.push_back(result);
      }
  write_atomic(borrower->folder / "results.tsv", format_results(borrower->spec, results));
  ASSERT_TRUE(table_matches(*borrower));
  collect_section(job, *borrower);
  EXPECT_TRUE(borrower->reused);
}
