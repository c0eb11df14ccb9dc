// Child processes
#pragma once

#include <filesystem>
#include <functional>
#include <string>
#include <vector>

namespace omleak {

struct Job {
  std::string name;                 // shown in messages
  std::vector<std::string> argv;    // argv[0] is searched on PATH
  std::filesystem::path folder;     // working folder
  std::filesystem::path log;        // stdout and stderr go here
};

struct JobResult {
  std::string name;
  int exit_code = -1;               // -1 when the program could not be started
  std::string error;                // empty on success
};

// Find a program on PATH; empty when it is missing
std::string find_program(const std::string& name);

// Run jobs on a pool of `workers` threads, one process per job, with
// OMP_NUM_THREADS=1 in each child. Returns one result per job, in order.
std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, int workers);

// The short commit of the project's checkout, or "unknown"
std::string source_commit(const std::filesystem::path& root);

// Number of workers to use when none is given
int default_workers();

// Run task(0) to task(count - 1) on up to `workers` threads. Every task runs; afterwards
// an Error lists the messages of those that threw.
void run_parallel(size_t count, int workers, const std::function<void(size_t)>& task);

}  // namespace omleak
