// Child processes
#include "util/process.h"

#include "util/error.h"
#include "util/files.h"
#include "util/interrupt.h"

#include <atomic>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <mutex>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace omleak {

std::string find_program(const std::string& name) {
  if (name.find('/') != std::string::npos) return ::access(name.c_str(), X_OK) == 0 ? name : "";
  const char* path = std::getenv("PATH");
  if (!path) return "";
  std::string paths = path;
  size_t start = 0;
  while (start <= paths.size()) {
    size_t end = paths.find(':', start);
    if (end == std::string::npos) end = paths.size();
    std::string folder = paths.substr(start, end - start);
    if (!folder.empty()) {
      std::string candidate = folder + "/" + name;
      if (::access(candidate.c_str(), X_OK) == 0) return candidate;
    }
    start = end + 1;
  }
  return "";
}

int default_workers() {
  unsigned cores = std::thread::hardware_concurrency();
  return cores > 0 ? static_cast<int>(cores) : 1;
}

static JobResult run_one(const Job& job) {
  JobResult result;
  result.name = job.name;
  if (job.argv.empty()) {
    result.error = "empty command";
    return result;
  }
  std::string program = find_program(job.argv[0]);
  if (program.empty()) {
    result.error = job.argv[0] + " was not found on PATH";
    return result;
  }

  std::vector<char*> args;
  for (const auto& word : job.argv) args.push_back(const_cast<char*>(word.c_str()));
  args.push_back(nullptr);

  pid_t pid = 0;
  try {
    pid = fork_child(job.name);
  } catch (const Error& error) {
    result.error = error.what();
    return result;
  }
  if (pid == 0) {
    // Child: own folder, one thread, log for both streams
    if (!job.folder.empty() && ::chdir(job.folder.c_str()) != 0) _exit(126);
    int fd = ::open(job.log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd < 0) _exit(126);
    ::dup2(fd, 1);
    ::dup2(fd, 2);
    ::close(fd);
    int null = ::open("/dev/null", O_RDONLY);
    if (null >= 0) {
      ::dup2(null, 0);
      ::close(null);
    }
    ::setenv("OMP_NUM_THREADS", "1", 1);
    ::execv(program.c_str(), args.data());
    _exit(127);
  }

  int status = 0;
  while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
  }
  child_reaped(pid);
  if (WIFEXITED(status)) {
    result.exit_code = WEXITSTATUS(status);
    if (result.exit_code != 0) result.error = "exited with code " + std::to_string(result.exit_code);
  } else {
    result.error = "ended by signal " + std::to_string(WTERMSIG(status));
  }
  return result;
}

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, int workers) {
  std::vector<JobResult> results(jobs.size());
  std::atomic<size_t> next{0};
  if (workers < 1) workers = 1;
  std::vector<std::thread> pool;
  for (int w = 0; w < workers && static_cast<size_t>(w) < jobs.size(); ++w) {
    pool.emplace_back([&] {
      for (size_t i = next++; i < jobs.size(); i = next++) results[i] = run_one(jobs[i]);
    });
  }
  for (auto& thread : pool) thread.join();
  return results;
}

void run_parallel(size_t count, int workers, const std::function<void(size_t)>& task) {
  std::atomic<size_t> next{0};
  std::mutex mutex;
  std::vector<std::string> errors(count);
  if (workers < 1) workers = 1;
  std::vector<std::thread> pool;
  for (int w = 0; w < workers && static_cast<size_t>(w) < count; ++w) {
    pool.emplace_back([&] {
      for (size_t i = next++; i < count; i = next++) {
        try {
          task(i);
        } catch (const std::exception& error) {
          std::lock_guard<std::mutex> lock(mutex);
          errors[i] = error.what();
        }
      }
    });
  }
  for (auto& thread : pool) thread.join();
  std::string message;
  for (const auto& error : errors)
    if (!error.empty()) message += (message.empty() ? "" : "\n  ") + error;
  if (!message.empty()) throw Error(message);
}

std::string source_commit(const std::filesystem::path& root) {
  std::string command = "git -C '" + root.string() + "' rev-parse --short HEAD 2>/dev/null";
  FILE* pipe = ::popen(command.c_str(), "r");
  if (!pipe) return "unknown";
  char buffer[64] = {};
  std::string text = std::fgets(buffer, sizeof buffer, pipe) ? trim(buffer) : "";
  int status = ::pclose(pipe);
  return status == 0 && !text.empty() ? text : "unknown";
}

}  // namespace omleak
