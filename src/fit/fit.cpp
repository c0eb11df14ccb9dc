// Sample plan and surrogate
#include "fit/fit.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>
#include <string>
#include <utility>

#include "fit/units.h"
#include "util/error.h"

namespace omleak {

namespace {

constexpr double held_out_tolerance = 1e-9;
constexpr double range_tolerance = 1e-12;


double inverse_kelvin(double temp) { return 1.0 / (temp + kelvin_offset); }

double celsius_of_inverse(double inverse) { return 1.0 / inverse - kelvin_offset; }

// Check knot positions of a spline axis
void check_knots(const std::vector<double>& x, const std::string& what) {
  if (x.empty()) throw Error(what + ": no knots");
  for (std::size_t i = 0; i < x.size(); ++i) {
    if (!std::isfinite(x[i]))
      throw Error(what + ": knot " + std::to_string(i) + " is not finite");
    if (i > 0 && !(x[i] > x[i - 1]))
      throw Error(what + ": knots " + std::to_string(i - 1) + " and " + std::to_string(i) +
                  " are not strictly increasing (" + fit_number(x[i - 1]) + ", " +
                  fit_number(x[i]) + ")");
  }
}

// Second derivatives at the knots with not-a-knot ends (four knots or more)
Eigen::VectorXd not_a_knot_curvature(const std::vector<double>& x,
                                      const std::vector<double>& y) {
  const int n = static_cast<int>(x.size());
  std::vector<double> h(n - 1);
  for (int i = 0; i + 1 < n; ++i) h[i] = x[i + 1] - x[i];

  Eigen::MatrixXd system = Eigen::MatrixXd::Zero(n, n);
  Eigen::VectorXd rhs = Eigen::VectorXd::Zero(n);

  // Match third derivatives at the second knot
  system(0, 0) = -h[1];
  system(0, 1) = h[0] + h[1];
  system(0, 2) = -h[0];

  // Match slopes at the interior knots
  for (int i = 1; i + 1 < n; ++i) {
    system(i, i - 1) = h[i - 1];
    system(i, i) = 2 * (h[i - 1] + h[i]);
    system(i, i + 1) = h[i];
    rhs(i) = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1]);
  }

  // Match third derivatives at the second last knot
  system(n - 1, n - 3) = -h[n - 2];
  system(n - 1, n - 2) = h[n - 3] + h[n - 2];
  system(n - 1, n - 1) = -h[n - 3];

  return system.fullPivLu().solve(rhs);
}

}  // namespace

// Spline1D

Spline1D::Spline1D(std::vector<double> x, std::vector<double> y) {
  if (x.size() != y.size())
    throw Error("spline: " + std::to_string(x.size()) + " knots but " +
                std::to_string(y.size()) + " values");
  check_knots(x, "spline");
  for (std::size_t i = 0; i < y.size(); ++i)
    if (!std::isfinite(y[i]))
      throw Error("spline: value " + std::to_string(i) + " is not finite");

  const std::size_t n = x.size();
  a_ = y;
  b_.assign(n, 0.0);
  c_.assign(n, 0.0);
  d_.assign(n, 0.0);

  if (n == 2) {
    b_[0] = (y[1] - y[0]) / (x[1] - x[0]);
  } else if (n == 3) {
    // Expand the interpolating parabola about each knot
    const double slope01 = (y[1] - y[0]) / (x[1] - x[0]);
    const double slope12 = (y[2] - y[1]) / (x[2] - x[1]);
    const double curvature = (slope12 - slope01) / (x[2] - x[0]);
    for (std::size_t i = 0; i < 2; ++i) {
      b_[i] = slope01 + curvature * (2 * x[i] - x[0] - x[1]);
      c_[i] = curvature;
    }
  } else if (n >= 4) {
    const Eigen::VectorXd m = not_a_knot_curvature(x, y);
    for (std::size_t i = 0; i + 1 < n; ++i) {
      const double h = x[i + 1] - x[i];
      b_[i] = (y[i + 1] - y[i]) / h - h * (2 * m(i) + m(i + 1)) / 6;
      c_[i] = m(i) / 2;
      d_[i] = (m(i + 1) - m(i)) / (6 * h);
    }
  }

  // Store the end tangent at the last knot for extrapolation
  if (n >= 2) {
    const std::size_t last = n - 2;
    const double h = x[n - 1] - x[last];
    b_[n - 1] = b_[last] + 2 * c_[last] * h + 3 * d_[last] * h * h;
  }

  x_ = std::move(x);
}

