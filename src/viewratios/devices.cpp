// Leakage devices of each state, simulated alone
#include <algorithm>
#include <cctype>
#include <functional>
#include <iostream>
#include <set>

#include <fmt/format.h>

#include "util/error.h"
#include "util/files.h"
#include "util/process.h"
#include "util/spice.h"
#include "viewratios/detail.h"

namespace omleak::viewratios {

namespace {

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

int level_of(const std::map<std::string, int>& levels, const std::string& node) {
  auto found = levels.find(node);
  return found == levels.end() ? -1 : found->second;
}

}  // namespace

View read_view(const std::string& text, const std::string& file, const std::string& cell) {
  verify::Subckt subckt = verify::find_subckt(text, cell, file);

  // Blank capacitors and comments, keeping the line numbers
  std::vector<std::string> lines = split_lines(subckt.text);
  std::string kept;
  for (size_t i = 0; i < lines.size(); ++i) {
    int number = subckt.line + static_cast<int>(i);
    std::string line = lines[i];
    size_t comment = line.find('$');
    if (comment != std::string::npos) line = line.substr(0, comment);
    line = trim(line);
    char kind = line.empty() ? '*' : static_cast<char>(std::tolower(static_cast<unsigned char>(line[0])));
    if (kind == 'r')
      fail_at(file, number, "resistor " + split_ws(line)[0] + " in a DC view, where every resistor is shorted");
    if (kind == 'c') line = "*";
    kept += line + "\n";
  }

  View view;
  view.file = file;
  view.subckt = subckt.name;
  view.devices = calibrate::parse_devices(kept, file, subckt.line);
  return view;
}

std::map<std::string, int> known_levels(const std::vector<std::string>& inputs, const std::vector<int>& levels) {
  std::map<std::string, int> known = {{"vpwr", 1}, {"vpb", 1}, {"vgnd", 0}, {"vnb", 0}};
  for (size_t i = 0; i < inputs.size(); ++i) known[lower(inputs[i])] = levels.at(i);
  return known;
}

StateDevices leak_groups(const std::vector<calibrate::Device>& devices, const std::map<std::string, int>& known,
                         const std::string& file) {
  StateDevices state;
  for (const auto& [node, value] : known) state.levels[lower(node)] = value;
  auto on = [&](const calibrate::Device& device) {
    int gate = level_of(state.levels, device.gate);
    if (gate < 0) fail_at(file, device.line, device.name + " has its gate at no rail");
    return device.pfet ? gate == 0 : gate == 1;
  };

  // Spread levels through devices that are on until nothing changes
  for (bool changed = true; changed;) {
    changed = false;
    for (const auto& device : devices) {
      int drain = level_of(state.levels, device.drain);
      int source = level_of(state.levels, device.source);
      if (drain < 0 && source < 0) continue;
      if (level_of(state.levels, device.gate) < 0 || !on(device)) continue;
      if (drain >= 0 && source >= 0 && drain != source)
        fail_at(file, device.line, device.name + " is on between both rails");
      if (source < 0) state.levels[device.source] = drain;
      if (drain < 0) state.levels[device.drain] = source;
      changed = changed || drain < 0 || source < 0;
    }
  }
  for (const auto& device : devices) {
    on(device);
    if (level_of(state.levels, device.body) < 0) fail_at(file, device.line, device.name + " has its body at no rail");
  }

  // Join the devices that share a node at no rail
  std::vector<size_t> parent(devices.size());
  for (size_t i = 0; i < parent.size(); ++i) parent[i] = i;
  std::function<size_t(size_t)> root = [&](size_t i) { return parent[i] == i ? i : parent[i] = root(parent[i]); };
  std::map<std::string, size_t> first_on_node;
  for (size_t i = 0; i < devices.size(); ++i)
    for (const std::string* node : {&devices[i].drain, &devices[i].source}) {
      if (level_of(state.levels, *node) >= 0) continue;
      auto [entry, added] = first_on_node.emplace(*node, i);
      if (!added) parent[root(i)] = root(entry->second);
    }

  // Sort the devices into groups, in order of their first device
  std::map<size_t, Group> floating;
  for (size_t i = 0; i < devices.size(); ++i) {
    const calibrate::Device& device = devices[i];
    int drain = level_of(state.levels, device.drain);
    int source = level_of(state.levels, device.source);
    int body = level_of(state.levels, device.body);
    if (drain < 0 || source < 0) {
      floating[root(i)].devices.push_back(i);
      continue;
    }
    if (!on(device) && drain != source) state.groups.push_back({"channel", {i}});
    else if (drain == source && drain != body) state.groups.push_back({"junction", {i}});
  }

  // Keep a floating group that reaches both rails, or one rail away from a body
  for (auto& [first, group] : floating) {
    std::set<int> rails, bodies;
    for (size_t i : group.devices) {
      for (const std::string* node : {&devices[i].drain, &devices[i].source})
        if (level_of(state.levels, *node) >= 0) rails.insert(level_of(state.levels, *node));
      bodies.insert(level_of(state.levels, devices[i].body));
    }
    if (rails.size() == 2) group.role = "stack";
    else if (rails.size() == 1 && (bodies.size() == 2 || *bodies.begin() != *rails.begin())) group.role = "junction";
    else continue;
    state.groups.push_back(group);
  }
  std::sort(state.groups.begin(), state.groups.end(),
            [](const Group& a, const Group& b) { return a.devices.front() < b.devices.front(); });
  return state;
}

std::string group_text(const View& view, const Group& group) {
  std::string text;
  for (size_t i : group.devices) text += view.devices[i].name + " ";
  return text + group.role;
}

verify::Probe group_probe(size_t index, const std::string& label, const View& view, const StateDevices& state,
                          const Group& group) {
  verify::Probe probe;
  probe.cell = label;
  std::string high = fmt::format("h{}", index), low = fmt::format("l{}", index);
  std::map<std::string, std::string> inner;
  bool uses_high = false, uses_low = false;
  auto node = [&](const std::string& name) -> std::string {
    int level = level_of(state.levels, name);
    if (level == 1) {
      uses_high = true;
      return high;
    }
    if (level == 0) {
      uses_low = true;
      return low;
    }
    auto [entry, added] = inner.emplace(name, fmt::format("n{}_{}", index, inner.size()));
    return entry->second;
  };

  // Copy each device line with its nodes on the group's own sources
  probe.instance = fmt::format("* {} {}\n", label, group_text(view, group));
  for (size_t k = 0; k < group.devices.size(); ++k) {
    const calibrate::Device& device = view.devices[group.devices[k]];
    probe.instance += fmt::format("x{}_{} {} {} {} {} {} {}\n", index, k, node(device.drain), node(device.gate),
                                  node(device.source), node(device.body), device.model, device.parameters);
  }
  if (uses_high) {
    probe.instance += fmt::format("vh{} {} 0 DC {{vdd}}\n", index, high);
    probe.sources.push_back({fmt::format("vh{}", index), high, true});
  }
  if (uses_low) {
    probe.instance += fmt::format("vl{} {} 0 DC 0\n", index, low);
    probe.sources.push_back({fmt::format("vl{}", index), low, false});
  }
  return probe;
}

std::map<std::string, std::vector<double>> simulate_probes(const std::vector<verify::Probe>& probes,
                                                           const DeviceSetup& setup) {
  if (find_program(setup.ngspice).empty()) throw Error(setup.ngspice + " was not found on PATH");
  if (!fs::exists(setup.models)) fail_in(setup.models.string(), "model file not found");
  std::string deck_template = read_text(setup.deck_template);

  // Write one deck per section
  std::vector<Job> jobs;
  std::vector<fs::path> logs;
  for (const auto& section : setup.sections) {
    fs::path folder = setup.folder / section.name;
    fs::create_directories(folder);
    verify::DeckInput input{setup.models, section.lib_entry, {}, probes, section.corners, setup.gmin};
    verify::use_model_copy(input, (folder / "extraction.sp").string(), setup.copies);
    write_atomic(folder / "extraction.sp", verify::build_deck(deck_template, setup.deck_template.string(), input));
    logs.push_back(folder / "ngspice.log");
    jobs.push_back({"extraction " + section.name, ngspice_batch(setup.ngspice, "extraction.sp"), folder,
                    logs.back()});
  }

  // Run and read every section
  std::cerr << "view-ratios: simulating " << probes.size() << " device groups in " << jobs.size()
            << " ngspice runs\n";
  std::vector<JobResult> results = run_jobs(jobs, setup.workers);
  std::map<std::string, std::vector<double>> powers;
  for (size_t s = 0; s < jobs.size(); ++s) {
    if (!results[s].error.empty()) fail_in(logs[s].string(), "ngspice run of " + jobs[s].name + ": " + results[s].error);
    if (results[s].exit_code != 0)
      fail_in(logs[s].string(), fmt::format("{} exited with {}", jobs[s].name, results[s].exit_code));
    const SectionRun& section = setup.sections[s];
    std::vector<std::vector<double>> table =
        verify::read_log(read_text(logs[s]), logs[s].string(), section.corners, probes);
    for (size_t c = 0; c < section.corners.size(); ++c) powers[section.corners[c].name] = table[c];
  }
  return powers;
}

CellDevices cell_devices(const std::string& cell, const std::vector<std::string>& inputs, View record,
                         View extracted) {
  CellDevices devices;
  devices.cell = cell;
  devices.inputs = inputs;
  devices.states = cell_states(inputs);
  devices.record = std::move(record);
  devices.extracted = std::move(extracted);
  for (const State& state : devices.states) {
    std::map<std::string, int> known = known_levels(inputs, state.levels);
    devices.record_groups.push_back(leak_groups(devices.record.devices, known, devices.record.file));
    devices.extracted_groups.push_back(leak_groups(devices.extracted.devices, known, devices.extracted.file));
  }
  return devices;
}

std::vector<std::vector<std::map<std::string, DeviceSum>>> device_sums(const std::vector<CellDevices>& cells,
                                                                      const DeviceSetup& setup) {
  // One probe per group of either view
  struct Slot {
    size_t cell, state, group;
    bool extracted;
  };
  std::vector<verify::Probe> probes;
  std::vector<Slot> slots;
  for (size_t c = 0; c < cells.size(); ++c)
    for (size_t s = 0; s < cells[c].states.size(); ++s)
      for (bool extracted : {false, true}) {
        const View& view = extracted ? cells[c].extracted : cells[c].record;
        const StateDevices& state = extracted ? cells[c].extracted_groups[s] : cells[c].record_groups[s];
        for (size_t g = 0; g < state.groups.size(); ++g) {
          std::string label = fmt::format("{} {} {}", cells[c].cell, cells[c].states[s].when,
                                          extracted ? "extracted" : "record");
          probes.push_back(group_probe(probes.size(), label, view, state, state.groups[g]));
          slots.push_back({c, s, g, extracted});
        }
      }
  if (probes.empty()) throw Error("view-ratios: no state of any cell has a leaking device");

  std::map<std::string, std::vector<double>> powers = simulate_probes(probes, setup);

  // Sum each view's groups
  std::vector<std::vector<std::map<std::string, DeviceSum>>> sums(cells.size());
  for (size_t c = 0; c < cells.size(); ++c) sums[c].resize(cells[c].states.size());
  for (const auto& [corner, values] : powers)
    for (size_t c = 0; c < cells.size(); ++c)
      for (size_t s = 0; s < cells[c].states.size(); ++s) {
        DeviceSum& sum = sums[c][s][corner];
        sum.record_groups_w.assign(cells[c].record_groups[s].groups.size(), 0);
        sum.extracted_groups_w.assign(cells[c].extracted_groups[s].groups.size(), 0);
      }
  for (size_t p = 0; p < probes.size(); ++p) {
    const Slot& slot = slots[p];
    for (const auto& [corner, values] : powers) {
      DeviceSum& sum = sums[slot.cell][slot.state][corner];
      (slot.extracted ? sum.extracted_groups_w : sum.record_groups_w)[slot.group] = values[p];
      (slot.extracted ? sum.extracted_w : sum.record_w) += values[p];
    }
  }
  return sums;
}

}  // namespace omleak::viewratios
