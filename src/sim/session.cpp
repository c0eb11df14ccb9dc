// Interactive ngspice session
#include "sim/session.h"

#include <cerrno>
#include <csignal>
#include <cstring>
#include <fcntl.h>
#include <fstream>
#include <iostream>
#include <mutex>
#include <regex>
#include <sys/resource.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

#include "util/error.h"
#include "util/files.h"
#include "util/interrupt.h"
#include "util/process.h"
#include "util/spice.h"

namespace omleak {

namespace {

std::mutex progress_mutex;

void append_log(const fs::path& log, const std::string& text) {
  std::ofstream out(log, std::ios::app | std::ios::binary);
  out << text;
  if (!out) throw Error(log.string() + ": cannot be written");
}

std::string join_lines(const std::vector<std::string>& lines) {
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool starts_with(const std::string& text, const std::string& start) { return text.rfind(start, 0) == 0; }

}  // namespace

bool is_ngspice_error(const std::string& line) {
  // Skip printed vectors, whose names come from the cells' pins
  static const std::regex vector_line(R"(^\s*\S+\s*=\s*[-+0-9.eE]+\s*$)");
  if (std::regex_match(line, vector_line)) return false;

  std::string text = lower(trim(line));
  for (const char* start : {"netlist line no.", "undefined parameter", "unknown subckt", "unknown model",
                            "could not find", "mismatch:", "expression err"})
    if (starts_with(text, start)) return true;
  for (const char* part : {"error", "y/n", "no such", "not available or has zero length"})
    if (text.find(part) != std::string::npos) return true;
  return false;
}

std::string trace_netlist_line(const std::vector<std::string>& lines, size_t error_index,
                               const std::vector<fs::path>& includes) {
  // Find the line number that ngspice names, at the error or ahead of it
  static const std::regex numbered(R"(^\s*Netlist line no\.\s*([0-9]+):?\s*$)");
  long number = -1;
  size_t at = std::min(error_index, lines.size() - 1);
  std::smatch match;
  for (size_t k = at + 1; k-- > 0;) {
    if (std::regex_match(lines[k], match, numbered)) {
      number = std::stol(match[1]);
      break;
    }
  }
  if (number < 1) return "";

  // Take the expression that ngspice quotes, if any, to tell the files apart
  std::string fragment;
  static const std::regex quoted(R"(^\s*Expression err:\s*([^\s}]+))");
  for (size_t k = at; k < lines.size() && k < at + 16; ++k)
    if (std::regex_search(lines[k], match, quoted)) {
      fragment = match[1];
      break;
    }

  // Keep the included files whose line of that number holds a statement and the expression
  std::vector<std::string> found;
  for (const auto& file : includes) {
    std::ifstream in(file);
    std::string text;
    for (long k = 1; k <= number && std::getline(in, text); ++k) {
      if (k != number) continue;
      std::string statement = trim(text);
      if (statement.empty() || statement[0] == '*') break;
      if (!fragment.empty() && text.find(fragment) == std::string::npos) break;
      found.push_back(file.string() + ":" + std::to_string(number) + ": " + statement);
    }
  }
  if (found.size() == 1) return found.front();
  return "";
}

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

  // Build the command line before the fork, which must not allocate in the child
  std::vector<std::string> words = {stdbuf, "-oL", program};
  for (const auto& setting : ngspice_settings()) {
    words.push_back("-D");
    words.push_back(setting);
  }
  words.push_back("-p");
  words.push_back("deck.sp");
  std::vector<char*> args;
  for (auto& word : words) args.push_back(word.data());
  args.push_back(nullptr);

  // Create the pipes close-on-exec, so that a session started at the same moment in another
  // thread cannot inherit them and keep this ngspice from ever seeing end of file
  int input[2], output[2];
  if (::pipe2(input, O_CLOEXEC) != 0) throw Error("run " + run.name + ": pipe failed");
  if (::pipe2(output, O_CLOEXEC) != 0) {
    ::close(input[0]);
    ::close(input[1]);
    throw Error("run " + run.name + ": pipe failed");
  }
  try {
    pid_ = fork_child("ngspice " + run.name);
  } catch (const Error&) {
    for (int fd : {input[0], input[1], output[0], output[1]}) ::close(fd);
    throw;
  }
  if (pid_ == 0) {
    // Child: own folder, one thread, both streams into one pipe so that notes stay in order
    if (::chdir(folder_.c_str()) != 0) _exit(126);
    ::dup2(input[0], 0);
    ::dup2(output[1], 1);
    ::dup2(output[1], 2);
    ::setenv("OMP_NUM_THREADS", "1", 1);
    // Line-buffer stdout so that stderr notes never land inside a printed vector
    ::execv(stdbuf.c_str(), args.data());
    _exit(127);
  }
  ::close(input[0]);
  ::close(output[1]);
  to_child_ = input[1];
  from_child_ = output[0];

