// Interactive ngspice session
#pragma once

#include <filesystem>
#include <string>
#include <sys/types.h>
#include <vector>

#include "sim/sim.h"

namespace omleak {

// One ngspice process in pipe mode that keeps the models loaded while omleak sends it
// points in passes. The run's point list may grow between passes.
class Session {
 public:
  // Write deck.sp into the folder and start `ngspice -p deck.sp` there with one thread.
  // Everything ngspice prints goes to ngspice.log in the folder.
  Session(const RunSpec& run, const std::filesystem::path& folder, const std::string& ngspice);
  ~Session();
  Session(const Session&) = delete;
  Session& operator=(const Session&) = delete;

  // Solve run.points[first, first + count) in one pass and return their results. Progress
  // goes to standard error at every tenth of the pass and at its end.
  std::vector<Result> solve(size_t first, size_t count, const std::string& pass_name);

  // Quit ngspice and wait for it; throws when it did not end cleanly
  void close();

  const std::filesystem::path& log() const { return log_; }

 private:
  void send(const std::string& text);
  bool read_line(std::string& line);
  void stop();

  const RunSpec& run_;
  std::filesystem::path folder_, log_;
  pid_t pid_ = -1;
  int to_child_ = -1, from_child_ = -1;
  std::string pending_;
  int passes_ = 0;
};

}  // namespace omleak
