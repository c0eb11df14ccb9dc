// Surrogate study
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace omleak {

struct StudyOptions {
  std::filesystem::path root, config, bounds;
  std::filesystem::path out;                 // build/study
  std::filesystem::path models;              // model copies, build/models
  std::filesystem::path report;              // doc/reports/surrogate.md
  std::vector<std::string> sections;         // empty: every section with its own surrogate
  std::vector<std::string> forms;            // empty: every form
  std::vector<std::string> budgets;          // budget names; empty: every budget
  int workers = 1;
};

// Errors of a surrogate against reference points it never simulated
struct StudyScore {
  double worst_ratio = 0;                      // error over the allowed error, against the defined total
  double clean_ratio = 0;                      // the same against the total read without a noise pin
  double worst_pct = 0;
  std::string worst_state;
  std::vector<double> errors_pct;
  double extrapolated_pct = 0;                 // worst at 150 C over the sampled voltages
  std::map<std::string, double> corner_pct;    // worst over states at each extrapolated listed corner

  double median_pct() const;                   // 0 with no error recorded
  void add(const StudyScore& other);           // worst of both, errors of both
};

struct PlanCost {
  std::string name;
  size_t points = 0;                           // samples and checks of every section
  double worst_ratio = 0;
  bool complete = true;                        // every section could be run
};

// The complete plan with the fewest points whose worst ratio is within the bound; -1 when
// none is. Throws on a ratio that is not finite.
int cheapest_plan(const std::vector<PlanCost>& plans);

// Run dense reference sweeps of every state on each section, then each surrogate form at
// each sample budget with its own checks and refinement, and compare them on the reference
// points that the form never simulated.
int run_study(const StudyOptions& options);

}  // namespace omleak
