// Characterisation as a Slurm job array
#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "section.h"

namespace omleak {

struct SlurmScripts {
  fs::path folder;                    // build/slurm
  fs::path array, collect, submit, manifest;
  std::vector<std::string> runs;      // one array task each (SECTION-PART), in task order
};

// Write the array script (one task per part of a built section, each running --run-section), the
// collect script, a submit script and the manifest of tasks and logs. The result tables of
// the array's sections are removed, so that a table of an earlier run is never collected.
SlurmScripts write_slurm(const Setup& job);

// Submit the array and the collect job that waits for it (afterok); returns both job ids
std::pair<std::string, std::string> submit_slurm(const SlurmScripts& scripts);

// Job id of `sbatch --parsable` output ("12" or "12;cluster"); throws on anything else
std::string parse_job_id(const std::string& output, const std::string& what);

struct ManifestTask {
  int task = 0;
  std::string run;                     // SECTION-PART
  fs::path log;
};

// Read build/slurm/manifest.tsv; a garbled or missing file throws
std::vector<ManifestTask> read_manifest(const fs::path& file);

}  // namespace omleak
