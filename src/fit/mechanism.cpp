// Mechanism surrogate
#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <memory>
#include <string>
#include <utility>
#include <vector>

#include <Eigen/Dense>

#include "fit/forms.h"
#include "fit/units.h"
#include "util/error.h"

namespace omleak {

namespace {

constexpr double boltzmann_ev = 8.617333262e-5;   // eV/K
constexpr double reference_kelvin = 300.0;
constexpr double infinity = std::numeric_limits<double>::infinity();

// Parameter slots, each term's level first
enum Slot {
  gidl_level, gidl_power, gidl_field,
  sub_level, sub_energy, sub_dibl,
  junction_level, junction_energy, junction_power,
  floor_level,
  slot_count
};

enum Term { gidl, subthreshold, junction, conductance, term_count };

constexpr std::array<int, term_count> term_first = {gidl_level, sub_level, junction_level, floor_level};
constexpr std::array<int, term_count> term_size = {3, 3, 3, 1};

using Parameters = std::array<double, slot_count>;
using Active = std::array<bool, term_count>;

// Held parameters keep these values, and every start begins from them
constexpr Parameters defaults = {0, 1.0, 3.0, 0, 0.55, 0.05, 0, 0.9, 0.5, 0};

constexpr std::array<double, 3> start_sub_energies = {0.3, 0.55, 0.9};
constexpr std::array<double, 3> start_junction_energies = {0.55, 0.9, 1.2};
constexpr int max_iterations = 300;
constexpr double anchor = 1e-4;   // per eV, per V or per unit exponent


// Features of one point: slot multipliers and each term's fixed offset
struct Features {
  Parameters factor{};
  std::array<double, term_count> offset{};
  double log_vdd = 0;
};

Features features_at(double kelvin, double vdd, double reference_vdd) {
  const double inverse_kt = 1.0 / (boltzmann_ev * kelvin);
  const double activation = -(inverse_kt - 1.0 / (boltzmann_ev * reference_kelvin));
  const double log_ratio_v = std::log(vdd / reference_vdd);
  const double log_ratio_t = std::log(kelvin / reference_kelvin);

  Features features;
  features.log_vdd = std::log(vdd);
  features.factor = {1, log_ratio_v, -(1.0 / vdd - 1.0 / reference_vdd),
                     1, activation, (vdd - reference_vdd) * inverse_kt,
                     1, activation, log_ratio_v,
                     1};
  features.offset = {0, 2 * log_ratio_t, 3 * log_ratio_t, features.log_vdd};
  return features;
}

// ln P, with the share of each term in weights when asked
double log_power(const Parameters& params, const Active& active, const Features& features,
                 std::array<double, term_count>* weights = nullptr) {
  std::array<double, term_count> exponent;
  double largest = -infinity;
  for (int term = 0; term < term_count; ++term) {
    exponent[term] = -infinity;
    if (!active[term]) continue;
    double sum = features.offset[term];

    // Skip zero coefficients so an overflowed feature cannot give 0 * inf
    for (int slot = term_first[term]; slot < term_first[term] + term_size[term]; ++slot)
      if (params[slot] != 0) sum += params[slot] * features.factor[slot];
    exponent[term] = sum;
    largest = std::max(largest, sum);
  }
  if (weights) weights->fill(0);
  if (!std::isfinite(largest)) return largest;

  // Sum the terms in log space
  double total = 0;
  for (int term = 0; term < term_count; ++term)
    if (active[term]) total += std::exp(exponent[term] - largest);
  if (weights)
    for (int term = 0; term < term_count; ++term)
      if (active[term]) (*weights)[term] = std::exp(exponent[term] - largest) / total;
  return features.log_vdd + largest + std::log(total);
}

class MechanismModel : public StateModel {
 public:
  MechanismModel(std::string label, double reference_vdd, const Parameters& params, const Active& active)
      : label_(std::move(label)), reference_vdd_(reference_vdd), params_(params), active_(active) {}

