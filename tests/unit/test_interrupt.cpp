// Interrupted characterisation
#include <gtest/gtest.h>

#include <csignal>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <string>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

#include "util/files.h"

namespace fs = std::filesystem;
using namespace omleak;

namespace {

const fs::path source = OMLEAK_SOURCE_DIR;

struct Ending {
  bool exited = false;
  int code = -1;
  std::string err;
};

class Interrupt : public ::testing::Test {
 protected:
  void SetUp() override {
    const char* bin = std::getenv("OMLEAK_BIN");
    ASSERT_TRUE(bin && *bin) << "OMLEAK_BIN is not set; run through ctest or set it to the built omleak";
    binary_ = bin;
    std::string name = ::testing::UnitTest::GetInstance()->current_test_info()->name();
    out_ = fs::path(OMLEAK_BINARY_DIR) / "interrupt" / (name + "-" + std::to_string(::getpid()));
    fs::remove_all(out_);
    fs::create_directories(out_);
  }

  // Run characterise on the small case and send the signal once a line of standard error matches
  Ending run(const std::regex& trigger, int signal) {
    int pipe[2];
    EXPECT_EQ(::pipe(pipe), 0);
    pid_t pid = ::fork();
    if (pid == 0) {
      ::dup2(pipe[1], 2);
      ::close(pipe[0]);
      ::close(pipe[1]);
      if (::chdir(source.c_str()) != 0) _exit(126);
      std::string out = out_.string();
      const char* args[] = {binary_.c_str(), "-j", "2", "--config", "tests/cases/characterise/interrupt.toml",
                            "--out", out.c_str(), "characterise", nullptr};
      ::execv(binary_.c_str(), const_cast<char* const*>(args));
      _exit(127);
    }
    ::close(pipe[1]);

    // Read standard error to its end, signalling once
    Ending ending;
    std::string pending;
    bool sent = false;
    char buffer[4096];
    ssize_t got;
    while ((got = ::read(pipe[0], buffer, sizeof buffer)) > 0) {
      pending.append(buffer, static_cast<size_t>(got));
      size_t end;
      while ((end = pending.find('\n')) != std::string::npos) {
        std::string line = pending.substr(0, end);
        pending.erase(0, end + 1);
        ending.err += line + "\n";
        if (!sent && signal != 0 && std::regex_search(line, trigger)) {
          std::cout << "send signal " << signal << " after: " << line << std::endl;
          ::kill(pid, signal);
          sent = true;
        }
      }
    }
    ::close(pipe[0]);
    int status = 0;
    ::waitpid(pid, &status, 0);
    ending.exited = WIFEXITED(status);
    ending.code = ending.exited ? WEXITSTATUS(status) : -1;
    if (signal != 0) {
      EXPECT_TRUE(sent) << "the run ended before the trigger line:\n" << ending.err;
    }
    std::cout << "exit " << ending.code << ", last lines:\n"
              << ending.err.substr(ending.err.size() > 600 ? ending.err.size() - 600 : 0) << std::flush;
    return ending;
  }

  // Processes whose working folder lies in the run's build folder
  std::vector<std::string> processes_left() {
    std::vector<std::string> found;
    for (const auto& entry : fs::directory_iterator("/proc")) {
      std::string name = entry.path().filename();
      if (name.find_first_not_of("0123456789") != std::string::npos) continue;
      std::error_code error;
      fs::path cwd = fs::read_symlink(entry.path() / "cwd", error);
      if (error) continue;
      if (cwd.string().rfind(out_.string(), 0) == 0) {
        std::string command;
        try {
          command = read_text(entry.path() / "cmdline");
        } catch (const std::exception&) {
        }
        for (char& c : command)
          if (c == '\0') c = ' ';
        found.push_back(name + " " + command + " in " + cwd.string());
      }
    }
    return found;
  }

  // Temporary files of atomic writes in the stage and library folders
  std::vector<std::string> unfinished_files() {
    std::vector<std::string> found;
    for (const char* folder : {"stage", "lib"}) {
      if (!fs::is_directory(out_ / folder)) continue;
      for (const auto& entry : fs::recursive_directory_iterator(out_ / folder))
        if (entry.path().filename().string().find(".tmp") != std::string::npos) found.push_back(entry.path());
    }
    return found;
  }

  fs::path binary_, out_;
};

}  // namespace

// An interrupt after the first pass leaves nothing running or half written, and the next run finishes
TEST_F(Interrupt, AfterTheFirstPass) {
  Ending ending = run(std::regex(R"(^simulate tt-1 pass 1: [0-9]+ points done$)"), SIGINT);
  EXPECT_TRUE(ending.exited);
  EXPECT_EQ(ending.code, 130);
  EXPECT_NE(ending.err.find("omleak: interrupted by SIGINT"), std::string::npos);
  EXPECT_EQ(ending.err.find("omleak: error:"), std::string::npos) << "the interrupt is not reported as an error";
  for (const auto& process : processes_left()) ADD_FAILURE() << "left running: " << process;
  for (const auto& file : unfinished_files()) ADD_FAILURE() << "left unfinished: " << file;

  std::cout << "run again to the end" << std::endl;
  Ending again = run(std::regex("$^"), 0);
  EXPECT_TRUE(again.exited);
  EXPECT_EQ(again.code, 0);
  EXPECT_TRUE(fs::is_regular_file(out_ / "lib/tt_025C_1v80/omleak__tt_025C_1v80.lib"));
  EXPECT_TRUE(fs::is_regular_file(out_ / "lib/tt_100C_1v80/omleak__tt_100C_1v80.lib"));
  EXPECT_TRUE(unfinished_files().empty());
}

// A termination inside the first pass ends its ngspice too
TEST_F(Interrupt, TerminatedInThePass) {
  Ending ending = run(std::regex(R"(^simulate tt-1 pass 1: point [0-9]+ of [0-9]+$)"), SIGTERM);
  EXPECT_TRUE(ending.exited);
  EXPECT_EQ(ending.code, 143);
  EXPECT_NE(ending.err.find("omleak: interrupted by SIGTERM"), std::string::npos);
  for (const auto& process : processes_left()) ADD_FAILURE() << "left running: " << process;
  for (const auto& file : unfinished_files()) ADD_FAILURE() << "left unfinished: " << file;
  EXPECT_FALSE(fs::exists(out_ / "lib")) << "nothing is published";
}
