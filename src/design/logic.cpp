// Logic levels and written states of a mapped design
#include "design/detail.h"
#include "util/error.h"

namespace omleak::design {

std::map<std::string, CellModel> cell_models(const std::map<std::string, calibrate::CellLeakage>& cells,
                                             double unit_w, const std::string& file) {
  std::map<std::string, CellModel> models;
  for (const auto& [name, cell] : cells) {
    CellModel model;
    model.inputs = cell.inputs;
    for (const auto& [pin, function] : cell.outputs) {
      if (function.empty()) fail_at(file, cell.line, "output " + pin + " of " + name + " has no function");
      model.outputs.push_back({pin, calibrate::truth_table(function, cell.inputs, file, cell.line)});
    }
    for (const auto& state : cell.states) {
      model.states.push_back(calibrate::truth_table(state.when, cell.inputs, file, state.line));
      model.values_w.push_back(state.value * unit_w);
    }
    models[name] = model;
  }
  return models;
}

LogicResult simulate(const Netlist& netlist, const std::map<std::string, CellModel>& models, const Vector& vector) {
  LogicResult result;
  auto level_of = [&](const std::string& net) {
    std::string node = resolve(netlist, net);
    if (node == "1'b0") return 0;
    if (node == "1'b1") return 1;
    auto found = result.levels.find(node);
    return found == result.levels.end() ? -1 : found->second;
  };
  for (const auto& [bit, level] : vector.levels) result.levels[resolve(netlist, bit)] = level;

  // Check every cell and find its input row
  std::vector<const CellModel*> model_of;
  for (const auto& instance : netlist.instances) {
    auto found = models.find(instance.cell);
    if (found == models.end())
      fail_at(netlist.file, instance.line, "cell " + instance.cell + " of instance " + instance.name + " is not in the library");
    model_of.push_back(&found->second);
  }
  auto net_of = [&](const Instance& instance, const std::string& pin) -> const std::string* {
    for (const auto& entry : instance.pins)
      if (entry.first == pin) return &entry.second;
    return nullptr;
  };

  // Evaluate instances until every output is known
  std::vector<long> row(netlist.instances.size(), -1);
  for (bool changed = true; changed;) {
    changed = false;
    for (size_t i = 0; i < netlist.instances.size(); ++i) {
      if (row[i] >= 0) continue;
      const Instance& instance = netlist.instances[i];
      const CellModel& model = *model_of[i];
      long r = 0;
      bool known = true;
      for (size_t p = 0; p < model.inputs.size(); ++p) {
        const std::string* net = net_of(instance, model.inputs[p]);
        if (!net)
          fail_at(netlist.file, instance.line, "input " + model.inputs[p] + " of instance " + instance.name + " is open");
        int level = level_of(*net);
        if (level < 0) {
          known = false;
          break;
        }
        r |= static_cast<long>(level) << p;
      }
      if (!known) continue;
      row[i] = r;
      changed = true;
      for (const auto& [pin, table] : model.outputs) {
        const std::string* net = net_of(instance, pin);
        if (!net) continue;
        std::string node = resolve(netlist, *net);
        int level = table[static_cast<size_t>(r)] ? 1 : 0;
        auto [entry, added] = result.levels.emplace(node, level);
        if (!added)
          fail_at(netlist.file, instance.line, "net " + node + " has a second driver, instance " + instance.name);
      }
    }
  }

  // Sum the written state of every instance
  for (size_t i = 0; i < netlist.instances.size(); ++i) {
    const Instance& instance = netlist.instances[i];
    if (row[i] < 0)
      fail_at(netlist.file, instance.line, "instance " + instance.name + " has an input that nothing drives, or a loop");
    const CellModel& model = *model_of[i];
    size_t state = model.states.size();
    for (size_t s = 0; s < model.states.size(); ++s)
      if (model.states[s][static_cast<size_t>(row[i])]) {
        if (state != model.states.size())
          fail_at(netlist.file, instance.line, "two states of " + instance.cell + " hold in instance " + instance.name);
        state = s;
      }
    if (state == model.states.size())
      fail_at(netlist.file, instance.line, "no state of " + instance.cell + " holds in instance " + instance.name);
    result.states.push_back(state);
    result.total_w += model.values_w[state];
  }
  return result;
}

}  // namespace omleak::design