double Spline1D::operator()(double x) const {
  if (x_.empty()) throw Error("spline: evaluated before it was built");

  // Continue along the first tangent below the knots
  if (x <= x_.front()) return a_.front() + b_.front() * (x - x_.front());

  const std::size_t i =
      std::upper_bound(x_.begin(), x_.end(), x) - x_.begin() - 1;
  const double t = x - x_[i];
  return a_[i] + t * (b_[i] + t * (c_[i] + t * d_[i]));
}

// TensorSpline

TensorSpline::TensorSpline(std::vector<double> x, std::vector<double> y, Eigen::MatrixXd z) {
  if (z.rows() != static_cast<Eigen::Index>(x.size()) ||
      z.cols() != static_cast<Eigen::Index>(y.size()))
    throw Error("tensor spline: table is " + std::to_string(z.rows()) + " by " +
                std::to_string(z.cols()) + " but the axes have " + std::to_string(x.size()) +
                " and " + std::to_string(y.size()) + " knots");
  check_knots(x, "tensor spline x axis");
  check_knots(y, "tensor spline y axis");

  // Fit one spline in y per x knot
  rows_.reserve(x.size());
  for (std::size_t i = 0; i < x.size(); ++i) {
    std::vector<double> values(y.size());
    for (std::size_t j = 0; j < y.size(); ++j) values[j] = z(i, j);
    rows_.emplace_back(y, std::move(values));
  }

  x_ = std::move(x);
  y_ = std::move(y);
}

double TensorSpline::operator()(double x, double y) const {
  if (rows_.empty()) throw Error("tensor spline: evaluated before it was built");

  // Evaluate each row at y and spline across the rows
  std::vector<double> column(rows_.size());
  for (std::size_t i = 0; i < rows_.size(); ++i) column[i] = rows_[i](y);
  return Spline1D(x_, std::move(column))(x);
}

// Sample plan

