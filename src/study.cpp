// Surrogate study
#include "study.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "section.h"
#include "util/error.h"
#include "util/files.h"
#include "util/process.h"

namespace omleak {

namespace {

struct Budget {
  std::string name;
  int temperatures = 9;
  int voltages = 3;
  double voltage_step = 0.25;
  std::string checks = "edges";
  int refine_limit = 3;
};

// Sample budgets from a few temperatures to the first landing's grid
std::vector<Budget> budgets(const SamplePlan& plan) {
  return {
      {"6 T, edges", 6, plan.voltages, plan.voltage_step, "edges", plan.refine_limit},
      {"7 T, edges", 7, plan.voltages, plan.voltage_step, "edges", plan.refine_limit},
      {"7 T, 0.35 V step, edges", 7, plan.voltages, 0.35, "edges", plan.refine_limit},
      {"7 T, lean", 7, plan.voltages, plan.voltage_step, "lean", plan.refine_limit},
      {"9 T, edges", 9, plan.voltages, plan.voltage_step, "edges", plan.refine_limit},
      {"9 T, lean", 9, plan.voltages, plan.voltage_step, "lean", plan.refine_limit},
      {"9 T, lines", 9, plan.voltages, plan.voltage_step, "lines", plan.refine_limit},
      {"12 x 6, every midpoint", 12, 6, 0.0, "all", 0},
  };
}

struct Trial {
  const Budget* budget = nullptr;
  Form form = Form::split;
  const Setup* setup = nullptr;
  SectionRun run;
  std::string failure;
  std::map<std::string, StudyScore> cells;     // by cell
  StudyScore section;
};

// Reference voltages: a 50 mV grid over the sampled span and every listed voltage
std::vector<double> reference_vdds(const SampleGrid& grid, const std::vector<Corner>& corners) {
  std::set<double> vdds;
  double low = grid.vdds.front(), high = grid.vdds.back();
  for (int k = 0;; ++k) {
    double vdd = std::round((low + 0.05 * k) * 1e6) / 1e6;
    if (vdd > high + 1e-9) break;
    vdds.insert(vdd);
  }
  vdds.insert(high);
  for (const auto& corner : corners) vdds.insert(corner.vdd);
  return {vdds.begin(), vdds.end()};
}

std::vector<Point> reference_points(const SampleGrid& grid, const std::vector<Corner>& corners) {
  std::vector<Point> points;
  std::vector<double> temps;
  for (int temp = -40; temp <= 125; temp += 5) temps.push_back(temp);
  temps.push_back(135);
  temps.push_back(150);
  for (double temp : temps)
    for (double vdd : reference_vdds(grid, corners)) points.push_back({temp, vdd, PointKind::reference, 0});
  return points;
}

// Hold a trial's models against every reference point it never simulated
void score(const Setup& setup, Trial& trial, const SectionRun& reference, double temp_high) {
  const SectionRun& run = trial.run;
  double vdd_low = run.grid.vdds.front(), vdd_high = run.grid.vdds.back();
  for (const auto& cell : setup.cells) {
    StudyScore& cell_score = trial.cells[cell.spec.name];
    const auto& models = run.models.at(cell.spec.name);

    // Tell the noise pin of each state from the whole reference line
    std::vector<SideChoice> sides;
    for (const auto& state : cell.states) {
      std::vector<Reading> line;
      for (size_t k = 0; k < reference.spec.points.size(); ++k)
        line.push_back(reading_of(result_at(reference, cell.spec.name, state.index, k)));
      sides.push_back(choose_side(line));
    }
    for (size_t k = 0; k < reference.spec.points.size(); ++k) {
      const Point& point = reference.spec.points[k];
      if (point.vdd < vdd_low - 1e-9 || point.vdd > vdd_high + 1e-9) continue;
      if (run.point_of.count({point.temp, point.vdd})) continue;
      for (const auto& state : cell.states) {
        double direct = result_at(reference, cell.spec.name, state.index, k).power_w;
        double predicted = models[state.index]->predict(point.temp, point.vdd);
        double error = std::abs(predicted - direct);
        double pct = 100.0 * error / direct;
        if (point.temp > temp_high) {
          if (point.temp == 150) cell_score.extrapolated_pct = std::max(cell_score.extrapolated_pct, pct);
          for (const auto& corner : run.served)
            if (corner.temp == point.temp && std::abs(corner.vdd - point.vdd) < 1e-9)
              cell_score.corner_pct[corner.name] = std::max(cell_score.corner_pct[corner.name], pct);
          continue;
        }
        double ratio = error / setup.bounds.allowed(class_cell(cell.spec), direct);
        double clean = clean_power(sides[state.index], reading_of(result_at(reference, cell.spec.name, state.index, k)));
        cell_score.clean_ratio =
            std::max(cell_score.clean_ratio, std::abs(predicted - clean) / setup.bounds.allowed(class_cell(cell.spec), clean));
        cell_score.errors_pct.push_back(pct);
        cell_score.worst_pct = std::max(cell_score.worst_pct, pct);
        if (ratio > cell_score.worst_ratio) {
          cell_score.worst_ratio = ratio;
          cell_score.worst_state = fmt::format("{} `{}` at {} C, {} V", cell.spec.name, state.when,
                                               number(point.temp), number(point.vdd));
        }
      }
    }
    trial.section.add(cell_score);
  }
}

std::string ratio_text(const Trial& trial, const StudyScore& score) {
  if (!trial.failure.empty()) return "failed";
  return fmt::format("{:.2f}", score.worst_ratio);
}

}  // namespace

double StudyScore::median_pct() const {
  if (errors_pct.empty()) return 0;
  std::vector<double> sorted = errors_pct;
  std::sort(sorted.begin(), sorted.end());
  size_t middle = sorted.size() / 2;
  return sorted.size() % 2 ? sorted[middle] : 0.5 * (sorted[middle - 1] + sorted[middle]);
}

void StudyScore::add(const StudyScore& other) {
  clean_ratio = std::max(clean_ratio, other.clean_ratio);
  if (other.worst_ratio > worst_ratio) {
    worst_ratio = other.worst_ratio;
    worst_state = other.worst_state;
  }
  worst_pct = std::max(worst_pct, other.worst_pct);
  errors_pct.insert(errors_pct.end(), other.errors_pct.begin(), other.errors_pct.end());
  extrapolated_pct = std::max(extrapolated_pct, other.extrapolated_pct);
  for (const auto& [corner, pct] : other.corner_pct) corner_pct[corner] = std::max(corner_pct[corner], pct);
}

int cheapest_plan(const std::vector<PlanCost>& plans) {
  int best = -1;
  for (size_t i = 0; i < plans.size(); ++i) {
    const PlanCost& plan = plans[i];
    if (!std::isfinite(plan.worst_ratio) || plan.worst_ratio < 0)
      throw Error("study: plan " + plan.name + " has no finite worst ratio");
    if (!plan.complete || plan.worst_ratio > 1.0) continue;
    if (best < 0 || plan.points < plans[best].points) best = static_cast<int>(i);
  }
  return best;
}

int run_study(const StudyOptions& options) {
  CharacteriseOptions base =
      setup_options(options.root, options.config, options.bounds, options.out, options.models, options.workers);
  base.sections = options.sections;
  const std::string commit = source_commit(options.root);

  // Keep the forms and budgets asked for, before any extraction or simulation
  std::vector<Budget> budget_list = budgets(load_config(options.config, options.root).plan);
  std::vector<Form> forms = {Form::spline, Form::split, Form::mechanism, Form::lowrank};
  if (!options.forms.empty()) {
    std::vector<Form> chosen;
    for (const auto& name : options.forms) chosen.push_back(parse_form(name));
    forms = chosen;
  }
  if (!options.budgets.empty()) {
    std::vector<Budget> chosen;
    for (const auto& name : options.budgets) {
      auto found = std::find_if(budget_list.begin(), budget_list.end(),
                                [&](const Budget& budget) { return budget.name == name; });
      if (found == budget_list.end()) {
        std::string known;
        for (const auto& budget : budget_list) known += (known.empty() ? "\"" : ", \"") + budget.name + "\"";
        throw Error("study: no budget \"" + name + "\"; the budgets are " + known);
      }
      chosen.push_back(*found);
    }
    budget_list = chosen;
  }

  Setup setup = load_job(base, true);
  require_simulator(setup.config);

  // Study each section in one part, because the trials compare forms and budgets, not parts
  setup.config.plan.part_transistors = std::numeric_limits<int>::max();

  // Plan the reference sweeps on the default plan's span
  std::vector<SectionRun> plans = plan_runs(setup);
  std::vector<SectionRun> references;
  for (const auto& plan : plans) {
    if (!plan.own) continue;
    SectionRun reference;
    reference.section = plan.section;
    reference.own = false;
    reference.served = plan.served;
    reference.spec = make_spec(setup, *plan.section, "reference-" + plan.section->name);
    reference.folder = options.out / "reference" / plan.section->name;
    add_points(reference, reference_points(plan.grid, plan.served));
    references.push_back(std::move(reference));
  }
  if (references.empty()) throw Error(setup.config.file.string() + ": no section with its own surrogate to study");

  // Plan one trial per form, budget and section, each with its own setup

  std::deque<Setup> setups;
  std::deque<Trial> trials;
  std::vector<std::string> not_run;
  std::map<std::pair<const Budget*, Form>, bool> failed;
  for (const auto& budget : budget_list)
    for (Form form : forms)
      for (const auto& reference : references) {
        Setup variant = setup;
        variant.built.assign(1, reference.section);
        variant.corners.clear();
        for (const auto& corner : setup.corners)
          if (corner.section == reference.section->name) variant.corners.push_back(corner);
        variant.config.plan.temperatures = budget.temperatures;
        variant.config.plan.voltages = budget.voltages;
        variant.config.plan.voltage_step = budget.voltage_step;
        variant.config.plan.checks = budget.checks;
        variant.config.plan.refine_limit = budget.refine_limit;
        variant.fit.form = form;
        setups.push_back(std::move(variant));
        Setup& own = setups.back();
        std::vector<SectionRun> planned;
        try {
          planned = plan_runs(own);
        } catch (const Error& error) {
          not_run.push_back(fmt::format("`{}` at the budget {} on section {}: {}", form_name(form), budget.name,
                                        reference.section->name, error.what()));
          failed[{&budget, form}] = true;
          continue;
        }
        for (auto& run : planned) {
          if (!run.own) continue;
          Trial trial;
          trial.budget = &budget;
          trial.form = form;
          trial.setup = &own;
          trial.run = std::move(run);
          trial.run.spec.name = trial.run.section->name + " " + budget.name + " " + form_name(form);
          std::string folder = fmt::format("{}T{}V{:g}-{}-{}", budget.temperatures, budget.voltages,
                                           budget.voltage_step, budget.checks, form_name(form));
          trial.run.folder = options.out / "runs" / trial.run.section->name / folder;
          trials.push_back(std::move(trial));
        }
      }

  // Simulate the references, then every trial with its own refinement
  say(fmt::format("study: {} reference sweeps, {} trials", references.size(), trials.size()));
  run_parallel(references.size(), options.workers, [&](size_t i) { simulate_section(setup, references[i]); });
  run_parallel(trials.size(), options.workers, [&](size_t i) {
    Trial& trial = trials[i];
    try {
      simulate_section(*trial.setup, trial.run);
    } catch (const Error& error) {
      trial.failure = error.what();
      say("study: " + trial.run.spec.name + " failed: " + trial.failure);
      return;
    }
    for (const auto& reference : references)
      if (reference.section == trial.run.section) score(*trial.setup, trial, reference, setup.config.plan.temp_high);
  });

  // Sum each form and budget over the sections
  std::map<std::pair<const Budget*, Form>, StudyScore> totals;
  std::map<std::pair<const Budget*, Form>, size_t> points;
  for (const auto& trial : trials) {
    auto key = std::make_pair(trial.budget, trial.form);
    totals[key].add(trial.section);
    points[key] += trial.run.spec.points.size();
    failed[key] = failed[key] || !trial.failure.empty();
  }

  // Write the report
  size_t states = 0;
  for (const auto& cell : setup.cells) states += cell.states.size();
  std::ostringstream text;
  text << "# Surrogate study\n\n"
       << "Generated by `omleak study` at commit " << commit << ". Every figure below comes from this one run. "
       << "Each trial simulates its samples and checks in one ngspice session, refines by its checks, and is then "
          "held against a dense reference sweep of the same section that it never simulated: every 5 C from -40 C "
          "to 125 C at every 50 mV of the sampled span and at every listed voltage. A point's ratio is its error "
          "over the allowed error of the cell's class, and the gate is 1. The worst ratio compares with the "
          "reference's total as defined, which holds ngspice's round-off on a zero-biased bias pin (a few 0.1 fW). "
          "The clean ratio compares with the total read on the side of the cell whose bias pin carries a real "
          "current, and so shows the surrogate's own error. Errors at 135 C and 150 C lie outside the "
          "characterised range and are reported apart. They are extrapolations in a section whose samples end at "
          "125 C, and interpolations in one whose samples reach a listed corner at 150 C (tt). The budget "
          "`12 x 6, every midpoint` is the first landing's grid and check pattern, without refinement.\n\n";
  if (!options.forms.empty() || !options.budgets.empty()) {
    std::string names;
    for (Form form : forms) names += (names.empty() ? "`" : ", `") + std::string(form_name(form)) + "`";
    std::string budget_names;
    for (const auto& budget : budget_list) budget_names += (budget_names.empty() ? "`" : ", `") + budget.name + "`";
    text << "This run tried the forms " << names << " at the budgets " << budget_names
         << " only, as chosen with `--form` and `--budget`. The other forms and budgets were not run.\n\n";
  }
  text << "The last two columns give the largest difference between the defined total and the clean total over "
          "the reference points of each section, which is ngspice's round-off on a zero-biased bias pin, and the "
          "largest share of the allowed error that it takes by itself.\n\n"
       << "| section | reference points | states | largest bias-pin round-off fW | largest share of the allowed error |"
          "\n|---|---|---|---|---|\n";
  for (const auto& reference : references) {
    double largest = 0, share = 0;
    std::string where;
    for (const auto& cell : setup.cells)
      for (const auto& state : cell.states) {
        std::vector<Reading> line;
        for (size_t k = 0; k < reference.spec.points.size(); ++k)
          line.push_back(reading_of(result_at(reference, cell.spec.name, state.index, k)));
        SideChoice side = choose_side(line);
        for (size_t k = 0; k < line.size(); ++k) {
          double difference = std::abs(line[k].power_w - clean_power(side, line[k]));
          share = std::max(share, difference / setup.bounds.allowed(class_cell(cell.spec), line[k].power_w));
          if (difference > largest) {
            largest = difference;
            where = fmt::format("{} `{}` at {} C, {} V", cell.spec.name, state.when,
                                number(reference.spec.points[k].temp), number(reference.spec.points[k].vdd));
          }
        }
      }
    text << "| " << reference.section->name << " | " << reference.spec.points.size() << " | " << states << " | "
         << fmt::format("{:.3f} ({})", largest / femto, where) << " | " << fmt::format("{:.2f}", share) << " |\n";
  }

  text << "\n## Forms and budgets over every section\n\n"
       << "The operating points are the samples and checks of every section together, refinement included.\n\n"
       << "| form | budget | operating points | worst ratio | worst ratio, clean | worst error % | median error % | "
          "worst at 150 C % | tt_150C_1v80 % |\n|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& budget : budget_list)
    for (Form form : forms) {
      auto key = std::make_pair(&budget, form);
      if (!points.count(key)) continue;
      const StudyScore& total = totals[key];
      std::string corner = total.corner_pct.count("tt_150C_1v80")
                               ? fmt::format("{:.2f}", total.corner_pct.at("tt_150C_1v80"))
                               : "not studied";
      text << "| " << form_name(form) << " | " << budget.name << " | " << points[key] << " | "
           << fmt::format("{:.2f}{} | {:.2f}", total.worst_ratio, failed[key] ? " (not every section)" : "",
                          total.clean_ratio)
           << " | " << fmt::format("{:.2f} | {:.3f} | {:.2f}", total.worst_pct, total.median_pct(), total.extrapolated_pct)
           << " | " << corner << " |\n";
    }

  // Name the cheapest form and budget that meets the bound everywhere
  std::vector<PlanCost> costs;
  for (const auto& budget : budget_list)
    for (Form form : forms) {
      auto key = std::make_pair(&budget, form);
      if (!points.count(key)) continue;
      costs.push_back({fmt::format("`{}` form at the budget {}", form_name(form), budget.name), points[key],
                       totals[key].worst_ratio, !failed[key]});
    }
  int best = cheapest_plan(costs);
  if (best >= 0)
    text << "\nThe fewest operating points that meet the bound at every reference point of every section: "
         << costs[best].points << ", with the " << costs[best].name << ".\n";
  else
    text << "\nNo form and budget met the bound at every reference point of every section.\n";

  if (!not_run.empty()) {
    text << "\nThese trials could not be planned and were not run:\n\n";
    for (const auto& line : not_run) text << "- " << line << "\n";
  }

  text << "\n## Per section\n\n"
       << "| form | budget | section | operating points | refinement (T, VDD) | worst ratio | worst ratio, clean | "
          "worst error % | median error % | worst point |\n|---|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& trial : trials)
    text << "| " << form_name(trial.form) << " | " << trial.budget->name << " | " << trial.run.section->name << " | "
         << trial.run.spec.points.size() << " | " << trial.run.temps_added << ", " << trial.run.vdds_added << " | "
         << ratio_text(trial, trial.section) << " | "
         << (trial.failure.empty() ? fmt::format("{:.2f}", trial.section.clean_ratio) : "failed") << " | "
         << fmt::format("{:.2f} | {:.3f}", trial.section.worst_pct, trial.section.median_pct()) << " | "
         << (trial.failure.empty() ? trial.section.worst_state : trial.failure) << " |\n";

  text << "\n## Per cell\n\n"
       << "Worst and median error in % of every cell, against the defined total, for every trial.\n\n"
       << "| form | budget | section |";
  for (const auto& cell : setup.cells) text << " " << cell.spec.name << " |";
  text << "\n|---|---|---|";
  for (size_t c = 0; c < setup.cells.size(); ++c) text << "---|";
  text << "\n";
  for (const auto& trial : trials) {
    text << "| " << form_name(trial.form) << " | " << trial.budget->name << " | " << trial.run.section->name << " |";
    for (const auto& cell : setup.cells) {
      auto found = trial.cells.find(cell.spec.name);
      if (!trial.failure.empty() || found == trial.cells.end()) text << " failed |";
      else text << fmt::format(" {:.2f} / {:.3f} |", found->second.worst_pct, found->second.median_pct());
    }
    text << "\n";
  }

  text << "\n## Per cell at the default plan\n\n"
       << "The default plan is the configuration's: form `" << setup.config.plan.form << "`, "
       << setup.config.plan.temperatures << " temperatures.\n\n"
       << "| section | cell | worst ratio | worst ratio, clean | worst error % | median error % | worst at 150 C % |\n"
       << "|---|---|---|---|---|---|---|\n";
  for (const auto& trial : trials) {
    if (form_name(trial.form) != setup.config.plan.form || trial.budget->temperatures != setup.config.plan.temperatures ||
        trial.budget->checks != setup.config.plan.checks || trial.budget->voltage_step != setup.config.plan.voltage_step)
      continue;
    for (const auto& cell : setup.cells) {
      auto found = trial.cells.find(cell.spec.name);
      if (found == trial.cells.end()) continue;
      const StudyScore& score = found->second;
      text << "| " << trial.run.section->name << " | " << cell.spec.name << " | "
           << fmt::format("{:.2f} | {:.2f} | {:.2f} | {:.3f} | {:.2f}", score.worst_ratio, score.clean_ratio,
                          score.worst_pct, score.median_pct(), score.extrapolated_pct)
           << " |\n";
    }
  }
  write_atomic(options.report, text.str());
  say("study: report " + options.report.string());
  return 0;
}

}  // namespace omleak
