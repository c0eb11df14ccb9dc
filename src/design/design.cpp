// omleak design
#include "design/design.h"

#include <algorithm>
#include <cmath>
#include <iostream>

#include <fmt/format.h>
#include <toml++/toml.hpp>

#include "calibrate/calibrate.h"
#include "models/bins.h"
#include "design/detail.h"
#include "util/error.h"
#include "util/files.h"
#include "util/library_name.h"
#include "util/process.h"
#include "util/spice.h"
#include "verify/detail.h"

namespace omleak {

namespace {

using namespace design;

struct DesignCase {
  std::string name;
  std::string top;
  fs::path verilog;           // mapped per corner with synth/map.tcl, or
  fs::path netlist;           // used as written
  fs::path vectors;
  int line = 0;
};

struct Cases {
  std::vector<std::string> corners;
  std::vector<DesignCase> designs;
};

Cases read_cases(const fs::path& file, const fs::path& root) {
  toml::table document;
  try {
    document = toml::parse(read_text(file), file.string());
  } catch (const toml::parse_error& error) {
    fail_at(file.string(), static_cast<int>(error.source().begin.line), std::string(error.description()));
  }
  Cases cases;
  const toml::array* corners = document["corners"].as_array();
  if (!corners || corners->empty()) fail_in(file.string(), "needs a list of corners");
  for (const auto& corner : *corners) {
    std::optional<std::string> name = corner.value<std::string>();
    if (!name) fail_at(file.string(), static_cast<int>(corner.source().begin.line), "a corner is not a string");
    cases.corners.push_back(*name);
  }
  const toml::array* designs = document["design"].as_array();
  if (!designs || designs->empty() || !designs->is_array_of_tables()) fail_in(file.string(), "needs [[design]] tables");
  for (const auto& node : *designs) {
    const toml::table& table = *node.as_table();
    DesignCase entry;
    entry.line = static_cast<int>(table.source().begin.line);
    auto text = [&](const char* key, bool required) {
      std::optional<std::string> value = table[key].value<std::string>();
      if (!value && required) fail_at(file.string(), entry.line, std::string("design needs ") + key);
      return value.value_or("");
    };
    for (const auto& [key, value] : table) {
      std::string name(key.str());
      if (name != "name" && name != "top" && name != "verilog" && name != "netlist" && name != "vectors")
        fail_at(file.string(), static_cast<int>(value.source().begin.line), "unknown key " + name);
    }
    entry.name = text("name", true);
    entry.top = text("top", true);
    std::string verilog = text("verilog", false), netlist = text("netlist", false);
    if (verilog.empty() == netlist.empty())
      fail_at(file.string(), entry.line, "design " + entry.name + " needs either verilog or netlist");
    if (!verilog.empty()) entry.verilog = root / verilog;
    if (!netlist.empty()) entry.netlist = root / netlist;
    entry.vectors = root / text("vectors", true);
    for (const auto& other : cases.designs)
      if (other.name == entry.name) fail_at(file.string(), entry.line, "design " + entry.name + " is listed twice");
    cases.designs.push_back(entry);
  }
  return cases;
}

// One design mapped for one corner
struct Run {
  const DesignCase* design = nullptr;
  const verify::ConfigCorner* corner = nullptr;
  fs::path folder, netlist_file, library;
  Netlist netlist;
  std::vector<Vector> vectors;
  std::vector<LogicResult> logic;           // per vector
  std::vector<StaVector> sta;               // per vector
  DeckGroup group;
  std::vector<double> spice_w;              // per vector
  std::vector<std::vector<double>> spice_instances_w;   // per vector, per instance
  std::vector<double> worst_level_v;        // per vector, largest distance of a net from its logic rail
  std::vector<std::string> worst_level_net;
};

const Reading& reading(const std::map<std::string, Reading>& block, const std::string& name, const std::string& file,
                       const std::string& op) {
  auto found = block.find(name);
  if (found == block.end()) fail_in(file, "op " + op + " has no vector " + name);
  return found->second;
}

std::string pw(double watts) { return fmt::format("{:.4g}", watts * 1e12); }

}  // namespace

int run_design(const DesignOptions& options) {
  verify::VerifyConfig config = verify::read_config(options.config, options.root);
  verify::Spec spec = verify::read_spec(options.bounds);
  Cases cases = read_cases(options.cases, options.root);
  for (const char* tool : {"yosys", "sta"})
    if (find_program(tool).empty()) throw Error(std::string("design: ") + tool + " was not found on PATH");
  if (find_program(config.ngspice).empty()) throw Error("design: " + config.ngspice + " was not found on PATH");

  // Read the written library of every corner
  std::map<std::string, std::map<std::string, CellModel>> models;
  for (const auto& name : cases.corners) {
    if (!config.corner(name)) fail_in(options.cases.string(), "corner " + name + " is not in " + config.file.string());
    fs::path library = options.out / "lib" / name / (corner_library(config.library_name, name) + ".lib");
    calibrate::WrittenLibrary written = calibrate::read_written(library, {}, config.library_name);
    if (written.corner != name) fail_in(library.string(), "is not the library of corner " + name);
    models[name] = cell_models(written.cells, written.unit_w, library.string());
  }

  // Map every design for every corner
  std::vector<Run> runs;
  std::vector<Job> maps;
  std::vector<size_t> map_runs;
  for (const auto& design : cases.designs)
    for (const auto& name : cases.corners) {
      Run run;
      run.design = &design;
      run.corner = config.corner(name);
      run.folder = fs::absolute(options.out / "design" / design.name / name);
      run.library = fs::absolute(options.out / "lib" / name / (corner_library(config.library_name, name) + ".lib"));
      fs::create_directories(run.folder);
      if (!design.verilog.empty()) {
        run.netlist_file = run.folder / "mapped.v";
        fs::remove(run.netlist_file);
        maps.push_back({"map " + design.name + " " + name,
                        {"env", "TMPDIR=/tmp", "MAP_LIB=" + run.library.string(), "MAP_DESIGN=" + design.verilog.string(),
                         "MAP_TOP=" + design.top, "MAP_OUT=" + run.netlist_file.string(), "yosys", "-q", "-c",
                         (options.root / "synth" / "map.tcl").string()},
                        run.folder, run.folder / "yosys.log"});
        map_runs.push_back(runs.size());
      } else {
        run.netlist_file = design.netlist;
      }
      runs.push_back(std::move(run));
    }
  std::cerr << "design: mapping " << maps.size() << " design and corner pairs\n";
  std::vector<JobResult> mapped = run_jobs(maps, options.workers);
  for (size_t i = 0; i < maps.size(); ++i)
    if (!mapped[i].error.empty()) fail_in(maps[i].log.string(), "Yosys: " + mapped[i].error);

  // Read netlists and vectors, and find every net's level and every instance's state
  for (auto& run : runs) {
    run.netlist = parse_netlist(read_text(run.netlist_file), run.netlist_file.string());
    if (run.netlist.top != run.design->top)
      fail_in(run.netlist_file.string(), "holds module " + run.netlist.top + ", not " + run.design->top);
    run.vectors = read_vectors(read_text(run.design->vectors), run.design->vectors.string(), run.netlist);
    for (const auto& vector : run.vectors) run.logic.push_back(simulate(run.netlist, models[run.corner->name], vector));
  }

  // OpenSTA on every run
  std::vector<Job> stas;
  for (auto& run : runs) {
    std::string lines;
    for (const auto& vector : run.vectors) {
      lines += vector.name;
      for (const auto& [bit, level] : vector.levels) lines += fmt::format(" {{{}}} {}", bit, level);
      lines += "\n";
    }
    write_atomic(run.folder / "vectors.txt", lines);
    stas.push_back({"sta " + run.design->name + " " + run.corner->name,
                    {"env", "DESIGN_LIB=" + run.library.string(), "DESIGN_NETLIST=" + run.netlist_file.string(),
                     "DESIGN_TOP=" + run.design->top, "DESIGN_VECTORS=" + (run.folder / "vectors.txt").string(), "sta",
                     "-no_init", "-no_splash", "-exit", (options.root / "sta" / "design_power.tcl").string()},
                    run.folder, run.folder / "sta.log"});
  }
  std::cerr << "design: running OpenSTA on " << stas.size() << " design and corner pairs\n";
  std::vector<JobResult> stad = run_jobs(stas, options.workers);
  for (size_t i = 0; i < runs.size(); ++i) {
    if (!stad[i].error.empty()) fail_in(stas[i].log.string(), "OpenSTA: " + stad[i].error);
    std::vector<std::string> names;
    for (const auto& vector : runs[i].vectors) names.push_back(vector.name);
    runs[i].sta = read_sta(read_text(stas[i].log), stas[i].log.string(), names, runs[i].netlist);
  }

  // Netlists that the cells in use were written from: the extracted view, else the netlist of record
  std::map<std::string, SubcktPorts> subckts;
  std::map<std::string, std::string> subckt_text;
  std::string kit_text = read_text(config.cells_spice);
  for (const auto& run : runs)
    for (const auto& instance : run.netlist.instances) {
      if (subckts.count(instance.cell)) continue;
      const verify::ConfigCell* cell = config.cell(instance.cell);
      if (!cell) fail_at(run.netlist_file.string(), instance.line, "cell " + instance.cell + " is not configured");
      if (!cell->extracted.empty() && !fs::is_regular_file(cell->extracted))
        fail_in(config.file.string(), "the extracted view of " + instance.cell + " does not exist: " +
                                          cell->extracted.string() + " (run omleak extract)");
      verify::Subckt subckt =
          !cell->extracted.empty() ? verify::find_subckt(read_text(cell->extracted), instance.cell, cell->extracted.string())
          : cell->kit              ? verify::find_subckt(kit_text, instance.cell, config.cells_spice.string())
                                   : verify::find_subckt(read_text(cell->netlist), instance.cell, cell->netlist.string());
      subckts[instance.cell] = {subckt.name, subckt.ports};
      subckt_text[instance.cell] = subckt.text;
    }

  // One ngspice deck per section
  std::map<std::string, std::vector<size_t>> by_section;
  for (size_t i = 0; i < runs.size(); ++i) by_section[runs[i].corner->section].push_back(i);
  std::string deck_template = read_text(options.root / "decks" / "design.sp");
  struct SectionDeck {
    std::string section;
    fs::path folder, log;
    std::vector<std::pair<std::string, double>> ops;      // label, temperature
    std::vector<std::pair<size_t, size_t>> op_runs;        // run, vector
  };
  std::vector<SectionDeck> decks;
  std::vector<Job> spice;
  for (auto& [section_name, members] : by_section) {
    const verify::ConfigSection* section = config.section(section_name);
    SectionDeck deck;
    deck.section = section_name;
    deck.folder = fs::absolute(options.out / "design" / "runs" / section_name);
    deck.log = deck.folder / "ngspice.log";
    fs::create_directories(deck.folder);
    fs::remove(deck.log);

    std::string netlists, instances, control;
    for (const auto& [cell, text] : subckt_text) netlists += text + "\n";
    for (size_t m = 0; m < members.size(); ++m) {
      Run& run = runs[members[m]];
      run.group = write_group(run.netlist, subckts, fmt::format("d{}", members[m]));
      instances += fmt::format("* {} mapped for {}\n", run.design->name, run.corner->name) + run.group.text + "\n";
    }

    // Solve every vector of every run at its corner
    for (size_t m = 0; m < members.size(); ++m) {
      Run& run = runs[members[m]];
      double vdd = run.corner->vdd;
      for (size_t v = 0; v < run.vectors.size(); ++v) {
        std::string label = fmt::format("{}/{}/{}", run.design->name, run.corner->name, run.vectors[v].name);
        control += "* " + label + "\n";
        for (size_t other : members)
          for (const auto& source : runs[other].group.supplies) control += fmt::format("alter {} dc={:.12g}\n", source, vdd);
        for (size_t j = 0; j < run.netlist.inputs.size(); ++j)
          control += fmt::format("alter {} dc={:.12g}\n", run.group.inputs[j],
                                 run.vectors[v].levels.at(run.netlist.inputs[j]) ? vdd : 0.0);
        control += fmt::format("option temp={:.12g}\noption gmin={:.6g}\ndestroy all\nop\necho omleak op {} $curplot\n",
                               run.corner->temp, config.gmin, label);
        std::string print;
        for (const auto& source : run.group.supplies) print += fmt::format(" i({})", source);
        for (const auto& source : run.group.inputs) print += fmt::format(" i({})", source);
        for (const auto& [net, node] : run.group.nodes) print += fmt::format(" v({})", node);
        control += "print" + print + "\n";
        deck.ops.push_back({label, run.corner->temp});
        deck.op_runs.push_back({members[m], v});
      }
    }

    ModelCopy copy = models_for_deck(config.models, netlists + instances, (deck.folder / "design.sp").string(),
                                     fs::current_path(), options.out / "models");
    std::string text = deck_template;
    for (const auto& [key, value] : std::vector<std::pair<std::string, std::string>>{
             {"@MODELS@", copy.lib(section->lib).string()}, {"@SECTION@", section->lib}, {"@NETLISTS@", netlists},
             {"@INSTANCES@", instances}, {"@OPS@", control}}) {
      size_t at = text.find(key);
      if (at == std::string::npos) fail_in((options.root / "decks" / "design.sp").string(), "has no placeholder " + key);
      text.replace(at, key.size(), value);
    }
    write_atomic(deck.folder / "design.sp", text);
    spice.push_back({"design " + section_name, ngspice_batch(config.ngspice, "design.sp"), deck.folder, deck.log});
    decks.push_back(deck);
  }
  std::cerr << "design: solving " << spice.size() << " sections in ngspice\n";
  std::vector<JobResult> solved = run_jobs(spice, options.workers);
  for (size_t d = 0; d < decks.size(); ++d) {
    if (!solved[d].error.empty()) fail_in(decks[d].log.string(), "ngspice: " + solved[d].error);
    std::vector<std::map<std::string, Reading>> blocks = read_ops(read_text(decks[d].log), decks[d].log.string(), decks[d].ops);
    for (size_t o = 0; o < blocks.size(); ++o) {
      auto [r, v] = decks[d].op_runs[o];
      Run& run = runs[r];
      const std::string& label = decks[d].ops[o].first;
      const std::string log = decks[d].log.string();
      double vdd = run.corner->vdd;
      if (run.spice_w.empty()) {
        run.spice_w.assign(run.vectors.size(), 0);
        run.spice_instances_w.assign(run.vectors.size(), std::vector<double>(run.netlist.instances.size(), 0));
        run.worst_level_v.assign(run.vectors.size(), 0);
        run.worst_level_net.assign(run.vectors.size(), "");
      }

      // Power of every source: supplies at VDD, inputs at their level
      double total = 0;
      for (size_t s = 0; s < run.group.supplies.size(); ++s) {
        double power = vdd * -reading(blocks[o], "i(" + run.group.supplies[s] + ")", log, label).value;
        run.spice_instances_w[v][s / 2] += power;
        total += power;
      }
      for (size_t j = 0; j < run.group.inputs.size(); ++j) {
        double level = run.vectors[v].levels.at(run.netlist.inputs[j]) ? vdd : 0.0;
        total += level * -reading(blocks[o], "i(" + run.group.inputs[j] + ")", log, label).value;
      }
      run.spice_w[v] = total;

      // Distance of each net from the rail of its logic level
      for (const auto& [net, node] : run.group.nodes) {
        auto level = run.logic[v].levels.find(net);
        if (level == run.logic[v].levels.end()) continue;
        double volts = reading(blocks[o], "v(" + node + ")", log, label).value;
        double distance = std::fabs(volts - (level->second ? vdd : 0.0));
        if (distance >= run.worst_level_v[v]) {
          run.worst_level_v[v] = distance;
          run.worst_level_net[v] = net;
        }
      }
    }
  }

  // Compare and report
  const double bound_pct = spec.relative_pct;
  std::string commit = source_commit(options.root);
  std::string md = "# Design leakage\n\n";
  md += fmt::format(
      "Generated by `omleak design` at commit {} from the libraries in `{}`. Every figure below comes from this one "
      "run. Each design is mapped with Yosys onto the written library of each corner, and OpenSTA's `report_power` "
      "gives its leakage with every input held by `set_case_analysis`. The same mapped netlist is written as a SPICE "
      "deck from the netlists that the values were written from (the extracted views of cells with a layout), its "
      "inputs are driven by ideal sources and ngspice solves its operating point at the corner. The ngspice total is the power of every supply and input source. The design total must lie "
      "within {:g}% of the ngspice total.\n\n",
      commit, fs::proximate(options.out / "lib", options.root).string(), bound_pct);
  md += "The written-state sum adds, per instance, the written value of the state that omleak's own logic evaluation "
        "gives, and must equal OpenSTA's total. Per instance, ngspice counts only the instance's own VPWR and VPB "
        "sources, so the power that a cell draws through its inputs from the cell that drives them is counted at the "
        "driver. The worst instance is the one whose OpenSTA and ngspice values differ most in watts. The net level is "
        "the largest distance of a net from the rail of its logic level.\n\n";
  md += "| design | corner | vector | instances | OpenSTA pW | written-state sum pW | ngspice pW | error | worst instance (OpenSTA / ngspice pW) | net level mV |\n";
  md += "|---|---|---|---|---|---|---|---|---|---|\n";
  size_t misses = 0, disagreements = 0;
  double worst_error = 0;
  std::string worst_where;
  std::string tsv = "design\tcorner\tvector\tsta_w\tsum_w\tngspice_w\terror_pct\n";
  for (const auto& run : runs)
    for (size_t v = 0; v < run.vectors.size(); ++v) {
      double sta = run.sta[v].total_w, sum = run.logic[v].total_w, direct = run.spice_w[v];
      double error = error_pct(sta, direct);
      bool agree = sums_agree(sta, sum);
      bool pass = within_bound(error, bound_pct);
      if (!agree) ++disagreements;
      if (!pass) ++misses;
      if (std::fabs(error) >= std::fabs(worst_error)) {
        worst_error = error;
        worst_where = fmt::format("{} at {}, vector {}", run.design->name, run.corner->name, run.vectors[v].name);
      }
      std::vector<double> sta_instances;
      for (const auto& instance : run.netlist.instances) sta_instances.push_back(run.sta[v].instances_w.at(instance.name));
      size_t worst = largest_gap(sta_instances, run.spice_instances_w[v]);
      const Instance& instance = run.netlist.instances[worst];
      md += fmt::format("| {} | {} | {} | {} | {} | {}{} | {} | {:+.2f}%{} | {} {} ({} / {}) | {:.3g} ({}) |\n", run.design->name,
                        run.corner->name, run.vectors[v].name, run.netlist.instances.size(), pw(sta), pw(sum),
                        agree ? "" : " (differs)", pw(direct), error, pass ? "" : " MISS",
                        instance.name, instance.cell, pw(run.sta[v].instances_w.at(instance.name)),
                        pw(run.spice_instances_w[v][worst]), run.worst_level_v[v] * 1e3, run.worst_level_net[v]);
      tsv += fmt::format("{}\t{}\t{}\t{:.9e}\t{:.9e}\t{:.9e}\t{:.6f}\n", run.design->name, run.corner->name,
                         run.vectors[v].name, sta, sum, direct, error);
    }
  md += fmt::format("\nThe worst design error is {:+.2f}% ({}), against a bound of {:g}%.\n", worst_error, worst_where, bound_pct);
  fs::create_directories(options.report.parent_path());
  write_atomic(options.report, md);
  write_atomic(options.out / "design" / "totals.tsv", tsv);

  std::cerr << fmt::format("design: worst error {:+.2f}% ({}); {} misses, {} disagreements with the written-state sum; "
                           "report {}\n",
                           worst_error, worst_where, misses, disagreements, options.report.string());
  return misses || disagreements ? 1 : 0;
}

}  // namespace omleak