SampleGrid plan_samples(const SamplePlan& plan, const std::vector<Corner>& corners) {
  if (corners.empty()) throw Error("sample plan: no corners to serve");
  if (plan.temperatures < 2)
    throw Error("sample plan: " + std::to_string(plan.temperatures) +
                " temperatures, at least 2 are needed");
  if (plan.voltages < 1)
    throw Error("sample plan: " + std::to_string(plan.voltages) +
                " voltages, at least 1 is needed");
  if (!std::isfinite(plan.temp_low) || !std::isfinite(plan.temp_high) ||
      plan.temp_low <= -kelvin_offset || !(plan.temp_high > plan.temp_low))
    throw Error("sample plan: temperature range " + fit_number(plan.temp_low) + " C to " +
                fit_number(plan.temp_high) + " C is not a rising range above absolute zero");
  if (!std::isfinite(plan.voltage_step) || plan.voltage_step < 0)
    throw Error("sample plan: voltage step " + fit_number(plan.voltage_step) + " V must be zero or more");
  if (!std::isfinite(plan.vdd_margin) || plan.vdd_margin < 0)
    throw Error("sample plan: voltage margin " + fit_number(plan.vdd_margin) +
                " V must be zero or more");

  // Widen the characterised temperatures to every listed corner, so that no corner lies beyond the samples
  double temp_low = plan.temp_low;
  double temp_high = plan.temp_high;
  for (const Corner& corner : corners) {
    if (!std::isfinite(corner.temp) || corner.temp <= -kelvin_offset)
      throw Error("sample plan: corner " + corner.name + " has temperature " + fit_number(corner.temp) + " C");
    temp_low = std::min(temp_low, corner.temp);
    temp_high = std::max(temp_high, corner.temp);
  }

  // Find the listed voltage span
  double vdd_low = corners.front().vdd;
  double vdd_high = corners.front().vdd;
  for (const Corner& corner : corners) {
    if (!std::isfinite(corner.vdd) || corner.vdd <= 0)
      throw Error("sample plan: corner " + corner.name + " has voltage " +
                  fit_number(corner.vdd) + " V");
    vdd_low = std::min(vdd_low, corner.vdd);
    vdd_high = std::max(vdd_high, corner.vdd);
  }
  vdd_low -= plan.vdd_margin;
  vdd_high += plan.vdd_margin;
  if (vdd_low <= 0)
    throw Error("sample plan: lowest sample voltage " + fit_number(vdd_low) +
                " V is not above zero");
  if (plan.voltages >= 2 && !(vdd_high > vdd_low))
    throw Error("sample plan: " + std::to_string(plan.voltages) +
                " voltages requested but the sampled span is zero, so a margin above "
                "zero is needed");

  SampleGrid grid;

  // Space temperatures evenly in 1/T
  const int temp_count = plan.temperatures;
  const double inverse_low = inverse_kelvin(temp_low);
  const double inverse_high = inverse_kelvin(temp_high);
  grid.temps.resize(temp_count);
  for (int i = 0; i < temp_count; ++i) {
    const double inverse = inverse_low + (inverse_high - inverse_low) * i / (temp_count - 1);
    grid.temps[i] = celsius_of_inverse(inverse);
  }

  // Pin the ends to the exact limits because the round trip through 1/T can miss them
  grid.temps.front() = temp_low;
  grid.temps.back() = temp_high;

  // Space voltages evenly, as many as the step needs, or place a single one mid-span
  int vdd_count = plan.voltages;
  if (plan.voltage_step > 0 && vdd_high > vdd_low)
    vdd_count = std::max(vdd_count, 1 + static_cast<int>(std::ceil((vdd_high - vdd_low) / plan.voltage_step - 1e-9)));
  grid.vdds.resize(vdd_count);
  if (vdd_count == 1) {
    grid.vdds[0] = 0.5 * (vdd_low + vdd_high);
  } else {
    for (int j = 0; j < vdd_count; ++j)
      grid.vdds[j] = vdd_low + (vdd_high - vdd_low) * j / (vdd_count - 1);
    grid.vdds.front() = vdd_low;
    grid.vdds.back() = vdd_high;
  }

  check_held_out(grid, corners);
  return grid;
}

void check_held_out(const SampleGrid& grid, const std::vector<Corner>& corners) {
  std::string clashes;
  for (const Corner& corner : corners) {
    for (double temp : grid.temps) {
      for (double vdd : grid.vdds) {
        if (std::abs(temp - corner.temp) <= held_out_tolerance &&
            std::abs(vdd - corner.vdd) <= held_out_tolerance) {
          if (!clashes.empty()) clashes += ", ";
          clashes += corner.name + " (" + fit_number(temp) + " C, " + fit_number(vdd) + " V)";
        }
      }
    }
  }
  if (!clashes.empty())
    throw Error("sample plan: sample points equal listed corners, which would then not "
                "be held out: " + clashes);
}

std::vector<Point> midpoints(const SampleGrid& grid) {
  auto middle_temp = [](double low, double high) {
    return celsius_of_inverse(0.5 * (inverse_kelvin(low) + inverse_kelvin(high)));
  };
  auto point = [](double temp, double vdd) {
    Point result;
    result.temp = temp;
    result.vdd = vdd;
    result.kind = PointKind::midpoint;
    return result;
  };

  const std::size_t temp_count = grid.temps.size();
  const std::size_t vdd_count = grid.vdds.size();
  std::vector<Point> points;

  // Add midpoints along T at each sample voltage
  for (std::size_t j = 0; j < vdd_count; ++j)
    for (std::size_t i = 0; i + 1 < temp_count; ++i)
      points.push_back(point(middle_temp(grid.temps[i], grid.temps[i + 1]), grid.vdds[j]));

  // Add midpoints along VDD at each sample temperature
  for (std::size_t i = 0; i < temp_count; ++i)
    for (std::size_t j = 0; j + 1 < vdd_count; ++j)
      points.push_back(point(grid.temps[i], 0.5 * (grid.vdds[j] + grid.vdds[j + 1])));

  // Add cell centres
  for (std::size_t i = 0; i + 1 < temp_count; ++i)
    for (std::size_t j = 0; j + 1 < vdd_count; ++j)
      points.push_back(point(middle_temp(grid.temps[i], grid.temps[i + 1]),
                             0.5 * (grid.vdds[j] + grid.vdds[j + 1])));

  return points;
}

