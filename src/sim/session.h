// Interactive ngspice session
#pragma once

#include <filesystem>
#include <string>
#include <sys/types.h>
#include <vector>

#include "sim/sim.h"

namespace omleak {

// True when a line that ngspice printed reports an error, in the parse or in a pass
bool is_ngspice_error(const std::string& line);

// The included netlist and line that an ngspice error names, as "file:line: statement", or empty
// when no single file can be told. lines[error_index] is the error or follows its line number.
std::string trace_netlist_line(const std::vector<std::string>& lines, size_t error_index,
                               const std::vector<std::filesystem::path>& includes);

// One ngspice process in pipe mode that keeps the models loaded while omleak sends it
// points in passes. The run's point list may grow between passes.
class Session {
 public:
  // Write deck.sp into the folder, start `ngspice -p deck.sp` there with one thread and wait
  // until the deck is parsed. Everything ngspice prints goes to ngspice.log in the folder. Any
  // ngspice error ends ngspice and throws an Error with the deck, the line and, where it can be
  // traced, the netlist file and line.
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

  // CPU time and peak resident memory of the ngspice process, once it has ended
  double cpu_seconds() const { return cpu_seconds_; }
  pid_t pid() const { return pid_; }
  long peak_kb() const { return peak_kb_; }

 private:
  void send(const std::string& text);
  bool read_line(std::string& line);
  void stop();
  void wait_for_parse();
  void reap(int& status);
  [[noreturn]] void fail(std::vector<std::string> lines, size_t error_index, const std::string& during);

  const RunSpec& run_;
  std::filesystem::path folder_, log_;
  pid_t pid_ = -1;
  int to_child_ = -1, from_child_ = -1;
  std::string pending_;
  int passes_ = 0;
  int log_lines_ = 0;
  double cpu_seconds_ = 0;
  long peak_kb_ = 0;
  // Lines that the parse, or one point of a pass, may print. The ff models print about 2000 lines
  // of parameter warnings a point for 92 states, so the limit only catches output without end.
  static constexpr size_t line_limit = 200000;
  static constexpr size_t error_context_lines = 12;
};

}  // namespace omleak
