// Low-rank surrogate
#include <algorithm>
#include <cmath>
#include <memory>
#include <string>
#include <utility>

#include "fit/forms.h"
#include "fit/units.h"
#include "util/error.h"

namespace omleak {

namespace {

// Mean of ln P over a cell's states and the shared basis functions, in 1/T (K) and VDD
struct Basis {
  TensorSpline mean;
  std::vector<TensorSpline> functions;
};

class LowRankModel : public StateModel {
 public:
  LowRankModel(std::shared_ptr<const Basis> basis, std::vector<double> weights)
      : basis_(std::move(basis)), weights_(std::move(weights)) {}

  double predict(double temp, double vdd) const override {
    if (!std::isfinite(temp) || !std::isfinite(vdd) || temp <= -kelvin_offset)
      throw Error("surrogate: cannot predict at " + fit_number(temp) + " C, " + fit_number(vdd) + " V");
    const double inverse = 1.0 / (temp + kelvin_offset);
    double log_power = basis_->mean(inverse, vdd);
    for (std::size_t k = 0; k < weights_.size(); ++k)
      log_power += weights_[k] * basis_->functions[k](inverse, vdd);
    return std::exp(log_power);
  }

 private:
  std::shared_ptr<const Basis> basis_;
  std::vector<double> weights_;
};

// Spline one row of grid values, laid out as rows of rising 1/T
TensorSpline grid_spline(const std::vector<double>& inverse, const std::vector<double>& vdds,
                         const Eigen::RowVectorXd& values) {
  const Eigen::Index temps = static_cast<Eigen::Index>(inverse.size());
  const Eigen::Index columns = static_cast<Eigen::Index>(vdds.size());
  Eigen::MatrixXd table(temps, columns);
  for (Eigen::Index k = 0; k < temps; ++k)
    for (Eigen::Index j = 0; j < columns; ++j) table(k, j) = values(k * columns + j);
  return TensorSpline(inverse, vdds, std::move(table));
}

}  // namespace

std::vector<std::unique_ptr<StateModel>> fit_lowrank(const SampleGrid& grid,
                                                     const std::vector<std::vector<double>>& power_w,
                                                     const std::vector<std::string>& labels, int rank) {
  if (rank < 1) throw Error("lowrank: rank " + std::to_string(rank) + " must be at least 1");
  if (labels.size() != power_w.size())
    throw Error("lowrank: " + std::to_string(power_w.size()) + " power tables but " +
                std::to_string(labels.size()) + " labels");
  if (grid.temps.empty() || grid.vdds.empty())
    throw Error("lowrank: the grid has " + std::to_string(grid.temps.size()) + " temperatures and " +
                std::to_string(grid.vdds.size()) + " voltages");
  for (double temp : grid.temps)
    if (!std::isfinite(temp) || temp <= -kelvin_offset)
      throw Error("lowrank: sample temperature " + fit_number(temp) + " C is not above absolute zero");

  const std::size_t temps = grid.temps.size(), vdds = grid.vdds.size();
  const std::size_t points = temps * vdds;
  const Eigen::Index states = static_cast<Eigen::Index>(power_w.size());

  // Take ln P per state, in rows of rising 1/T
  Eigen::MatrixXd log_power(states, static_cast<Eigen::Index>(points));
  for (Eigen::Index s = 0; s < states; ++s) {
    const std::vector<double>& table = power_w[s];
    if (table.size() != points)
      throw Error(labels[s] + ": " + std::to_string(table.size()) + " powers for a grid of " +
                  std::to_string(points) + " points");
    for (std::size_t k = 0; k < temps; ++k) {
      const std::size_t i = temps - 1 - k;
      for (std::size_t j = 0; j < vdds; ++j) {
        const double value = table[i * vdds + j];
        if (!std::isfinite(value) || value <= 0)
          throw Error(labels[s] + ": power " + fit_number(value) + " W at " + fit_number(grid.temps[i]) + " C, " +
                      fit_number(grid.vdds[j]) + " V is not positive and finite");
        log_power(s, static_cast<Eigen::Index>(k * vdds + j)) = std::log(value);
      }
    }
  }
  if (states == 0) return {};

  std::vector<double> inverse(temps);
  for (std::size_t k = 0; k < temps; ++k) inverse[k] = 1.0 / (grid.temps[temps - 1 - k] + kelvin_offset);

  // Centre on the mean over states
  const Eigen::RowVectorXd mean = log_power.colwise().mean();
  const Eigen::MatrixXd centred = log_power.rowwise() - mean;

  // Keep the leading components. The centred rows sum to zero, so no more than one fewer
  // than the states carry any weight.
  const Eigen::Index kept =
      std::min<Eigen::Index>({static_cast<Eigen::Index>(rank), states - 1, static_cast<Eigen::Index>(points)});
  Eigen::MatrixXd directions(static_cast<Eigen::Index>(points), 0);
  if (kept > 0) {
    Eigen::JacobiSVD<Eigen::MatrixXd> svd(centred, Eigen::ComputeThinV);
    directions = svd.matrixV().leftCols(kept);
  }

  // Project each state onto the kept directions
  const Eigen::MatrixXd weights = centred * directions;

  // Spline the mean and each basis function over the grid
  auto basis = std::make_shared<Basis>();
  basis->mean = grid_spline(inverse, grid.vdds, mean);
  for (Eigen::Index k = 0; k < kept; ++k)
    basis->functions.push_back(grid_spline(inverse, grid.vdds, directions.col(k).transpose()));

  // Share the basis, with each state's own weights
  std::shared_ptr<const Basis> shared = std::move(basis);
  std::vector<std::unique_ptr<StateModel>> models;
  for (Eigen::Index s = 0; s < states; ++s) {
    std::vector<double> row(static_cast<std::size_t>(kept));
    for (Eigen::Index k = 0; k < kept; ++k) row[k] = weights(s, k);
    models.push_back(std::make_unique<LowRankModel>(shared, std::move(row)));
  }
  return models;
}

}  // namespace omleak