  wait_for_parse();
}

void Session::wait_for_parse() {
  const std::string marker = "@parsed";
  send("echo \"" + marker + "\"\n");
  std::vector<std::string> lines;
  std::string line;
  while (read_line(line)) {
    if (line == marker) {
      append_log(log_, join_lines(lines));
      log_lines_ = static_cast<int>(lines.size());
      return;
    }
    lines.push_back(line);
    if (is_ngspice_error(line)) fail(lines, lines.size() - 1, "the parse");
    if (lines.size() > line_limit)
      fail(lines, lines.size() - 1,
           "the parse, which printed more than " + std::to_string(line_limit) + " lines without ending");
  }
  fail(lines, lines.size(), "the parse, which ngspice left without an error line");
}

void Session::fail(std::vector<std::string> lines, size_t error_index, const std::string& during) {
  // Close ngspice's input first, so that a question it asks meets end of file instead of waiting
  if (to_child_ >= 0) {
    ::close(to_child_);
    to_child_ = -1;
  }

  // Read the rest of the error report, up to a question, a marker or a count of lines
  if (error_index < lines.size() && pid_ > 0) {
    std::string line;
    for (size_t extra = 0; extra < error_context_lines && lines.back().find("y/n") == std::string::npos &&
                           lines.back().rfind("@", 0) != 0 && read_line(line);
         ++extra)
      lines.push_back(line);
  }

  // End ngspice at once; the run stops here whatever it has queued
  if (pid_ > 0) ::kill(pid_, SIGKILL);
  std::string rest, line;
  while (read_line(line)) rest += line + "\n";
  stop();
  append_log(log_, join_lines(lines) + rest);

  std::string message = log_.string() + ": ngspice failed during " + during + " of " + (folder_ / "deck.sp").string();
  if (error_index < lines.size()) {
    message += "\n  " + lines[error_index];
    for (size_t k = error_index + 1; k < lines.size() && k <= error_index + error_context_lines; ++k)
      message += "\n  " + lines[k];
    std::string traced = trace_netlist_line(lines, error_index, run_.includes);
    if (!traced.empty()) message += "\n  netlist: " + traced;
  } else if (!lines.empty()) {
    message += "\n  last line: " + lines.back();
  }
  throw Error(message);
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
  std::vector<std::string> lines;
  std::string line;
  size_t done = 0, next_tenth = 1;
  bool ended = false;
  size_t since_point = 0;
  while (read_line(line)) {
    lines.push_back(line);
    if (line == marker) {
      ended = true;
      break;
    }
    ++since_point;
    if (is_ngspice_error(line) || since_point > line_limit) {
      // Kill ngspice before joining the writer, which may wait on a pipe that ngspice no longer reads
      ::kill(pid_, SIGKILL);
      writer.join();
      if (is_ngspice_error(line)) fail(lines, lines.size() - 1, pass_name);
      fail(lines, lines.size() - 1,
           pass_name + ", which printed more than " + std::to_string(line_limit) + " lines after point " +
               std::to_string(done) + " of " + std::to_string(count) + " began");
    }
    auto words = split_ws(line);
    if (words.size() == 2 && words[0] == "@point") {
      since_point = 0;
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
  std::string text = join_lines(lines);
  append_log(log_, text);
  if (!send_error.empty()) throw Error(send_error);
  if (!ended)
    throw Error(log_.string() + ": ngspice ended during " + pass_name + " after " + std::to_string(done) + " of " +
                std::to_string(count) + " points");
  {
    std::lock_guard<std::mutex> lock(progress_mutex);
    std::cerr << "simulate " << run_.name << " " << pass_name << ": " << count << " points done\n";
  }
  const int offset = log_lines_;
  log_lines_ += static_cast<int>(lines.size());
  return parse_points(text, log_.string(), run_, first, count, offset);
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
  reap(status);
  if (!send_error.empty()) throw Error(send_error);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error(log_.string() + ": ngspice did not end cleanly (status " + std::to_string(status) + ")");
}

void Session::stop() {
  if (pid_ < 0) return;
  if (to_child_ >= 0) ::close(to_child_);
  if (from_child_ >= 0) ::close(from_child_);
  to_child_ = from_child_ = -1;
  ::kill(pid_, SIGKILL);
  int status = 0;
  reap(status);
}

void Session::reap(int& status) {
  struct rusage usage {};
  while (::wait4(pid_, &status, 0, &usage) < 0 && errno == EINTR) {
  }
  child_reaped(pid_);
  pid_ = -1;
  cpu_seconds_ = static_cast<double>(usage.ru_utime.tv_sec + usage.ru_stime.tv_sec) +
                 1e-6 * static_cast<double>(usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
  peak_kb_ = usage.ru_maxrss;
}

}  // namespace omleak
