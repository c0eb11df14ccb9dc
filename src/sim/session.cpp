// Interactive ngspice session
#include "sim/session.h"

#include <cerrno>
#include <csignal>
#include <cstring>
#include <fcntl.h>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

namespace omleak {

namespace {

std::mutex progress_mutex;

void append_log(const fs::path& log, const std::string& text) {
  std::ofstream out(log, std::ios::app | std::ios::binary);
  out << text;
  if (!out) throw Error(log.string() + ": cannot be written");
}

}  // namespace

Session::Session(const RunSpec& run, const fs::path& folder, const std::string& ngspice)
    : run_(run), folder_(fs::absolute(folder)), log_(folder_ / "ngspice.log") {
  std::string program = find_program(ngspice);
  if (program.empty()) throw Error(ngspice + " was not found on PATH");
  std::string stdbuf = find_program("stdbuf");
  if (stdbuf.empty()) throw Error("stdbuf was not found on PATH");

  // Write the deck without points
  fs::create_directories(folder_);
  fs::remove(log_);
  write_atomic(folder_ / "deck.sp",
               write_deck(run, read_text(run.deck_template), false));

  // A write to an ngspice that has died must fail, not end omleak
  std::signal(SIGPIPE, SIG_IGN);

  int input[2], output[2];
  if (::pipe(input) != 0 || ::pipe(output) != 0) throw Error("run " + run.name + ": pipe failed");
  pid_ = ::fork();
  if (pid_ < 0) throw Error("run " + run.name + ": fork failed");
  if (pid_ == 0) {
    // Child: own folder, one thread, both streams into one pipe so that notes stay in order
    if (::chdir(folder_.c_str()) != 0) _exit(126);
    ::dup2(input[0], 0);
    ::dup2(output[1], 1);
    ::dup2(output[1], 2);
    ::close(input[0]);
    ::close(input[1]);
    ::close(output[0]);
    ::close(output[1]);
    ::setenv("OMP_NUM_THREADS", "1", 1);
    // Line-buffer stdout so that stderr notes never land inside a printed vector
    const char* args[] = {stdbuf.c_str(), "-oL", program.c_str(), "-p", "deck.sp", nullptr};
    ::execv(stdbuf.c_str(), const_cast<char* const*>(args));
    _exit(127);
  }
  ::close(input[0]);
  ::close(output[1]);
  to_child_ = input[1];
  from_child_ = output[0];
  ::fcntl(to_child_, F_SETFD, FD_CLOEXEC);
  ::fcntl(from_child_, F_SETFD, FD_CLOEXEC);
}

Session::~Session() { stop(); }

void Session::send(const std::string& text) {
  size_t done = 0;
  while (done < text.size()) {
    ssize_t written = ::write(to_child_, text.data() + done, text.size() - done);
    if (written < 0) {
      if (errno == EINTR) continue;
      throw Error(log_.string() + ": ngspice stopped reading its commands (" + std::strerror(errno) + ")");
    }
    done += static_cast<size_t>(written);
  }
}

bool Session::read_line(std::string& line) {
  while (true) {
    size_t end = pending_.find('\n');
    if (end != std::string::npos) {
      line = pending_.substr(0, end);
      pending_.erase(0, end + 1);
      return true;
    }
    char buffer[65536];
    ssize_t got = ::read(from_child_, buffer, sizeof buffer);
    if (got < 0 && errno == EINTR) continue;
    if (got <= 0) {
      if (pending_.empty()) return false;
      line = pending_;
      pending_.clear();
      return true;
    }
    pending_.append(buffer, static_cast<size_t>(got));
  }
}

std::vector<Result> Session::solve(size_t first, size_t count, const std::string& pass_name) {
  if (pid_ < 0) throw Error("run " + run_.name + ": session is closed");
  if (count == 0) return {};
  ++passes_;
  const std::string marker = "@pass " + std::to_string(passes_) + " end";

  // Write the commands from a second thread, so that neither pipe can fill while the other waits
  std::string commands;
  for (size_t k = first; k < first + count; ++k) commands += point_commands(run_, k);
  commands += "echo \"" + marker + "\"\n";
  std::string send_error;
  std::thread writer([&] {
    try {
      send(commands);
    } catch (const Error& error) {
      send_error = error.what();
    }
  });

  // Read until the pass marker, reporting progress at every tenth
  std::string text, line;
  size_t done = 0, next_tenth = 1;
  bool ended = false;
  while (read_line(line)) {
    text += line + "\n";
    if (line == marker) {
      ended = true;
      break;
    }
    auto words = split_ws(line);
    if (words.size() == 2 && words[0] == "@point") {
      ++done;
      // Report once a point crosses a tenth; a marker comes ahead of its solution, so the count is of points started
      bool crossed = false;
      while (next_tenth <= 10 && done * 10 >= next_tenth * count) {
        crossed = true;
        ++next_tenth;
      }
      if (crossed) {
        std::lock_guard<std::mutex> lock(progress_mutex);
        std::cerr << "simulate " << run_.name << " " << pass_name << ": point " << done << " of " << count << "\n";
      }
    }
  }
  writer.join();
  append_log(log_, text);
  if (!send_error.empty()) throw Error(send_error);
  if (!ended)
    throw Error(log_.string() + ": ngspice ended during " + pass_name + " after " + std::to_string(done) + " of " +
                std::to_string(count) + " points");
  {
    std::lock_guard<std::mutex> lock(progress_mutex);
    std::cerr << "simulate " << run_.name << " " << pass_name << ": " << count << " points done\n";
  }
  return parse_points(text, log_.string(), run_, first, count);
}

void Session::close() {
  if (pid_ < 0) return;
  std::string send_error;
  try {
    send("quit\n");
  } catch (const Error& error) {
    send_error = error.what();
  }
  ::close(to_child_);
  to_child_ = -1;
  std::string text, line;
  while (read_line(line)) text += line + "\n";
  append_log(log_, text);
  ::close(from_child_);
  from_child_ = -1;
  int status = 0;
  while (::waitpid(pid_, &status, 0) < 0 && errno == EINTR) {
  }
  pid_ = -1;
  if (!send_error.empty()) throw Error(send_error);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error(log_.string() + ": ngspice did not end cleanly (status " + std::to_string(status) + ")");
}

void Session::stop() {
  if (pid_ < 0) return;
  if (to_child_ >= 0) ::close(to_child_);
  if (from_child_ >= 0) ::close(from_child_);
  ::kill(pid_, SIGTERM);
  int status = 0;
  while (::waitpid(pid_, &status, 0) < 0 && errno == EINTR) {
  }
  pid_ = -1;
}

}  // namespace omleak