  double predict(double temp, double vdd) const override {
    if (!std::isfinite(temp) || !std::isfinite(vdd) || temp <= -kelvin_offset || vdd <= 0)
      throw Error(label_ + ": mechanism surrogate cannot predict at " + fit_number(temp) + " C, " +
                  fit_number(vdd) + " V");
    const double value = log_power(params_, active_, features_at(temp + kelvin_offset, vdd, reference_vdd_));

    // Cap the logarithm so a steep term extrapolated far out stays finite
    if (std::isnan(value)) throw Error(label_ + ": mechanism surrogate is undefined at " + fit_number(temp) +
                                       " C, " + fit_number(vdd) + " V");
    return std::exp(std::min(value, std::log(std::numeric_limits<double>::max())));
  }

 private:
  std::string label_;
  double reference_vdd_;
  Parameters params_;
  Active active_;
};

struct Problem {
  std::vector<Features> points;
  Eigen::VectorXd log_data;
  Active active{};
  std::vector<int> free;          // slots that the fit may move
};

bool is_level(int slot) {
  return slot == gidl_level || slot == sub_level || slot == junction_level || slot == floor_level;
}

// Half the sum of squared log errors, with the Jacobian over the free slots when asked. A
// weak anchor row ties each shape parameter to its default, so a term that carries no
// weight cannot drift to an absurd energy and blow up outside the grid.
double evaluate(const Problem& problem, const Parameters& params, Eigen::VectorXd& residual,
                Eigen::MatrixXd* jacobian) {
  const Eigen::Index count = static_cast<Eigen::Index>(problem.points.size());
  const Eigen::Index columns = static_cast<Eigen::Index>(problem.free.size());
  residual.setZero(count + columns);
  if (jacobian) jacobian->setZero(count + columns, columns);
  std::array<double, term_count> weights;
  for (Eigen::Index i = 0; i < count; ++i) {
    const Features& features = problem.points[static_cast<std::size_t>(i)];
    residual(i) = log_power(params, problem.active, features, &weights) - problem.log_data(i);
    if (!jacobian) continue;
    for (Eigen::Index c = 0; c < columns; ++c) {
      const int slot = problem.free[static_cast<std::size_t>(c)];
      int term = term_count - 1;
      while (term_first[term] > slot) --term;
      (*jacobian)(i, c) = weights[term] * features.factor[slot];
    }
  }

  // Anchor the shapes
  for (Eigen::Index c = 0; c < columns; ++c) {
    const int slot = problem.free[static_cast<std::size_t>(c)];
    if (is_level(slot)) continue;
    residual(count + c) = anchor * (params[slot] - defaults[slot]);
    if (jacobian) (*jacobian)(count + c, c) = anchor;
  }
  const double cost = 0.5 * residual.squaredNorm();
  return std::isfinite(cost) ? cost : infinity;
}

// Set each active term's level from a non-negative least-squares fit in linear power,
// trying every subset of terms because there are only four
void seed_levels(const Problem& problem, Parameters& params) {
  std::vector<int> terms;
  for (int term = 0; term < term_count; ++term)
    if (problem.active[term]) terms.push_back(term);
  const Eigen::Index count = problem.log_data.size();
  const Eigen::Index columns = static_cast<Eigen::Index>(terms.size());

  // Scale each column to a largest ratio of one
  Eigen::MatrixXd ratio(count, columns);
  std::vector<double> scale(terms.size());
  for (Eigen::Index c = 0; c < columns; ++c) {
    const int term = terms[static_cast<std::size_t>(c)];
    Active alone{};
    alone[term] = true;
    Parameters unit = params;
    unit[term_first[term]] = 0;
    for (Eigen::Index i = 0; i < count; ++i)
      ratio(i, c) = log_power(unit, alone, problem.points[static_cast<std::size_t>(i)]) - problem.log_data(i);
    scale[static_cast<std::size_t>(c)] = ratio.col(c).maxCoeff();
    ratio.col(c) = (ratio.col(c).array() - scale[static_cast<std::size_t>(c)]).exp().matrix();
  }

  // Keep the best subset whose amounts are all positive
  const Eigen::VectorXd target = Eigen::VectorXd::Ones(count);
  double best_error = infinity;
  std::vector<double> best_amounts(terms.size(), 0.0);
  for (unsigned mask = 1; mask < (1u << columns); ++mask) {
    std::vector<Eigen::Index> chosen;
    for (Eigen::Index c = 0; c < columns; ++c)
      if (mask & (1u << c)) chosen.push_back(c);
    Eigen::MatrixXd subset(count, static_cast<Eigen::Index>(chosen.size()));
    for (std::size_t k = 0; k < chosen.size(); ++k)
      subset.col(static_cast<Eigen::Index>(k)) = ratio.col(chosen[k]);
    const Eigen::VectorXd amounts = subset.colPivHouseholderQr().solve(target);
    if (!amounts.allFinite() || amounts.minCoeff() <= 0) continue;
    const double error = (subset * amounts - target).squaredNorm();
    if (!(error < best_error)) continue;
    best_error = error;
    std::fill(best_amounts.begin(), best_amounts.end(), 0.0);
    for (std::size_t k = 0; k < chosen.size(); ++k)
      best_amounts[static_cast<std::size_t>(chosen[k])] = amounts(static_cast<Eigen::Index>(k));
  }

  // Leave an unused term at 1e-4 of the data, small enough to do no harm and large enough to grow
  for (std::size_t c = 0; c < terms.size(); ++c) {
    const double amount = best_amounts[c] > 0 ? best_amounts[c] : 1e-4;
    params[term_first[terms[c]]] = std::log(amount) - scale[c];
  }
}

// Levenberg-Marquardt with Nielsen's damping update and MINPACK's running column scale
double levenberg_marquardt(const Problem& problem, Parameters& params) {
  Eigen::VectorXd residual, trial_residual;
  Eigen::MatrixXd jacobian, trial_jacobian;
  double cost = evaluate(problem, params, residual, &jacobian);
  if (!std::isfinite(cost)) return infinity;

  const Eigen::Index columns = static_cast<Eigen::Index>(problem.free.size());
  Eigen::VectorXd scale = Eigen::VectorXd::Zero(columns);
  double damping = 1e-3, growth = 2;
  for (int iteration = 0; iteration < max_iterations; ++iteration) {
    const Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
    const Eigen::VectorXd gradient = jacobian.transpose() * residual;
    if (gradient.lpNorm<Eigen::Infinity>() <= 1e-14 || cost <= 1e-30) break;
    scale = scale.cwiseMax(normal.diagonal());

    // Give a column that never carried weight a unit scale to keep the system regular
    Eigen::VectorXd diagonal = scale;
    for (Eigen::Index c = 0; c < columns; ++c)
      if (!(diagonal(c) > 0)) diagonal(c) = 1;

    // Solve the damped step
    Eigen::MatrixXd system = normal;
    system.diagonal() += damping * diagonal;
    const Eigen::VectorXd step = system.ldlt().solve(-gradient);
    Parameters trial = params;
    double step_norm = 0, param_norm = 0;
    for (Eigen::Index c = 0; c < columns; ++c) {
      const int slot = problem.free[static_cast<std::size_t>(c)];
      trial[slot] += step(c);
      step_norm += step(c) * step(c);
      param_norm += params[slot] * params[slot];
    }
    const double trial_cost =
        step.allFinite() ? evaluate(problem, trial, trial_residual, &trial_jacobian) : infinity;

    // Accept a step that lowers the cost, and rate it against the linear model
    const double predicted = 0.5 * step.dot(damping * diagonal.cwiseProduct(step) - gradient);
    if (trial_cost < cost && predicted > 0) {
      const double decrease = cost - trial_cost;
      const double rho = decrease / predicted;
      params = trial;
      cost = trial_cost;
      residual.swap(trial_residual);
      jacobian.swap(trial_jacobian);
      damping *= std::max(1.0 / 3.0, 1.0 - std::pow(2 * rho - 1, 3));
      growth = 2;
      if (std::sqrt(step_norm) <= 1e-12 * (std::sqrt(param_norm) + 1e-12) || decrease <= 1e-14 * cost) break;
    } else {
      damping *= growth;
      growth *= 2;
      if (damping > 1e16) break;
    }
  }
  return cost;
}

}  // namespace

std::unique_ptr<StateModel> fit_mechanism(const SampleGrid& grid, const std::vector<double>& power_w,
                                          const std::string& label) {
  const std::size_t temps = grid.temps.size(), vdds = grid.vdds.size();

  // Check the grid and the table
  if (temps == 0 || vdds == 0)
    throw Error(label + ": the grid has " + std::to_string(temps) + " temperatures and " +
                std::to_string(vdds) + " voltages");
  if (power_w.size() != temps * vdds)
    throw Error(label + ": " + std::to_string(power_w.size()) + " powers for a grid of " +
                std::to_string(temps * vdds) + " points");
  for (std::size_t i = 0; i < temps; ++i)
    if (!std::isfinite(grid.temps[i]) || grid.temps[i] <= -kelvin_offset ||
        (i > 0 && grid.temps[i] <= grid.temps[i - 1]))
      throw Error(label + ": sample temperature " + fit_number(grid.temps[i]) +
                  " C is out of order or not above absolute zero");
  for (std::size_t j = 0; j < vdds; ++j)
    if (!std::isfinite(grid.vdds[j]) || grid.vdds[j] <= 0 || (j > 0 && grid.vdds[j] <= grid.vdds[j - 1]))
      throw Error(label + ": sample voltage " + fit_number(grid.vdds[j]) + " V is out of order or not positive");
  for (std::size_t k = 0; k < power_w.size(); ++k)
    if (!std::isfinite(power_w[k]) || power_w[k] <= 0)
      throw Error(label + ": power " + fit_number(power_w[k]) + " W at " + fit_number(grid.temps[k / vdds]) + " C, " +
                  fit_number(grid.vdds[k % vdds]) + " V is not finite and positive");

  // Centre the voltage terms on the middle of the sampled range
  const double reference_vdd = 0.5 * (grid.vdds.front() + grid.vdds.back());
  Problem problem;
  problem.log_data.resize(static_cast<Eigen::Index>(power_w.size()));
  for (std::size_t k = 0; k < power_w.size(); ++k) {
    const double kelvin = grid.temps[k / vdds] + kelvin_offset;
    problem.points.push_back(features_at(kelvin, grid.vdds[k % vdds], reference_vdd));
    problem.log_data(static_cast<Eigen::Index>(k)) = std::log(power_w[k]);
  }

  // Drop what a single voltage or a single temperature cannot determine. With one voltage
  // the GIDL term is flat in T like the floor, and with one temperature the GIDL power law
  // already spans the junction and the floor.
  problem.active.fill(true);
  std::array<bool, slot_count> held{};
  if (vdds == 1) {
    problem.active[gidl] = false;
    held[sub_dibl] = held[junction_power] = true;
  }
  if (temps == 1) {
    problem.active[junction] = problem.active[conductance] = false;
    held[sub_energy] = true;
  }
  for (int term = 0; term < term_count; ++term)
    if (problem.active[term])
      for (int slot = term_first[term]; slot < term_first[term] + term_size[term]; ++slot)
        if (!held[slot]) problem.free.push_back(slot);
  if (power_w.size() < problem.free.size())
    throw Error(label + ": " + std::to_string(power_w.size()) + " samples cannot fix " +
                std::to_string(problem.free.size()) + " mechanism parameters");

  // Build the starts, skipping repeats where an energy is held
  std::vector<Parameters> starts;
  for (double sub_start : start_sub_energies)
    for (double junction_start : start_junction_energies) {
      Parameters start = defaults;
      if (!held[sub_energy]) start[sub_energy] = sub_start;
      if (problem.active[junction]) start[junction_energy] = junction_start;
      if (std::find(starts.begin(), starts.end(), start) == starts.end()) starts.push_back(start);
    }

  // Fit from every start and keep the lowest cost, the earlier on a tie
  Parameters best{};
  double best_cost = infinity;
  for (Parameters params : starts) {
    seed_levels(problem, params);
    const double cost = levenberg_marquardt(problem, params);
    if (cost < best_cost) {
      best_cost = cost;
      best = params;
    }
  }
  if (!std::isfinite(best_cost)) throw Error(label + ": the mechanism fit found no finite start");
  return std::make_unique<MechanismModel>(label, reference_vdd, best, problem.active);
}

}  // namespace omleak