double middle_temperature(double low, double high) {
  return celsius_of_inverse(0.5 * (inverse_kelvin(low) + inverse_kelvin(high)));
}

std::vector<CheckPoint> check_points(const SampleGrid& grid, const std::string& pattern) {
  if (grid.temps.empty() || grid.vdds.empty()) throw Error("check points: the grid is empty");
  std::vector<CheckPoint> checks;
  auto add = [&](double temp, double vdd, bool along_temperature) {
    CheckPoint check;
    check.point.temp = temp;
    check.point.vdd = vdd;
    check.point.kind = PointKind::midpoint;
    check.along_temperature = along_temperature;
    checks.push_back(check);
  };
  const size_t temps = grid.temps.size(), vdds = grid.vdds.size();

  if (pattern == "all") {
    for (const Point& point : midpoints(grid)) {
      bool on_temp = false;
      for (double temp : grid.temps) on_temp |= temp == point.temp;
      add(point.temp, point.vdd, !on_temp);
    }
    return checks;
  }
  if (pattern != "lines" && pattern != "edges" && pattern != "lean")
    throw Error("check points: unknown pattern \"" + pattern + "\" (lines, edges, lean or all)");
  const bool edges = pattern == "edges";

  // Check along T on the lowest voltage, on the highest with edges, and on every voltage with lines
  std::vector<size_t> lines{0};
  if (pattern == "lines")
    for (size_t j = 1; j < vdds; ++j) lines.push_back(j);
  else if (vdds > 1 && edges)
    lines.push_back(vdds - 1);
  for (size_t j : lines)
    for (size_t i = 0; i + 1 < temps; ++i) add(middle_temperature(grid.temps[i], grid.temps[i + 1]), grid.vdds[j], true);

  // Check along VDD at the coldest and the hottest temperature, at the middle one with edges, and
  // at every temperature with lines
  std::vector<size_t> rows{0};
  if (pattern == "lines") {
    for (size_t i = 1; i < temps; ++i) rows.push_back(i);
  } else {
    if (temps > 2 && edges) rows.push_back(temps / 2);
    if (temps > 1) rows.push_back(temps - 1);
  }
  for (size_t i : rows)
    for (size_t j = 0; j + 1 < vdds; ++j) add(grid.temps[i], 0.5 * (grid.vdds[j] + grid.vdds[j + 1]), false);
  return checks;
}

std::vector<RangePoint> range_points(const SampleGrid& first_pass) {
  if (first_pass.temps.size() < 2 || first_pass.vdds.empty())
    throw Error("range points: the grid needs two temperatures and a voltage, it has " +
                std::to_string(first_pass.temps.size()) + " and " + std::to_string(first_pass.vdds.size()));
  std::vector<RangePoint> points;
  const std::vector<double>& vdds = first_pass.vdds;

  // Give a grid of one voltage its points on that voltage
  const size_t vdd_cells = vdds.size() == 1 ? 1 : vdds.size() - 1;
  for (size_t i = 0; i + 1 < first_pass.temps.size(); ++i) {
    const double inverse = inverse_kelvin(first_pass.temps[i]) +
                           (inverse_kelvin(first_pass.temps[i + 1]) - inverse_kelvin(first_pass.temps[i])) / 3;
    for (size_t j = 0; j < vdd_cells; ++j) {
      RangePoint point;
      point.temp = celsius_of_inverse(inverse);
      point.vdd = vdds.size() == 1 ? vdds[0] : vdds[j] + (vdds[j + 1] - vdds[j]) / 3;
      point.temp_cell = i;
      point.vdd_cell = j;
      points.push_back(point);
    }
  }
  return points;
}

