// Interrupts and child processes
#include "util/interrupt.h"

#include <atomic>
#include <cerrno>
#include <csignal>
#include <cstring>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "util/error.h"

namespace omleak {

namespace {

std::mutex registry_mutex;
std::map<pid_t, std::string> children;
std::set<std::filesystem::path> temporaries;
std::atomic<bool> stopping{false};

sigset_t watched_signals() {
  sigset_t set;
  sigemptyset(&set);
  sigaddset(&set, SIGINT);
  sigaddset(&set, SIGTERM);
  sigaddset(&set, SIGHUP);
  return set;
}

const char* signal_name(int signal) {
  switch (signal) {
    case SIGINT: return "SIGINT";
    case SIGTERM: return "SIGTERM";
    case SIGHUP: return "SIGHUP";
    default: return "a signal";
  }
}

[[noreturn]] void end_run(int signal) {
  // Hold the registry for good, so that no child starts after the kill
  registry_mutex.lock();
  stopping = true;

  // Kill and reap every child
  for (const auto& [pid, name] : children) ::kill(pid, SIGKILL);
  for (const auto& [pid, name] : children) {
    int status = 0;
    while (::waitpid(pid, &status, 0) < 0 && errno == EINTR) {
    }
  }

  // Remove the files that were being written
  size_t removed = 0;
  for (const auto& file : temporaries) {
    std::error_code error;
    if (std::filesystem::remove(file, error)) ++removed;
  }

  std::cerr << "omleak: interrupted by " << signal_name(signal) << ": ended " << children.size()
            << " child processes and removed " << removed << " unfinished files\n";
  std::cerr.flush();
  ::_exit(128 + signal);
}

}  // namespace

void handle_interrupts() {
  sigset_t set = watched_signals();
  if (::pthread_sigmask(SIG_BLOCK, &set, nullptr) != 0) throw Error("cannot block the interrupt signals");
  std::thread([set] {
    int signal = 0;
    while (::sigwait(&set, &signal) != 0) {
    }
    end_run(signal);
  }).detach();
}

pid_t fork_child(const std::string& name) {
  std::lock_guard<std::mutex> lock(registry_mutex);
  if (stopping) throw Error(name + ": not started, the run is being interrupted");
  pid_t pid = ::fork();
  if (pid < 0) throw Error(name + ": fork failed (" + std::strerror(errno) + ")");
  if (pid == 0) {
    // Give the program the signals back, since exec keeps the mask and ignored dispositions
    sigset_t set = watched_signals();
    ::pthread_sigmask(SIG_UNBLOCK, &set, nullptr);
    ::signal(SIGPIPE, SIG_DFL);
    return 0;
  }
  children[pid] = name;
  return pid;
}

void child_reaped(pid_t pid) {
  std::lock_guard<std::mutex> lock(registry_mutex);
  children.erase(pid);
}

void track_temporary(const std::filesystem::path& file) {
  std::lock_guard<std::mutex> lock(registry_mutex);
  temporaries.insert(file);
}

void untrack_temporary(const std::filesystem::path& file) {
  std::lock_guard<std::mutex> lock(registry_mutex);
  temporaries.erase(file);
}

bool interrupted() { return stopping; }

void wait_if_interrupted() {
  if (!stopping) return;
  std::lock_guard<std::mutex> lock(registry_mutex);
}

}  // namespace omleak
