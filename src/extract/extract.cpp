// Layout extraction
#include "extract/extract.h"

#include <algorithm>
#include <cctype>
#include <chrono>
#include <iostream>
#include <map>
#include <mutex>
#include <set>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"

namespace omleak {

namespace {

// Netgen's report lines quoted in an error at most
constexpr size_t quoted_lines = 24;

std::mutex print_mutex;

void say(const std::string& line) {
  std::lock_guard<std::mutex> lock(print_mutex);
  std::cout << line << "\n" << std::flush;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string where(const Config& config, int line) { return config.file.string() + ":" + std::to_string(line); }

// Magic and netgen read these paths as Tcl words, which must not need quoting
void check_tcl_word(const fs::path& path, const std::string& context) {
  std::string text = path.string();
  for (char c : text)
    if (std::isspace(static_cast<unsigned char>(c)) || std::string("{}[]$\"\\;").find(c) != std::string::npos)
      throw Error(context + ": the path " + text + " holds '" + std::string(1, c) +
                  "', which Magic and netgen would read as Tcl; move the file to a plain path");
}

struct Record {
  fs::path file;
  int line = 0;                       // of the .subckt line
  std::vector<std::string> lines;     // .subckt to .ends, as written
};

// Subckt of a netlist of record, line for line
Record read_record(const fs::path& file, const std::string& cell, const std::string& context) {
  if (!fs::is_regular_file(file)) throw Error(context + ": the netlist of record " + file.string() + " does not exist");
  std::vector<std::string> lines = split_lines(read_text(file));
  Record record;
  record.file = file;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::vector<std::string> words = split_ws(lines[i]);
    if (record.line == 0) {
      if (words.size() >= 2 && lower(words[0]) == ".subckt" && words[1] == cell) {
        record.line = static_cast<int>(i) + 1;
        record.lines.push_back(lines[i]);
      }
      continue;
    }
    record.lines.push_back(lines[i]);
    if (!words.empty() && lower(words[0]) == ".ends") return record;
  }
  if (record.line == 0)
    throw Error(context + ": the netlist of record " + file.string() + " holds no .subckt " + cell);
  fail_at(file.string(), record.line, ".subckt " + cell + " has no .ends");
}

// The record's subckt renamed CELL__record, so that it can sit in one deck with the extracted view
std::string renamed_record(const Record& record, const std::string& cell) {
  const std::string name = cell + "__record";
  std::string text = "* " + cell + " from " + record.file.string() + ", renamed " + name + " by omleak extract\n";
  for (size_t i = 0; i < record.lines.size(); ++i) {
    std::string line = record.lines[i];
    bool first = i == 0;
    bool last = i + 1 == record.lines.size();
    if (first || last) {
      std::vector<std::string> words = split_ws(line);
      if (words.size() >= 2 && words[1] == cell) {
        size_t keyword = line.find(words[0]);
        size_t at = line.find(cell, keyword + words[0].size());
        line.replace(at, cell.size(), name);
      }
    }
    text += line + "\n";
  }
  return text;
}

struct Plan {
  const CellSpec* cell = nullptr;
  Record record;
  std::string script;                 // filled Magic template
};

void remove_file(const fs::path& file) {
  std::error_code ignored;
  fs::remove(file, ignored);
}

// Run one program to its end, or throw naming its log
void run_tool(const std::string& tool, const std::vector<std::string>& argv, const fs::path& folder,
              const fs::path& log, const std::string& cell) {
  Job job{cell + " " + tool, argv, folder, log};
  JobResult result = run_jobs({job}, 1).front();
  if (!result.error.empty()) throw Error(cell + ": " + tool + " " + result.error + "; see " + log.string());
}

// Check a view that Magic wrote
MagicNetlist read_view(const fs::path& file, const std::string& cell, const fs::path& log) {
  if (!fs::is_regular_file(file))
    throw Error(cell + ": Magic wrote no " + file.string() + "; see " + log.string());
  MagicNetlist netlist = read_magic_netlist(file, cell);
  if (netlist.transistors() == 0)
    fail_at(file.string(), netlist.line, ".subckt " + cell + " holds no transistor, so Magic extracted nothing");
  return netlist;
}

Extraction extract_one(const Config& config, const Plan& plan) {
  const ExtractSettings& settings = *config.extract;
  const CellSpec& cell = *plan.cell;
  auto start = std::chrono::steady_clock::now();
  say("extract " + cell.name + ": start");

  Extraction result;
  result.cell = cell.name;
  result.folder = settings.folder / cell.name;
  result.extracted = cell.extracted;
  result.record = result.folder / "record.spice";
  result.report = result.folder / "lvs.out";
  const fs::path lvs = result.folder / "lvs.spice";
  const fs::path rc = result.folder / "rc.spice";
  const fs::path magic_log = result.folder / "magic.log";
  const fs::path netgen_log = result.folder / "netgen.log";

  // Clear the outputs of an earlier run
  remove_file(cell.extracted);
  fs::create_directories(result.folder);
  for (const fs::path& file : {lvs, rc, result.record, result.report, magic_log, netgen_log}) remove_file(file);
  for (const auto& entry : fs::directory_iterator(result.folder))
    if (entry.path().extension() == ".ext") remove_file(entry.path());

  // Extract both views
  write_atomic(result.folder / "extract.tcl", plan.script);
  run_tool("magic", {settings.magic, "-dnull", "-noconsole", "-rcfile", settings.magicrc.string(), "extract.tcl"},
           result.folder, magic_log, cell.name);
  MagicNetlist devices = read_view(lvs, cell.name, magic_log);
  MagicNetlist resistive = read_view(rc, cell.name, magic_log);

  // Hold the ports to the netlist of record
  std::string header = plan.record.lines.front();
  for (size_t i = 1; i < plan.record.lines.size() && trim(plan.record.lines[i]).rfind('+', 0) == 0; ++i)
    header += " " + trim(plan.record.lines[i]).substr(1);
  std::vector<std::string> record_ports = split_ws(header);
  record_ports.erase(record_ports.begin(), record_ports.begin() + 2);
  for (const MagicNetlist* view : {&devices, &resistive})
    if (view->ports != record_ports) {
      std::string have, want;
      for (const std::string& port : view->ports) have += " " + port;
      for (const std::string& port : record_ports) want += " " + port;
      fail_at(view->file.string(), view->line,
              "ports" + have + " differ from the ports" + want + " of " + plan.record.file.string() + ":" +
                  std::to_string(plan.record.line) + " (name and order must agree)");
    }

  // Match the devices against the netlist of record
  run_tool("netgen",
           {settings.netgen, "-batch", "lvs", "lvs.spice " + cell.name, plan.record.file.string() + " " + cell.name,
            settings.netgen_setup.string(), result.report.filename().string()},
           result.folder, netgen_log, cell.name);
  NetgenReport report = read_netgen_report(result.report);
  if (!report.match) {
    std::string quoted;
    for (size_t i = 0; i < report.quoted.size() && i < quoted_lines; ++i) quoted += "\n    " + report.quoted[i];
    if (report.quoted.size() > quoted_lines)
      quoted += fmt::format("\n    ({} more lines)", report.quoted.size() - quoted_lines);
    if (report.property_errors)
      throw Error(fmt::format("{}: netgen finds property errors in the layout's devices against {} (a device of "
                              "another size), so no extracted view is written. {} says:{}",
                              cell.name, plan.record.file.string(), result.report.string(), quoted));
    throw Error(fmt::format("{}: netgen does not match the layout's devices uniquely to {}, so no extracted view "
                            "is written. {} says:{}",
                            cell.name, plan.record.file.string(), result.report.string(), quoted));
  }

  // Write the DC view and the renamed record
  DcView view = short_resistors(resistive);
  write_atomic(result.record, renamed_record(plan.record, cell.name));
  write_atomic(cell.extracted, view.text);

  result.devices = view.devices;
  result.resistors = view.resistors;
  result.capacitors = view.capacitors;
  result.dropped = view.dropped;
  result.zero = view.zero;
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  say(fmt::format("extract {}: matched, {} devices, {} resistors shorted, {} capacitors kept, {} dropped as merged, "
                  "{} of value 0 dropped, {:.2f} s",
                  cell.name, result.devices, result.resistors, result.capacitors, result.dropped, result.zero,
                  result.seconds));
  return result;
}

}  // namespace

std::vector<Extraction> extract_views(const Config& config, int workers) {
  const std::string file = config.file.string();
  std::vector<Plan> plans;
  for (const CellSpec& cell : config.cells)
    if (!cell.layout.empty()) plans.push_back({&cell, {}, {}});
  if (plans.empty()) fail_in(file, "no [[cell]] names a layout, so there is nothing to extract");
  if (!config.extract) fail_in(file, "cells name layouts but there is no [extract] table");
  const ExtractSettings& settings = *config.extract;
  auto line = [&](const char* key) {
    auto found = settings.lines.find(key);
    return found == settings.lines.end() ? 1 : found->second;
  };

  // Find the programs
  for (const char* key : {"magic", "netgen"}) {
    const std::string& program = std::string(key) == "magic" ? settings.magic : settings.netgen;
    if (find_program(program).empty())
      fail_at(file, line(key),
              fmt::format("'{}' in [extract] names {}, which was not found{}", key, program,
                          program.find('/') == std::string::npos ? " on PATH" : " or cannot be run"));
  }

  // Check the setup files and the template
  for (const char* key : {"magicrc", "netgen_setup", "script"}) {
    const fs::path& path = std::string(key) == "magicrc"        ? settings.magicrc
                           : std::string(key) == "netgen_setup" ? settings.netgen_setup
                                                                : settings.script;
    if (!fs::is_regular_file(path))
      fail_at(file, line(key), fmt::format("'{}' in [extract] names {}, which does not exist", key, path.string()));
  }
  check_tcl_word(settings.netgen_setup, where(config, line("netgen_setup")));
  const std::string script = read_text(settings.script);

  // Check each cell's layout and netlist of record
  std::map<fs::path, std::set<std::string>> gds_cells;
  for (Plan& plan : plans) {
    const CellSpec& cell = *plan.cell;
    if (!fs::is_regular_file(cell.layout))
      fail_at(file, cell.layout_line, "layout of " + cell.name + " does not exist: " + cell.layout.string());
    check_tcl_word(cell.layout, where(config, cell.layout_line));
    if (cell.layout.extension() == ".gds") {
      auto found = gds_cells.find(cell.layout);
      if (found == gds_cells.end()) found = gds_cells.emplace(cell.layout, read_gds_cells(cell.layout)).first;
      if (!found->second.count(cell.name))
        fail_at(file, cell.layout_line,
                "layout of " + cell.name + " is the GDS " + cell.layout.string() + ", which holds no cell " + cell.name);
    }
    const fs::path record = cell.kit ? config.kit.cells_spice : cell.netlist;
    plan.record = read_record(record, cell.name, where(config, cell.line));
    check_tcl_word(record, where(config, cell.line));
    plan.script = fill_template(script, {{"layout", cell.layout.string()}, {"cell", cell.name}, {"record", record.string()}},
                                settings.script.string());
  }

  // Extract the cells
  std::vector<Extraction> results(plans.size());
  run_parallel(plans.size(), workers, [&](size_t i) {
    try {
      results[i] = extract_one(config, plans[i]);
    } catch (const std::exception&) {
      remove_file(plans[i].cell->extracted);
      say("extract " + plans[i].cell->name + ": failed");
      throw;
    }
  });
  return results;
}

int run_extract(const ExtractOptions& options) {
  Config config = load_config(options.config, options.root);
  auto start = std::chrono::steady_clock::now();
  std::vector<Extraction> results = extract_views(config, options.workers);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

  // Print the summary
  std::cout << fmt::format("\nExtracted {} {} in {:.2f} s\n", results.size(), results.size() == 1 ? "cell" : "cells",
                           seconds);
  std::cout << fmt::format("{:<28} {:>7} {:>9} {:>10} {:>7} {:>7}  {}\n", "cell", "devices", "resistors",
                           "capacitors", "merged", "zero", "DC view");
  for (const Extraction& result : results) {
    fs::path shown = result.extracted.lexically_relative(options.root);
    if (shown.empty() || shown.string().rfind("..", 0) == 0) shown = result.extracted;
    std::cout << fmt::format("{:<28} {:>7} {:>9} {:>10} {:>7} {:>7}  {}\n", result.cell, result.devices,
                             result.resistors, result.capacitors, result.dropped, result.zero, shown.string());
  }
  return 0;
}

}  // namespace omleak
