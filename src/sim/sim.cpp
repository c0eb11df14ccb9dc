// Characterisation decks and results
#include "sim/sim.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <regex>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/spice.h"

namespace omleak {

namespace {

constexpr double femto_unit = 1e-15;

enum class Terminal { vpwr, vpb, vgnd, vnb, in_high, in_low, output };

struct Source {
  std::string port;
  bool high = false;
  Terminal terminal = Terminal::output;
};

struct Instance {
  const Cell* cell = nullptr;
  const State* state = nullptr;
  std::vector<std::string> ports;
  std::vector<Source> sources;
  std::vector<Source> outputs;
  std::vector<std::string> gate_nets;   // internal nets that drive a gate
};

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

// Write the shortest of %.15g and %.17g that reads back to the same double
std::string number(double value) {
  char buffer[40];
  std::snprintf(buffer, sizeof buffer, "%.15g", value);
  if (std::strtod(buffer, nullptr) != value) std::snprintf(buffer, sizeof buffer, "%.17g", value);
  return buffer;
}

int find_pin(const std::vector<std::string>& pins, const std::string& port) {
  for (size_t i = 0; i < pins.size(); ++i)
    if (lower(pins[i]) == lower(port)) return static_cast<int>(i);
  return -1;
}

std::string node(size_t number, const std::string& port) {
  return "s" + std::to_string(number) + "_" + port;
}

std::string source_name(size_t number, const std::string& port) {
  return "vs" + std::to_string(number) + "_" + port;
}

void check_run(const RunSpec& run) {
  std::string where = "run " + run.name;
  if (run.points.empty()) throw Error(where + ": no points");
  if (!std::isfinite(run.gmin) || run.gmin <= 0) throw Error(where + ": gmin " + number(run.gmin) + " is not positive");
  if (!std::isfinite(run.resolution_w) || run.resolution_w <= 0)
    throw Error(where + ": resolution " + number(run.resolution_w) + " W is not positive");
  for (size_t k = 0; k < run.points.size(); ++k) {
    const Point& point = run.points[k];
    std::string label = where + ": point " + std::to_string(k);
    if (!std::isfinite(point.temp)) throw Error(label + ": temperature is not finite");
    if (!std::isfinite(point.vdd) || point.vdd <= 0) throw Error(label + ": VDD " + number(point.vdd) + " is not positive");
    if (!std::isfinite(point.gmin) || point.gmin < 0) throw Error(label + ": gmin " + number(point.gmin) + " is neither zero nor positive");
  }
}

// Give every state of every cell its instance, sources and outputs
std::vector<Instance> lay_out(const RunSpec& run) {
  std::vector<Instance> instances;
  for (const Cell* cell : run.cells) {
    if (!cell) throw Error("run " + run.name + ": empty cell entry");
    const std::string file = cell->subckt.file.string();
    const int line = cell->subckt.line;
    const auto& ports = cell->subckt.ports;
    const std::string name = cell->spec.name;
    if (cell->roles.size() != ports.size())
      fail_at(file, line, name + ": " + std::to_string(cell->roles.size()) + " roles for " +
                              std::to_string(ports.size()) + " ports");
    if (cell->states.empty()) fail_at(file, line, name + ": no states");
    if (cell->subckt.transistors < 1) fail_at(file, line, name + ": no transistors");

    std::set<std::string> seen;
    for (const auto& port : ports)
      if (!seen.insert(lower(port)).second) fail_at(file, line, name + ": port " + port + " appears twice");

    std::vector<std::string> output_pins;
    for (const auto& output : cell->spec.outputs) output_pins.push_back(output.pin);

    for (const State& state : cell->states) {
      if (state.inputs.size() != cell->spec.inputs.size() || state.outputs.size() != output_pins.size())
        fail_at(file, line, name + ": state " + state.when + " does not match the cell's pins");
      Instance instance;
      instance.cell = cell;
      instance.state = &state;
      instance.gate_nets = cell->subckt.gate_nets;
      for (size_t i = 0; i < ports.size(); ++i) {
        std::string port = lower(ports[i]);
        instance.ports.push_back(port);
        switch (cell->roles[i]) {
          case Role::power:
            instance.sources.push_back({port, true, Terminal::vpwr});
            break;
          case Role::nwell:
            instance.sources.push_back({port, true, Terminal::vpb});
            break;
          case Role::ground:
            instance.sources.push_back({port, false, Terminal::vgnd});
            break;
          case Role::pwell:
            instance.sources.push_back({port, false, Terminal::vnb});
            break;
          case Role::input: {
            int pin = find_pin(cell->spec.inputs, ports[i]);
            if (pin < 0) fail_at(file, line, name + ": input port " + ports[i] + " is not an input pin");
            bool high = state.inputs[pin];
            instance.sources.push_back({port, high, high ? Terminal::in_high : Terminal::in_low});
            break;
          }
          case Role::output: {
            int pin = find_pin(output_pins, ports[i]);
            if (pin < 0) fail_at(file, line, name + ": output port " + ports[i] + " is not an output pin");
            instance.outputs.push_back({port, static_cast<bool>(state.outputs[pin]), Terminal::output});
            break;
          }
        }
      }
      instances.push_back(instance);
    }
  }
  if (instances.empty()) throw Error("run " + run.name + ": no cells to simulate");
  return instances;
}

std::string inner_node(size_t number, const std::string& net) {
  return "xs" + std::to_string(number) + "." + net;
}

// Vectors saved and printed at every point: v(sup), then each state's outputs, internal
// gate nets and source currents
std::vector<std::string> vector_names(const std::vector<Instance>& instances) {
  std::vector<std::string> names{"v(sup)"};
  for (size_t n = 0; n < instances.size(); ++n) {
    for (const auto& output : instances[n].outputs) names.push_back("v(" + node(n, output.port) + ")");
    for (const auto& net : instances[n].gate_nets) names.push_back("v(" + inner_node(n, net) + ")");
    for (const auto& source : instances[n].sources) names.push_back("i(" + source_name(n, source.port) + ")");
  }
  return names;
}

// Name of a vector as `print all` gives it: a node bare, a source current as NAME#branch
std::string printed_name(const std::string& name) {
  std::string inner = name.substr(2, name.size() - 3);
  return name[0] == 'i' ? inner + "#branch" : inner;
}

double point_gmin(const RunSpec& run, const Point& point) {
  return point.gmin > 0 ? point.gmin : run.gmin;
}

bool parse_int(const std::string& text, int& value) {
  if (text.empty()) return false;
  errno = 0;
  char* end = nullptr;
  long parsed = std::strtol(text.c_str(), &end, 10);
  if (end != text.c_str() + text.size() || errno == ERANGE || parsed < -2147483647L || parsed > 2147483647L)
    return false;
  value = static_cast<int>(parsed);
  return true;
}

bool parse_finite(const std::string& text, double& value) {
  if (text.empty()) return false;
  errno = 0;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && errno != ERANGE && std::isfinite(value);
}

// Accept only print's own form (-1.13106302109e-13). A stderr message can split a stdout line
// in a shared log, and the cut-off head of a value must not read as a number.
bool parse_printed(const std::string& text, double& value) {
  static const std::regex form("-?[0-9]\\.[0-9]+e[+-][0-9]{2}");
  return std::regex_match(text, form) && parse_finite(text, value);
}

struct Reading {
  double value = 0;
  int line = 0;
};

const char* const result_columns =
    "cell\tstate\twhen\tpoint\tkind\ttemp_c\tvdd\tgmin\tpower_w\ti_vpwr\ti_vpb\ti_in_high\ti_vgnd\ti_vnb\ti_in_low";

}  // namespace

// ngspice writes these to stderr on a failed analysis or a missing vector. A transient-op
// fallback is refused too, because it can leave a floating node at a value that is no DC
// solution. The lines can land in the middle of a stdout line, so they are searched for anywhere.
bool reports_failure(const std::string& text) {
  return text.find("Error") != std::string::npos || text.find("doAnalyses:") != std::string::npos ||
         text.find("DC solution failed") != std::string::npos ||
         text.find("simulation(s) aborted") != std::string::npos ||
         text.find("Warning from checkvalid") != std::string::npos ||
         text.find("Transient op started") != std::string::npos;
}

const char* kind_name(PointKind kind) {
  switch (kind) {
    case PointKind::sample: return "sample";
    case PointKind::midpoint: return "midpoint";
    case PointKind::identity: return "identity";
    case PointKind::floor: return "floor";
    case PointKind::reference: return "reference";
  }
  return "sample";
}

PointKind parse_kind(const std::string& word) {
  for (PointKind kind :
       {PointKind::sample, PointKind::midpoint, PointKind::identity, PointKind::floor, PointKind::reference})
    if (word == kind_name(kind)) return kind;
  throw Error("unknown point kind \"" + word + "\"");
}

std::string point_commands(const RunSpec& run, size_t k) {
  check_run(run);
  if (k >= run.points.size()) throw Error("run " + run.name + ": no point " + std::to_string(k));
  const Point& point = run.points[k];
  std::string text;
  text += "option temp=" + number(point.temp) + "\n";
  text += "alter vsup dc=" + number(point.vdd) + "\n";
  text += "option gmin=" + number(point_gmin(run, point)) + "\n";
  text += "destroy all\n";
  text += "echo \"@point " + std::to_string(k) + "\"\n";
  text += "op\n";
  text += "echo \"@plot $curplot\"\n";

  // Print the saved vectors at once: a print of named vectors costs about 1 ms a vector
  text += "print all\n";
  return text;
}

std::string write_deck(const RunSpec& run, const std::string& deck_template, bool with_points) {
  check_run(run);
  auto instances = lay_out(run);

  // Include the cell netlists
  std::string includes;
  for (const auto& file : run.includes) includes += ".include \"" + file.string() + "\"\n";

  // Place one instance per state, each pin but the outputs fed through its own source
  std::string placed;
  for (size_t n = 0; n < instances.size(); ++n) {
    const Instance& instance = instances[n];
    placed += "* " + instance.cell->spec.name + " " + instance.state->when + "\n";
    placed += "xs" + std::to_string(n);
    for (const auto& port : instance.ports) placed += " " + node(n, port);
    placed += " " + instance.cell->subckt.name + "\n";
    for (const auto& source : instance.sources)
      placed += source_name(n, source.port) + " " + (source.high ? "sup" : "0") + " " + node(n, source.port) +
                " DC 0\n";
  }

  // Save only the vectors that the points print
  std::string saves;
  auto names = vector_names(instances);
  for (size_t first = 0; first < names.size(); first += 8) {
    saves += "save";
    for (size_t i = first; i < names.size() && i < first + 8; ++i) saves += " " + names[i];
    saves += "\n";
  }

  // Solve each point from a clean plot list
  std::string points;
  if (with_points) {
    for (size_t k = 0; k < run.points.size(); ++k) points += point_commands(run, k);
    points += "quit\n";
  }

  auto strip = [](std::string text) {
    while (!text.empty() && text.back() == '\n') text.pop_back();
    return text;
  };
  return fill_template(deck_template,
              {{"title", run.name},
               {"models", run.models.string()},
               {"lib_entry", run.lib_entry},
               {"includes", strip(includes)},
               {"instances", strip(placed)},
               {"gmin", number(run.gmin)},
               {"saves", strip(saves)},
               {"points", strip(points)}},
              "run " + run.name);
}

std::vector<Result> parse_log(const std::string& log_text, const std::string& log_name, const RunSpec& run) {
  return parse_points(log_text, log_name, run, 0, run.points.size());
}

std::vector<Result> parse_points(const std::string& log_text, const std::string& log_name, const RunSpec& run,
                                 size_t first, size_t count, int line_offset) {
  check_run(run);
  if (count == 0 || first + count > run.points.size())
    throw Error("run " + run.name + ": points " + std::to_string(first) + " to " + std::to_string(first + count) +
                " are not all in the run's " + std::to_string(run.points.size()));
  auto instances = lay_out(run);
  auto names = vector_names(instances);
  std::map<std::string, size_t> slot;
  for (size_t i = 0; i < names.size(); ++i) slot[printed_name(names[i])] = i;

  // Split at carriage returns too, because ngspice ends its progress lines with one
  std::vector<std::string> lines;
  std::vector<int> numbers;
  auto raw = split_lines(log_text);
  for (size_t i = 0; i < raw.size(); ++i) {
    size_t start = 0;
    while (true) {
      size_t stop = raw[i].find('\r', start);
      lines.push_back(raw[i].substr(start, stop == std::string::npos ? std::string::npos : stop - start));
      numbers.push_back(line_offset + static_cast<int>(i + 1));
      if (stop == std::string::npos) break;
      start = stop + 1;
    }
  }
  const int first_point = static_cast<int>(first);
  const int end_point = static_cast<int>(first + count);

  // Fail on any failure report, wherever it landed: stderr is unbuffered and stdout is not,
  // so in a shared log these lines often come ahead of the point that caused them.
  {
    int point = -1;
    for (size_t i = 0; i < lines.size(); ++i) {
      auto words = split_ws(lines[i]);
      if (words.size() == 2 && words[0] == "@point") parse_int(words[1], point);
      if (reports_failure(lines[i])) {
        std::string section = point >= 0 ? " (in the section of point " + std::to_string(point) + ")" : "";
        fail_at(log_name, numbers[i], "ngspice reports a failure" + section + ": " + trim(lines[i]));
      }
    }
  }

  std::vector<Result> results;
  int point = first_point - 1;
  bool plotted = false, temperature_seen = false;
  int point_line = 0;
  std::vector<Reading> readings;
  std::vector<bool> seen;

  auto finish = [&]() {
    const Point& spec = run.points[point];
    std::string label = "point " + std::to_string(point);
    // A missing line is reported at the point's marker
    if (!plotted) fail_at(log_name, point_line, label + ": no @plot line");
    if (!temperature_seen) fail_at(log_name, point_line, label + ": no analysis temperature line");
    for (size_t i = 0; i < names.size(); ++i)
      if (!seen[i]) fail_at(log_name, point_line, label + ": vector " + names[i] + " missing");

    // Check the supply against the point
    const Reading& supply = readings[0];
    double vdd = supply.value;
    if (std::abs(vdd - spec.vdd) > 1e-6)
      fail_at(log_name, supply.line, label + ": v(sup) = " + number(vdd) + " but the point asks for " +
                                         number(spec.vdd) + " V");

    size_t at = 1;
    for (size_t n = 0; n < instances.size(); ++n) {
      const Instance& instance = instances[n];
      const std::string state_label =
          instance.cell->spec.name + " state " + std::to_string(instance.state->index) + " (" + instance.state->when + ")";

      // Check each output against its rail
      for (const auto& output : instance.outputs) {
        const Reading& reading = readings[at++];
        double rail = output.high ? vdd : 0.0;
        if (std::abs(reading.value - rail) > 0.1 * vdd)
          fail_at(log_name, reading.line,
                  label + ": " + state_label + " output " + output.port + " = " + number(reading.value) +
                      " V is not within 10% of VDD of the " + (output.high ? "high" : "low") + " rail (" +
                      number(rail) + " V)");
      }

      // Check that each internal gate net sits at a rail, either one
      for (const auto& net : instance.gate_nets) {
        const Reading& reading = readings[at++];
        if (std::abs(reading.value) > 0.1 * vdd && std::abs(reading.value - vdd) > 0.1 * vdd)
          fail_at(log_name, reading.line,
                  label + ": " + state_label + " internal node " + net + " = " + number(reading.value) +
                      " V is not within 10% of VDD of either rail");
      }

      // Sum V*I over the sources fed from sup, and keep each kind of source's current
      double current = 0, balance = 0;
      int balance_line = point_line;
      Currents currents;
      for (const auto& source : instance.sources) {
        const Reading& reading = readings[at++];
        balance += reading.value;
        balance_line = reading.line;
        if (source.high) current += reading.value;
        switch (source.terminal) {
          case Terminal::vpwr: currents.vpwr += reading.value; break;
          case Terminal::vpb: currents.vpb += reading.value; break;
          case Terminal::vgnd: currents.vgnd += reading.value; break;
          case Terminal::vnb: currents.vnb += reading.value; break;
          case Terminal::in_high: currents.in_high += reading.value; break;
          case Terminal::in_low: currents.in_low += reading.value; break;
          case Terminal::output: break;
        }
      }

      // Check Kirchhoff's current law over the state's sources. A resistor of a few ohms left in
      // a netlist puts round-off of about G*eps*VDD into its nodes, far above the model's own.
      const int transistors = instance.cell->subckt.transistors;
      const double limit_w = run.resolution_w * transistors;
      if (!(std::abs(balance) * vdd <= limit_w))
        fail_at(log_name, balance_line,
                label + ": " + state_label +
                    fmt::format(" breaks Kirchhoff's current law: its source currents sum to {:.3g} fA, {:.3g} fW at "
                                "VDD, beyond {:.3g} fW (the resolution for each of its {} transistors)",
                                balance / femto_unit, std::abs(balance) * vdd / femto_unit, limit_w / femto_unit,
                                transistors));

      Result result;
      result.cell = instance.cell->spec.name;
      result.state = instance.state->index;
      result.when = instance.state->when;
      result.point = point;
      result.kind = spec.kind;
      result.temp = spec.temp;
      result.vdd = spec.vdd;
      result.gmin = point_gmin(run, spec);
      result.power_w = vdd * current;
      result.currents = currents;
      results.push_back(result);
    }
  };

  for (size_t i = 0; i < lines.size(); ++i) {
    const int line = numbers[i];
    auto words = split_ws(lines[i]);
    if (words.empty()) continue;

    if (words[0] == "@point") {
      int next = -1;
      if (words.size() != 2 || !parse_int(words[1], next)) fail_at(log_name, line, "garbled point line: " + trim(lines[i]));
      if (point >= first_point) finish();
      if (next != point + 1)
        fail_at(log_name, line, "@point " + std::to_string(next) + " out of order, expected @point " +
                                    std::to_string(point + 1));
      if (next >= end_point)
        fail_at(log_name, line, "@point " + std::to_string(next) + " beyond the last point " +
                                    std::to_string(end_point - 1) + " of this pass");
      point = next;
      point_line = line;
      plotted = temperature_seen = false;
      readings.assign(names.size(), Reading());
      seen.assign(names.size(), false);
      continue;
    }

    if (words[0] == "@plot") {
      if (point < first_point) fail_at(log_name, line, "@plot line before any point");
      std::string label = "point " + std::to_string(point);
      if (plotted) fail_at(log_name, line, label + ": second @plot line");
      std::string plot = words.size() == 2 ? words[1] : trim(lines[i].substr(lines[i].find("@plot") + 5));
      bool fresh = words.size() == 2 && plot.size() > 2 && plot.compare(0, 2, "op") == 0 &&
                   plot.find_first_not_of("0123456789", 2) == std::string::npos;
      if (!fresh) fail_at(log_name, line, label + " was not solved in this pass (plot \"" + plot + "\")");
      plotted = true;
      continue;
    }

    // Check the analysis temperature, "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"
    if (words.size() >= 6 && words[0] == "Doing" && words[1] == "analysis" && words[3] == "TEMP") {
      if (point < first_point) continue;
      std::string label = "point " + std::to_string(point);
      double temp = 0;
      if (plotted) fail_at(log_name, line, label + ": analysis after the @plot line");
      if (temperature_seen) fail_at(log_name, line, label + ": second analysis");
      if (!parse_finite(words[5], temp)) fail_at(log_name, line, label + ": garbled temperature " + words[5]);
      if (std::abs(temp - run.points[point].temp) > 1e-5)
        fail_at(log_name, line, label + ": solved at " + words[5] + " C but the point asks for " +
                                    number(run.points[point].temp) + " C");
      temperature_seen = true;
      continue;
    }

    // Read "name = value" vector lines of print all
    if (words.size() == 3 && words[1] == "=") {
      auto found = slot.find(words[0]);
      if (point < first_point) {
        if (found != slot.end() || words[0].find("#branch") != std::string::npos)
          fail_at(log_name, line, "vector " + words[0] + " before any point");
        continue;
      }
      std::string label = "point " + std::to_string(point);
      if (!plotted) fail_at(log_name, line, label + ": vector " + words[0] + " before the @plot line");
      if (found == slot.end()) fail_at(log_name, line, label + ": unexpected vector " + words[0]);
      const std::string& name = names[found->second];
      if (seen[found->second]) fail_at(log_name, line, label + ": vector " + name + " printed twice");
      double value = 0;
      if (!parse_printed(words[2], value))
        fail_at(log_name, line, label + ": " + name + " = " + words[2] + " is not a finite number in print's form");
      readings[found->second] = {value, line};
      seen[found->second] = true;
    }
  }

  if (point >= first_point) finish();
  if (point + 1 < end_point) fail_at(log_name, 0, "point " + std::to_string(point + 1) + " missing");
  return results;
}

std::string format_results(const RunSpec& run, const std::vector<Result>& results) {
  size_t states = 0;
  for (const Cell* cell : run.cells)
    if (cell) states += cell->states.size();
  if (results.size() != states * run.points.size())
    throw Error("run " + run.name + ": " + std::to_string(results.size()) + " results for " +
                std::to_string(run.points.size()) + " points of " + std::to_string(states) + " states");

  std::string text = "# omleak results run=" + run.name + " lib=" + run.lib_entry + " gmin=" + number(run.gmin) +
                     " points=" + std::to_string(run.points.size()) + " states=" + std::to_string(states) +
                     (run.fingerprint.empty() ? "" : " fingerprint=" + run.fingerprint) + "\n";
  text += std::string(result_columns) + "\n";
  for (const auto& result : results) {
    for (const std::string* field : {&result.cell, &result.when})
      if (field->find_first_of("\t\r\n") != std::string::npos)
        throw Error("run " + run.name + ": a tab or line break in \"" + *field + "\"");
    text += result.cell + "\t" + std::to_string(result.state) + "\t" + result.when + "\t" +
            std::to_string(result.point) + "\t" + kind_name(result.kind) + "\t" + number(result.temp) + "\t" +
            number(result.vdd) + "\t" + number(result.gmin) + "\t" + number(result.power_w);
    const Currents& c = result.currents;
    for (double current : {c.vpwr, c.vpb, c.in_high, c.vgnd, c.vnb, c.in_low}) text += "\t" + number(current);
    text += "\n";
  }
  return text;
}

std::vector<Result> read_results(const std::filesystem::path& file) {
  const std::string name = file.string();
  if (!std::filesystem::is_regular_file(file)) fail_at(name, 0, "result table missing");
  auto lines = split_lines(read_text(file));

  // Read the run line
  if (lines.empty()) fail_at(name, 1, "empty result table");
  auto words = split_ws(lines[0]);
  if (words.size() < 8 || words.size() > 9 || words[0] != "#" || words[1] != "omleak" || words[2] != "results")
    fail_at(name, 1, "not an omleak result table");
  std::map<std::string, std::string> fields;
  for (size_t i = 3; i < words.size(); ++i) {
    size_t equals = words[i].find('=');
    if (equals == std::string::npos) fail_at(name, 1, "garbled field " + words[i]);
    fields[words[i].substr(0, equals)] = words[i].substr(equals + 1);
  }
  int points = 0, states = 0;
  double gmin = 0;
  for (const char* key : {"run", "lib", "gmin", "points", "states"})
    if (!fields.count(key)) fail_at(name, 1, std::string("no ") + key + "= field");
  for (const auto& field : fields)
    if (field.first != "run" && field.first != "lib" && field.first != "gmin" && field.first != "points" &&
        field.first != "states" && field.first != "fingerprint")
      fail_at(name, 1, "unknown field " + field.first + "=");
  if (!parse_int(fields["points"], points) || points < 1) fail_at(name, 1, "garbled points=" + fields["points"]);
  if (!parse_int(fields["states"], states) || states < 1) fail_at(name, 1, "garbled states=" + fields["states"]);
  if (!parse_finite(fields["gmin"], gmin) || gmin <= 0) fail_at(name, 1, "garbled gmin=" + fields["gmin"]);

  if (lines.size() < 2 || lines[1] != result_columns)
    fail_at(name, 2, "missing or wrong column header");

  // Read the rows
  std::vector<Result> results;
  std::set<std::tuple<std::string, int, int>> keys;
  for (size_t i = 2; i < lines.size(); ++i) {
    const int line = static_cast<int>(i + 1);
    std::vector<std::string> columns = split_tabs(lines[i]);
    if (columns.size() != 15)
      fail_at(name, line, std::to_string(columns.size()) + " columns, expected 15");

    Result result;
    result.cell = columns[0];
    result.when = columns[2];
    if (result.cell.empty()) fail_at(name, line, "empty cell name");
    if (!parse_int(columns[1], result.state) || result.state < 0) fail_at(name, line, "garbled state " + columns[1]);
    if (!parse_int(columns[3], result.point) || result.point < 0 || result.point >= points)
      fail_at(name, line, "point " + columns[3] + " is not one of the " + std::to_string(points) + " points");
    try {
      result.kind = parse_kind(columns[4]);
    } catch (const Error& error) {
      fail_at(name, line, error.what());
    }
    const char* headings[] = {"temp_c", "vdd", "gmin", "power_w", "i_vpwr", "i_vpb", "i_in_high",
                              "i_vgnd", "i_vnb", "i_in_low"};
    Currents& currents = result.currents;
    double* values[] = {&result.temp, &result.vdd, &result.gmin, &result.power_w, &currents.vpwr,
                        &currents.vpb, &currents.in_high, &currents.vgnd, &currents.vnb, &currents.in_low};
    for (int c = 0; c < 10; ++c)
      if (!parse_finite(columns[5 + c], *values[c]))
        fail_at(name, line, std::string(headings[c]) + " \"" + columns[5 + c] + "\" is not a finite number");
    if (!keys.insert({result.cell, result.state, result.point}).second)
      fail_at(name, line, "second row for " + result.cell + " state " + columns[1] + " point " + columns[3]);
    results.push_back(result);
  }

  size_t expected = static_cast<size_t>(points) * static_cast<size_t>(states);
  if (results.size() != expected)
    fail_at(name, static_cast<int>(lines.size()), std::to_string(results.size()) + " rows, the run line gives " +
                                                       std::to_string(points) + " points x " +
                                                       std::to_string(states) + " states = " +
                                                       std::to_string(expected));
  return results;
}

}  // namespace omleak
