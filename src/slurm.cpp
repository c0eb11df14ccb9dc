// Characterisation as a Slurm job array
#include "slurm.h"

#include <cctype>
#include <iostream>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

namespace omleak {

namespace {

// Single-quote a word for bash
std::string quoted(const std::string& text) {
  std::string result = "'";
  for (char c : text) result += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return result + "'";
}

std::string sbatch_lines(const Setup& job, const std::string& name, const fs::path& output, bool array,
                         size_t tasks) {
  std::string text = "#SBATCH --job-name=" + name + "\n";
  if (array) text += fmt::format("#SBATCH --array=0-{}\n", tasks - 1);
  text += fmt::format("#SBATCH --cpus-per-task={}\n", job.config.slurm.cpus_per_task);
  text += "#SBATCH --output=" + output.string() + "\n";
  for (const auto& option : job.config.slurm.options) text += "#SBATCH " + option + "\n";
  for (const auto& option : job.options.sbatch_options) text += "#SBATCH " + option + "\n";
  return text;
}

// The omleak command line shared by both scripts, up to the characterise options
std::string omleak_line(const Setup& job) {
  const CharacteriseOptions& options = job.options;
  std::string line = quoted(fs::absolute(options.program).string()) + " --root " + quoted(options.root.string()) +
                     " --config " + quoted(fs::absolute(options.config).string()) + " --bounds " +
                     quoted(fs::absolute(options.bounds).string()) + " --out " +
                     quoted(fs::absolute(options.out).string()) + " -j \"${SLURM_CPUS_PER_TASK:-1}\" characterise";
  for (const Section* section : job.built) line += " --section " + section->name;
  return line;
}

}  // namespace

SlurmScripts write_slurm(const Setup& job) {
  const CharacteriseOptions& options = job.options;
  if (options.program.empty()) throw Error("characterise --slurm: omleak's own path is unknown");
  for (const auto& option : options.sbatch_options)
    if (option.empty() || option[0] != '-' || option.find_first_of("\n\r") != std::string::npos)
      throw Error("--sbatch-option \"" + option + "\" is not one sbatch option, such as --partition=short");

  SlurmScripts scripts;
  scripts.folder = fs::absolute(options.out / "slurm");
  scripts.array = scripts.folder / "array.sh";
  scripts.collect = scripts.folder / "collect.sh";
  scripts.submit = scripts.folder / "submit.sh";
  scripts.manifest = scripts.folder / "manifest.tsv";
  fs::path logs = scripts.folder / "logs";
  fs::create_directories(logs);
  for (const auto& run : plan_runs(job)) scripts.runs.push_back(run.name);

  // Array: one task per part of a section
  std::string list;
  for (const auto& run : scripts.runs) list += " " + run;
  std::string array = "#!/bin/bash\n# omleak characterise as a Slurm job array, one task per part of a model section\n";
  array += sbatch_lines(job, "omleak-parts", logs / "run-%a.log", true, scripts.runs.size());
  array += "\nset -euo pipefail\n";
  array += "runs=(" + list.substr(1) + ")\n";
  array += "run=${runs[$SLURM_ARRAY_TASK_ID]}\n";
  array += "echo \"omleak: array task $SLURM_ARRAY_TASK_ID runs $run on $(hostname) with "
           "${SLURM_CPUS_PER_TASK:-1} cores\"\n";
  array += "cd " + quoted(options.root.string()) + "\n";
  array += "exec " + omleak_line(job) + " --run-section \"$run\"\n";

  // Collect: refit, write, verify and publish once every task has ended well
  std::string collect = "#!/bin/bash\n# omleak characterise --collect after the job array\n";
  collect += sbatch_lines(job, "omleak-collect", logs / "collect.log", false, 1);
  collect += "\nset -euo pipefail\n";
  collect += "cd " + quoted(options.root.string()) + "\n";
  collect += "exec " + omleak_line(job) + " --collect --manifest " + quoted(scripts.manifest.string()) + "\n";

  // Submit: the collect job waits for every task to end well
  std::string submit = "#!/bin/bash\n# Submit the omleak job array and its collect job\nset -euo pipefail\n";
  submit += "array=$(sbatch --parsable " + quoted(scripts.array.string()) + ")\n";
  submit += "collect=$(sbatch --parsable --dependency=afterok:${array%%;*} " + quoted(scripts.collect.string()) + ")\n";
  submit += "echo \"omleak: array job ${array%%;*}, collect job ${collect%%;*}\"\n";

  std::string manifest = "task\trun\tlog\n";
  for (size_t task = 0; task < scripts.runs.size(); ++task)
    manifest += fmt::format("{}\t{}\t{}\n", task, scripts.runs[task],
                            (logs / fmt::format("run-{}.log", task)).string());

  write_atomic(scripts.array, array);
  write_atomic(scripts.collect, collect);
  write_atomic(scripts.submit, submit);
  write_atomic(scripts.manifest, manifest);
  for (const fs::path& script : {scripts.array, scripts.collect, scripts.submit})
    fs::permissions(script, fs::perms::owner_exec | fs::perms::group_exec | fs::perms::others_exec, fs::perm_options::add);

  // Remove the tables that the array will write again
  for (const auto& run : scripts.runs) fs::remove(options.out / "runs" / run / "results.tsv");
  return scripts;
}

std::string parse_job_id(const std::string& output, const std::string& what) {
  std::string text = trim(output);
  std::string id = text.substr(0, text.find(';'));
  if (id.empty() || id.find_first_not_of("0123456789") != std::string::npos)
    throw Error(what + ": sbatch gave no job id but \"" + text + "\"");
  return id;
}

std::pair<std::string, std::string> submit_slurm(const SlurmScripts& scripts) {
  if (find_program("sbatch").empty())
    throw Error("sbatch was not found on PATH; the scripts are in " + scripts.folder.string() +
                " and nothing was submitted");

  // Run sbatch and read its job id
  auto sbatch = [&](const std::vector<std::string>& arguments, const std::string& name) {
    Job job{name, {"sbatch", "--parsable"}, scripts.folder, scripts.folder / (name + ".sbatch.log")};
    job.argv.insert(job.argv.end(), arguments.begin(), arguments.end());
    std::string command;
    for (const auto& word : job.argv) command += (command.empty() ? "" : " ") + word;
    JobResult result = run_jobs({job}, 1).front();
    std::string output = fs::exists(job.log) ? read_text(job.log) : "";
    if (!result.error.empty())
      throw Error("`" + command + "` failed (" + result.error + "): " + trim(output) +
                  "; nothing was submitted after it and nothing was published");
    return parse_job_id(output, "`" + command + "`");
  };
  std::string array = sbatch({scripts.array.string()}, "array");
  std::string collect = sbatch({"--dependency=afterok:" + array, scripts.collect.string()}, "collect");
  return {array, collect};
}

std::vector<ManifestTask> read_manifest(const fs::path& file) {
  std::vector<std::string> lines = split_lines(read_text(file));
  if (lines.empty() || lines[0] != "task\trun\tlog") fail_at(file.string(), 1, "not an omleak task manifest");
  std::vector<ManifestTask> tasks;
  for (size_t i = 1; i < lines.size(); ++i) {
    if (lines[i].empty()) continue;
    std::vector<std::string> fields = split_tabs(lines[i]);
    int line = static_cast<int>(i + 1);
    if (fields.size() != 3 || fields[1].empty() || fields[2].empty()) fail_at(file.string(), line, "garbled task row");
    ManifestTask task;
    try {
      size_t used = 0;
      task.task = std::stoi(fields[0], &used);
      if (used != fields[0].size() || task.task != static_cast<int>(tasks.size())) throw Error("order");
    } catch (const std::exception&) {
      fail_at(file.string(), line, "task number " + fields[0] + " out of order");
    }
    task.run = fields[1];
    task.log = fields[2];
    tasks.push_back(task);
  }
  if (tasks.empty()) fail_in(file.string(), "lists no task");
  return tasks;
}

}  // namespace omleak