Refinement refine_grid(const SampleGrid& grid, const std::vector<CheckOutcome>& outcomes, int limit,
                       int temps_added, int vdds_added, const std::vector<Corner>& corners) {
  Refinement refinement;
  std::set<double> temps, vdds;
  for (const auto& outcome : outcomes) {
    if (!std::isfinite(outcome.ratio)) throw Error("refinement: a check has no finite ratio");
    if (outcome.ratio <= 0.5) continue;
    if (outcome.check.along_temperature) {
      if (std::find(grid.temps.begin(), grid.temps.end(), outcome.check.point.temp) == grid.temps.end())
        temps.insert(outcome.check.point.temp);
    } else if (std::find(grid.vdds.begin(), grid.vdds.end(), outcome.check.point.vdd) == grid.vdds.end()) {
      vdds.insert(outcome.check.point.vdd);
    }
  }

  // Take the worst misses first while the limit allows
  auto worst_first = [&](const std::set<double>& values, bool along_temperature, int room) {
    std::vector<std::pair<double, double>> ranked;
    for (double value : values) {
      double worst = 0;
      for (const auto& outcome : outcomes)
        if (outcome.check.along_temperature == along_temperature &&
            (along_temperature ? outcome.check.point.temp : outcome.check.point.vdd) == value)
          worst = std::max(worst, outcome.ratio);
      ranked.push_back({-worst, value});
    }
    std::sort(ranked.begin(), ranked.end());
    std::vector<double> chosen;
    for (const auto& entry : ranked)
      if (static_cast<int>(chosen.size()) < room) chosen.push_back(entry.second);
    std::sort(chosen.begin(), chosen.end());
    return chosen;
  };
  refinement.temps = worst_first(temps, true, std::max(0, limit - temps_added));
  refinement.vdds = worst_first(vdds, false, std::max(0, limit - vdds_added));
  refinement.capped = refinement.temps.size() < temps.size() || refinement.vdds.size() < vdds.size();

  // Move a new sample line off any listed corner so that every corner stays held out
  for (double& temp : refinement.temps)
    for (const Corner& corner : corners)
      if (std::abs(temp - corner.temp) <= held_out_tolerance) temp += 0.5;
  for (double& vdd : refinement.vdds)
    for (const Corner& corner : corners)
      if (std::abs(vdd - corner.vdd) <= held_out_tolerance) vdd += 0.01;
  return refinement;
}

SampleGrid extend_grid(const SampleGrid& grid, const Refinement& refinement) {
  SampleGrid extended = grid;
  extended.temps.insert(extended.temps.end(), refinement.temps.begin(), refinement.temps.end());
  extended.vdds.insert(extended.vdds.end(), refinement.vdds.begin(), refinement.vdds.end());
  std::sort(extended.temps.begin(), extended.temps.end());
  std::sort(extended.vdds.begin(), extended.vdds.end());
  for (size_t i = 1; i < extended.temps.size(); ++i)
    if (!(extended.temps[i] > extended.temps[i - 1]))
      throw Error("refinement: temperature " + fit_number(extended.temps[i]) + " C is already a sample");
  for (size_t j = 1; j < extended.vdds.size(); ++j)
    if (!(extended.vdds[j] > extended.vdds[j - 1]))
      throw Error("refinement: voltage " + fit_number(extended.vdds[j]) + " V is already a sample");
  return extended;
}

// Surrogate

