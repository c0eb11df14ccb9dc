// Model bin identity stage
#include "bins.h"

#include <algorithm>
#include <chrono>
#include <iostream>
#include <map>
#include <set>
#include <tuple>

#include <fmt/format.h>

#include "models/bins.h"
#include "section.h"
#include "sim/sim.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"

namespace omleak {

namespace {

struct Transistor {
  DeviceSize size;
  bool pfet = false;
  size_t kept = 0, shipped = 0;   // cards of its device in the copy and as shipped
};

// One section's deck, solved with both model files
struct SectionCheck {
  const Section* section = nullptr;
  double vdd = 0;
  std::vector<double> temps;      // coldest and hottest listed
  fs::path folder;
  double shipped_s = 0, copy_s = 0;
  size_t values = 0;
  std::vector<std::string> differences;
};

std::string tag(size_t index, bool on) { return fmt::format("{}{}", on ? "on" : "off", index + 1); }

std::vector<std::string> printed(size_t count) {
  std::vector<std::string> names;
  for (size_t k = 0; k < count; ++k)
    for (bool on : {false, true})
      for (const char* terminal : {"d", "g", "s", "b"}) names.push_back(fmt::format("i(v{}{})", terminal, tag(k, on)));
  return names;
}

// Every transistor off with VDD across its channel, and on
std::string transistor_lines(const std::vector<Transistor>& transistors, double vdd) {
  std::string text;
  for (size_t k = 0; k < transistors.size(); ++k) {
    const Transistor& transistor = transistors[k];
    double drain = transistor.pfet ? 0 : vdd, source = transistor.pfet ? vdd : 0;
    for (bool on : {false, true}) {
      double gate = transistor.pfet == on ? 0 : vdd;
      const DeviceSize& size = transistor.size;
      text += fmt::format("x{0} d{0} g{0} s{0} b{0} {1} l={2:.12g} w={3:.12g} nf={4}\n", tag(k, on), size.device,
                          size.l, size.w, size.nf);
      text += fmt::format("vd{0} d{0} 0 {1:.12g}\nvg{0} g{0} 0 {2:.12g}\nvs{0} s{0} 0 {3:.12g}\nvb{0} b{0} 0 {3:.12g}\n",
                          tag(k, on), drain, gate, source);
    }
  }
  return text;
}

std::string point_lines(const std::vector<double>& temps, size_t count) {
  std::vector<std::string> names = printed(count);
  std::string text;
  for (double temp : temps) {
    text += fmt::format("option temp={:.12g}\ndestroy all\nop\necho @point {:.12g} $curplot\n", temp, temp);
    for (size_t i = 0; i < names.size(); i += 8) {
      text += "print";
      for (size_t j = i; j < std::min(i + 8, names.size()); ++j) text += " " + names[j];
      text += "\n";
    }
  }
  return text;
}

}  // namespace

BinsConditions bins_conditions(const std::vector<Corner>& corners) {
  if (corners.empty()) throw Error("model bins: a section without corners has no conditions to check");
  BinsConditions conditions{corners.front().temp, corners.front().temp, corners.front().vdd};
  for (const auto& corner : corners) {
    conditions.cold = std::min(conditions.cold, corner.temp);
    conditions.hot = std::max(conditions.hot, corner.temp);
    conditions.vdd = std::max(conditions.vdd, corner.vdd);
  }
  return conditions;
}

std::vector<std::pair<std::string, std::string>> differing_values(const BinsValues& shipped, const BinsValues& copy) {
  std::vector<std::pair<std::string, std::string>> keys;
  for (const auto& [key, value] : shipped) {
    auto other = copy.find(key);
    if (other == copy.end() || other->second != value) keys.push_back(key);
  }
  for (const auto& [key, value] : copy)
    if (!shipped.count(key)) keys.push_back(key);
  return keys;
}

BinsValues read_bins_log(const fs::path& log, const std::vector<double>& temps, size_t count) {
  BinsValues values;
  std::string point;
  std::vector<std::string> lines = split_lines(read_text(log));
  for (size_t i = 0; i < lines.size(); ++i) {
    if (reports_failure(lines[i]))
      fail_at(log.string(), static_cast<int>(i) + 1, "ngspice reports a failure: " + trim(lines[i]));
    std::vector<std::string> words = split_ws(lines[i]);
    if (words.size() >= 3 && words[0] == "@point") {
      if (words[2].rfind("op", 0) != 0)
        fail_at(log.string(), static_cast<int>(i) + 1, "the point was not solved in a fresh op plot: " + lines[i]);
      point = words[1];
      continue;
    }
    if (words.size() == 3 && words[1] == "=" && words[0].rfind("i(", 0) == 0) {
      if (point.empty()) fail_at(log.string(), static_cast<int>(i) + 1, "a value before the first point");
      double number = 0;
      if (!spice_value(words[2], number))
        fail_at(log.string(), static_cast<int>(i) + 1, "the value is no number: " + lines[i]);
      values[{point, words[0]}] = words[2];
    }
  }

  // Every vector of every point must be there
  for (double temp : temps)
    for (const auto& name : printed(count))
      if (!values.count({fmt::format("{:.12g}", temp), name}))
        fail_in(log.string(), fmt::format("no {} at {:.12g} C", name, temp));
  return values;
}

namespace {

std::string size_text(const DeviceSize& size) {
  return fmt::format("{} L {:g} W {:g} nf {}", size.device, size.l, size.w, size.nf);
}

}  // namespace

int run_bins(const BinsOptions& options) {
  CharacteriseOptions base =
      setup_options(options.root, options.config, options.bounds, options.out, options.models, options.workers);
  Setup job = load_job(base, true);
  const Config& config = job.config;
  require_simulator(config);

  // Take every size of the library once
  std::vector<const Cell*> cells;
  std::vector<std::string> names;
  for (const auto& cell : job.cells) {
    cells.push_back(&cell);
    names.push_back(cell.subckt.name);
  }
  ModelLibrary models = read_models(config.kit.models);
  std::vector<DeviceSize> sizes = netlist_sizes(models, cell_includes(config, cells), names);
  ModelCopy copy = cut_models(models, sizes, model_copies(base), CardCheck::report);
  if (!copy.cut) throw Error("model bins: the models are loaded as shipped, so there is no copy to compare: " + copy.note);

  std::vector<Transistor> transistors;
  std::set<std::tuple<std::string, double, double, int>> seen;
  for (const auto& size : sizes) {
    if (!seen.insert({size.device, size.l, size.w, size.nf}).second) continue;
    const DeviceModel* device = models.device(size.device);
    Transistor transistor{size, device->cards.front().type == "pmos", copy.kept.at(size.device).first,
                          device->cards.size()};
    transistors.push_back(transistor);
  }
  std::sort(transistors.begin(), transistors.end(), [](const Transistor& a, const Transistor& b) {
    return std::tie(a.size.device, a.size.l, a.size.w, a.size.nf) < std::tie(b.size.device, b.size.l, b.size.w, b.size.nf);
  });

  // One check per section that has a surrogate of its own, at its coldest and hottest corner
  std::vector<SectionCheck> checks;
  for (const Section* section : job.built) {
    if (!section->surrogate.empty()) continue;
    SectionCheck check;
    check.section = section;
    std::vector<Corner> served;
    for (const auto& corner : job.corners)
      if (config.surrogate_section(corner).name == section->name) served.push_back(corner);
    if (served.empty()) continue;
    BinsConditions conditions = bins_conditions(served);
    check.vdd = conditions.vdd;
    check.temps = {conditions.cold, conditions.hot};
    check.folder = options.out / "bins" / section->name;
    checks.push_back(check);
  }
  if (checks.empty()) throw Error("model bins: no section with corners to check");

  // Write both decks of every section
  fs::path template_file = options.root / "decks" / "bins.sp";
  std::string deck_template = read_text(template_file);
  std::vector<Job> jobs;
  for (auto& check : checks) {
    fs::remove_all(check.folder);
    for (bool cut : {false, true}) {
      std::string name = cut ? "copy" : "shipped";
      std::string deck = fill_template(deck_template,
                                       {{"models", (cut ? copy.lib(check.section->lib_entry) : config.kit.models).string()},
                                        {"lib_entry", check.section->lib_entry},
                                        {"instances", transistor_lines(transistors, check.vdd)},
                                        {"gmin", fmt::format("{:g}", config.gmin)},
                                        {"points", point_lines(check.temps, transistors.size())}},
                                       template_file.string());
      write_atomic(check.folder / (name + ".sp"), deck);
      jobs.push_back({"bins " + check.section->name + " " + name,
                      ngspice_batch(config.ngspice, name + ".sp"),
                      fs::absolute(check.folder),
                      fs::absolute(check.folder / (name + ".log"))});
    }
  }

  // Run every deck on its own and time it
  std::cerr << fmt::format("model bins: {} sizes in {} sections, {} ngspice runs\n", transistors.size(), checks.size(),
                           jobs.size());
  std::vector<JobResult> results(jobs.size());
  std::vector<double> seconds(jobs.size(), 0);
  run_parallel(jobs.size(), options.workers, [&](size_t i) {
    auto start = std::chrono::steady_clock::now();
    results[i] = run_jobs({jobs[i]}, 1).front();
    seconds[i] = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  });
  for (size_t i = 0; i < jobs.size(); ++i)
    if (!results[i].error.empty()) fail_in(jobs[i].log.string(), jobs[i].name + ": " + results[i].error);

  // Compare every printed value
  size_t differing = 0, compared = 0;
  for (size_t c = 0; c < checks.size(); ++c) {
    SectionCheck& check = checks[c];
    check.shipped_s = seconds[2 * c];
    check.copy_s = seconds[2 * c + 1];
    BinsValues shipped = read_bins_log(jobs[2 * c].log, check.temps, transistors.size());
    BinsValues cut = read_bins_log(jobs[2 * c + 1].log, check.temps, transistors.size());
    check.values = shipped.size();
    for (const auto& key : differing_values(shipped, cut)) {
      std::string value = shipped.count(key) ? shipped.at(key) : "nothing";
      std::string other = cut.count(key) ? cut.at(key) : "nothing";
      std::string name = key.second;
      size_t index = std::stoul(name.substr(name.find_first_of("0123456789")));
      bool on = name.find("on") != std::string::npos;
      check.differences.push_back(fmt::format("{} {} at {} C in {}: {} is {} with the shipped models, {} with the copy",
                                              size_text(transistors[index - 1].size), on ? "on" : "off", key.first,
                                              check.section->name, name, value, other));
    }
    compared += check.values;
    differing += check.differences.size();
    std::cout << fmt::format("model bins {}: {} values at {} C and {} C, {} differ; shipped {:.1f} s, copy {:.1f} s\n",
                             check.section->name, check.values, check.temps[0], check.temps[1],
                             check.differences.size(), check.shipped_s, check.copy_s);
    for (size_t k = 0; k < check.differences.size() && k < 10; ++k)
      std::cout << "  " << check.differences[k] << "\n";
  }
  for (const auto& problem : copy.problems) std::cout << "model bins: card check: " << problem << "\n";

  // Report
  std::string md = "# Model bins\n\n";
  md += fmt::format(
      "Every deck of omleak loads a copy of the device models that keeps only the cards whose L and W ranges hold a "
      "size of the deck. This check solves one transistor of each size of the library, off with VDD across it and "
      "on, with the shipped models and with the copy cut to all of those sizes, and requires the same printed values "
      "at {} digits. Copy: `{}`.\n\n",
      12, copy.lib(checks.front().section->lib_entry).parent_path().parent_path().lexically_relative(options.root).string());
  md += "| device | L (um) | W (um) | nf | cards kept | cards shipped |\n|---|---|---|---|---|---|\n";
  for (const auto& transistor : transistors)
    md += fmt::format("| {} | {:g} | {:g} | {} | {} | {} |\n", transistor.size.device, transistor.size.l,
                      transistor.size.w, transistor.size.nf, transistor.kept, transistor.shipped);
  md += "\n| section | VDD (V) | temperatures (C) | values | differ | shipped s | copy s |\n|---|---|---|---|---|---|---|\n";
  for (const auto& check : checks)
    md += fmt::format("| {} | {:g} | {:g}, {:g} | {} | {} | {:.1f} | {:.1f} |\n", check.section->name, check.vdd,
                      check.temps[0], check.temps[1], check.values, check.differences.size(), check.shipped_s,
                      check.copy_s);
  md += fmt::format("\nThe card check found {} lines of the copy that differ from the shipped models.\n",
                    copy.problems.size());
  write_atomic(options.report, md);

  if (differing > 0)
    std::cout << fmt::format("model bins: {} of {} values differ from the shipped models\n", differing, compared);
  if (!copy.problems.empty())
    std::cout << fmt::format("model bins: {} lines of the copy differ from the shipped models\n", copy.problems.size());
  if (differing == 0 && copy.problems.empty())
    std::cout << fmt::format("model bins: all {} values equal the shipped models' in {} sections\n", compared,
                             checks.size());
  return differing == 0 && copy.problems.empty() ? 0 : 1;
}

}  // namespace omleak