Surrogate::Surrogate(const SampleGrid& grid, const Eigen::MatrixXd& power_w) {
  const std::size_t temp_count = grid.temps.size();
  const std::size_t vdd_count = grid.vdds.size();
  if (power_w.rows() != static_cast<Eigen::Index>(temp_count) ||
      power_w.cols() != static_cast<Eigen::Index>(vdd_count))
    throw Error("surrogate: power table is " + std::to_string(power_w.rows()) + " by " +
                std::to_string(power_w.cols()) + " but the grid has " +
                std::to_string(temp_count) + " temperatures and " +
                std::to_string(vdd_count) + " voltages");

  // Reject powers that have no logarithm
  std::string bad;
  for (std::size_t i = 0; i < temp_count; ++i) {
    for (std::size_t j = 0; j < vdd_count; ++j) {
      const double value = power_w(i, j);
      if (!std::isfinite(value) || value <= 0) {
        if (!bad.empty()) bad += ", ";
        bad += "(" + std::to_string(i) + ", " + std::to_string(j) + ") = " + fit_number(value) +
               " W at " + fit_number(grid.temps[i]) + " C, " + fit_number(grid.vdds[j]) + " V";
      }
    }
  }
  if (!bad.empty()) throw Error("surrogate: powers not positive and finite: " + bad);

  for (double temp : grid.temps)
    if (!std::isfinite(temp) || temp <= -kelvin_offset)
      throw Error("surrogate: sample temperature " + fit_number(temp) + " C is not above "
                  "absolute zero");

  // Sort by rising 1/T, which reverses the temperatures
  std::vector<double> inverse(temp_count);
  Eigen::MatrixXd log_power(temp_count, vdd_count);
  for (std::size_t k = 0; k < temp_count; ++k) {
    const std::size_t i = temp_count - 1 - k;
    inverse[k] = inverse_kelvin(grid.temps[i]);
    for (std::size_t j = 0; j < vdd_count; ++j) log_power(k, j) = std::log(power_w(i, j));
  }

  spline_ = TensorSpline(std::move(inverse), grid.vdds, std::move(log_power));
}

double Surrogate::predict(double temp, double vdd) const {
  if (!std::isfinite(temp) || !std::isfinite(vdd) || temp <= -kelvin_offset)
    throw Error("surrogate: cannot predict at " + fit_number(temp) + " C, " + fit_number(vdd) + " V");
  return std::exp(spline_(inverse_kelvin(temp), vdd));
}

Extrapolation extrapolation(const SampleGrid& grid, double temp_low, double temp_high,
                            double temp, double vdd) {
  if (grid.vdds.empty()) throw Error("extrapolation: the grid has no sample voltages");
  if (!std::isfinite(temp) || !std::isfinite(vdd))
    throw Error("extrapolation: point " + fit_number(temp) + " C, " + fit_number(vdd) +
                " V is not finite");

  const auto [vdd_low, vdd_high] = std::minmax_element(grid.vdds.begin(), grid.vdds.end());
  Extrapolation result;
  result.temp = temp < temp_low - range_tolerance || temp > temp_high + range_tolerance;
  result.vdd = vdd < *vdd_low - range_tolerance || vdd > *vdd_high + range_tolerance;
  return result;
}

MidpointMiss worst_midpoint(const StateModel& surrogate, const std::vector<MidpointCheck>& checks) {
  MidpointMiss worst;
  for (const auto& check : checks) {
    if (!std::isfinite(check.direct_w) || check.direct_w <= 0 || !std::isfinite(check.allowed_w) ||
        check.allowed_w <= 0)
      throw Error("midpoint check at " + std::to_string(check.point.temp) + " C, " +
                  std::to_string(check.point.vdd) + " V has direct " + std::to_string(check.direct_w) +
                  " W and bound " + std::to_string(check.allowed_w) + " W");
    double error = std::abs(surrogate.predict(check.point.temp, check.point.vdd) - check.direct_w);
    double ratio = error / check.allowed_w;
    if (ratio > worst.ratio) {
      worst.ratio = ratio;
      worst.error_pct = 100.0 * error / check.direct_w;
      worst.error_fw = error / 1e-15;
      worst.point = check.point;
    }
  }
  return worst;
}

IdentityCheck compare_identity(const std::vector<IdentityReading>& readings, double resolution_w) {
  if (readings.empty()) throw Error("identity check: no reading");
  IdentityCheck check;
  for (const auto& reading : readings) {
    if (!std::isfinite(reading.own_w) || !std::isfinite(reading.owner_w))
      throw Error("identity check: " + reading.label + " has a value that is not finite");
    double difference = std::abs(reading.own_w - reading.owner_w);
    if (difference > check.worst_w) {
      check.worst_w = difference;
      check.worst_label = reading.label;
    }
  }
  check.within = check.worst_w <= resolution_w;
  return check;
}

std::string fit_number(double value) {
  std::ostringstream text;
  text.precision(12);
  text << value;
  return text.str();
}

}  // namespace omleak
