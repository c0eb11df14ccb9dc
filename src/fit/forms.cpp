// Surrogate forms
#include "fit/forms.h"

#include <algorithm>
#include <cmath>
#include <utility>

#include "fit/units.h"
#include "util/error.h"

namespace omleak {

namespace {

// A current series is noise when round-off puts it on both sides of zero
bool changes_sign(const std::vector<double>& values) {
  bool positive = false, negative = false;
  for (double value : values) {
    positive |= value > 0;
    negative |= value < 0;
  }
  return positive && negative;
}

double mean_magnitude(const std::vector<double>& values) {
  double sum = 0;
  for (double value : values) sum += std::abs(value);
  return values.empty() ? 0 : sum / static_cast<double>(values.size());
}

// Axes 1/T and 1/VDD of a grid, each rising, so that the hottest and highest samples come first
std::pair<std::vector<double>, std::vector<double>> inverse_axes(const SampleGrid& grid) {
  const size_t temps = grid.temps.size(), vdds = grid.vdds.size();
  std::vector<double> inverse_t(temps), inverse_v(vdds);
  for (size_t k = 0; k < temps; ++k) inverse_t[k] = 1.0 / (grid.temps[temps - 1 - k] + kelvin_offset);
  for (size_t k = 0; k < vdds; ++k) inverse_v[k] = 1.0 / grid.vdds[vdds - 1 - k];
  return {inverse_t, inverse_v};
}

// Tensor spline of ln(part) in 1/T and 1/VDD. Where a part is below `negligible` of the
// state's total, or not positive, its logarithm is continued linearly in 1/T from the samples
// where it counts. A part that sinks under ngspice's resolution would otherwise put a knee
// or round-off into the spline, which rings into every interval of the line.
class PartSpline {
 public:
  PartSpline(const SampleGrid& grid, const std::vector<double>& part_w, const std::vector<double>& total_w,
             double negligible) {
    const size_t temps = grid.temps.size(), vdds = grid.vdds.size();
    auto [inverse_t, inverse_v] = inverse_axes(grid);
    Eigen::MatrixXd table(temps, vdds);
    for (size_t j = 0; j < vdds; ++j) {
      std::vector<double> values(temps);
      std::vector<bool> counts(temps);
      for (size_t i = 0; i < temps; ++i) {
        size_t k = (temps - 1 - i) * vdds + (vdds - 1 - j);
        values[i] = part_w[k];
        counts[i] = part_w[k] > 0 && part_w[k] > negligible * total_w[k];
      }
      auto line = continue_line(inverse_t, values, counts, total_w, negligible, temps, vdds, vdds - 1 - j);
      for (size_t i = 0; i < temps; ++i) table(i, j) = line[i];
    }
    spline_ = TensorSpline(std::move(inverse_t), std::move(inverse_v), std::move(table));
  }

  double operator()(double temp, double vdd) const {
    return std::exp(spline_(1.0 / (temp + kelvin_offset), 1.0 / vdd));
  }

 private:
  // ln of the part where it counts, continued linearly elsewhere
  static std::vector<double> continue_line(const std::vector<double>& x, const std::vector<double>& values,
                                           const std::vector<bool>& counts, const std::vector<double>& total_w,
                                           double negligible, size_t temps, size_t vdds, size_t column) {
    std::vector<size_t> kept;
    for (size_t i = 0; i < values.size(); ++i)
      if (counts[i]) kept.push_back(i);
    std::vector<double> line(values.size());

    // Follow the total's shape, far below it, where the part never counts on this line
    if (kept.empty()) {
      for (size_t i = 0; i < values.size(); ++i)
        line[i] = std::log(negligible * total_w[(temps - 1 - i) * vdds + column]);
      return line;
    }
    for (size_t i = 0; i < values.size(); ++i) {
      if (counts[i]) {
        line[i] = std::log(values[i]);
        continue;
      }
      if (kept.size() == 1) {
        line[i] = std::log(values[kept[0]]);
        continue;
      }

      // Interpolate between the neighbours that count, or extend the two nearest
      auto after = std::upper_bound(kept.begin(), kept.end(), i);
      size_t a, b;
      if (after == kept.begin()) {
        a = kept[0];
        b = kept[1];
      } else if (after == kept.end()) {
        a = kept[kept.size() - 2];
        b = kept[kept.size() - 1];
      } else {
        a = *(after - 1);
        b = *after;
      }
      double slope = (std::log(values[b]) - std::log(values[a])) / (x[b] - x[a]);
      line[i] = std::log(values[a]) + slope * (x[i] - x[a]);
    }
    return line;
  }

  TensorSpline spline_;
};

// Sum of the bias-pin parts and the channel part, or the clean total where a part is
// negative beyond what it may neglect
class SplitModel : public StateModel {
 public:
  SplitModel(const SampleGrid& grid, const StateTable& table, double negligible) {
    SideChoice side = choose_side(table.readings);
    std::array<std::vector<double>, 3> parts;
    std::vector<double> total;
    for (const auto& reading : table.readings) {
      auto split = split_parts(side, reading);
      for (size_t p = 0; p < 3; ++p) parts[p].push_back(split[p]);
      total.push_back(clean_power(side, reading));
    }
    for (size_t k = 0; k < total.size(); ++k)
      if (!std::isfinite(total[k]) || total[k] <= 0)
        throw Error(table.label + ": total " + fit_number(total[k]) + " W at sample " + std::to_string(k) +
                    " is not positive");
    bool negative = false;
    for (const auto& part : parts)
      for (size_t k = 0; k < part.size(); ++k) negative |= part[k] < -negligible * total[k];
    if (negative) {
      parts_.emplace_back(grid, total, total, 0.0);
      return;
    }
    for (const auto& part : parts) {
      bool counts = false;
      for (size_t k = 0; k < part.size(); ++k) counts |= part[k] > negligible * total[k];
      if (counts) parts_.emplace_back(grid, part, total, negligible);
    }
    if (parts_.empty()) throw Error(table.label + ": no part counts");
  }

  double predict(double temp, double vdd) const override {
    if (!std::isfinite(temp) || !std::isfinite(vdd) || temp <= -kelvin_offset || vdd <= 0)
      throw Error("surrogate: cannot predict at " + fit_number(temp) + " C, " + fit_number(vdd) + " V");
    double sum = 0;
    for (const auto& part : parts_) sum += part(temp, vdd);
    return sum;
  }

 private:
  std::vector<PartSpline> parts_;
};

// Spline of ln(P + P0) in 1/T and 1/VDD, for a state that reads near or below zero. ln P is
// undefined there, and round-off of either sign would decide the split parts.
class FloorModel : public StateModel {
 public:
  FloorModel(const SampleGrid& grid, const std::vector<double>& total_w, double floor_w, const std::string& label)
      : floor_w_(floor_w) {
    const size_t temps = grid.temps.size(), vdds = grid.vdds.size();
    auto [inverse_t, inverse_v] = inverse_axes(grid);
    Eigen::MatrixXd table(temps, vdds);
    for (size_t i = 0; i < temps; ++i) {
      for (size_t j = 0; j < vdds; ++j) {
        size_t k = (temps - 1 - i) * vdds + (vdds - 1 - j);
        double shifted = total_w[k] + floor_w;
        if (!std::isfinite(shifted) || shifted <= 0)
          throw Error(label + ": total " + fit_number(total_w[k]) + " W at sample " + std::to_string(k) +
                      " lies below minus the resolution " + fit_number(floor_w) + " W");
        table(i, j) = std::log(shifted);
      }
    }
    spline_ = TensorSpline(std::move(inverse_t), std::move(inverse_v), std::move(table));
  }

  double predict(double temp, double vdd) const override {
    if (!std::isfinite(temp) || !std::isfinite(vdd) || temp <= -kelvin_offset || vdd <= 0)
      throw Error("surrogate: cannot predict at " + fit_number(temp) + " C, " + fit_number(vdd) + " V");
    return std::exp(spline_(1.0 / (temp + kelvin_offset), 1.0 / vdd)) - floor_w_;
  }

  bool at_floor() const override { return true; }

 private:
  double floor_w_;
  TensorSpline spline_;
};

std::vector<double> clean_totals(const StateTable& table) {
  SideChoice side = choose_side(table.readings);
  std::vector<double> totals;
  for (const auto& reading : table.readings) totals.push_back(clean_power(side, reading));
  return totals;
}

}  // namespace

double floor_level(double floor_w) { return 10 * floor_w; }

const char* form_name(Form form) {
  switch (form) {
    case Form::spline: return "spline";
    case Form::split: return "split";
    case Form::mechanism: return "mechanism";
    case Form::lowrank: return "lowrank";
  }
  return "split";
}

Form parse_form(const std::string& word) {
  for (Form form : {Form::spline, Form::split, Form::mechanism, Form::lowrank})
    if (word == form_name(form)) return form;
  throw Error("unknown surrogate form \"" + word + "\" (spline, split, mechanism or lowrank)");
}

SideChoice choose_side(const std::vector<Reading>& samples) {
  if (samples.empty()) throw Error("side choice: no sample");
  std::vector<double> vpb, vnb;
  for (const auto& reading : samples) {
    const Currents& c = reading.currents;
    for (double value : {c.vpwr, c.vpb, c.in_high, c.vgnd, c.vnb, c.in_low, reading.vdd})
      if (!std::isfinite(value)) throw Error("side choice: a current or voltage is not finite");
    vpb.push_back(reading.vdd * c.vpb);
    vnb.push_back(-reading.vdd * c.vnb);
  }
  SideChoice side;
  side.vpb_noise = changes_sign(vpb);
  side.vnb_noise = changes_sign(vnb);

  // Take the channel from the side whose bias part is to be subtracted the smaller
  if (side.vpb_noise != side.vnb_noise)
    side.sink = side.vpb_noise;
  else if (!side.vpb_noise)
    side.sink = mean_magnitude(vpb) < mean_magnitude(vnb);
  return side;
}

std::array<double, 3> split_parts(const SideChoice& side, const Reading& reading) {
  const Currents& c = reading.currents;
  const double vdd = reading.vdd;
  double bias_p = side.vpb_noise ? 0.0 : vdd * c.vpb;
  double bias_n = side.vnb_noise ? 0.0 : -vdd * c.vnb;

  // The channel feeds from VPWR and the high inputs and drains into VGND and the low inputs
  double channel = side.sink ? -vdd * (c.vgnd + c.in_low) - bias_p : vdd * (c.vpwr + c.in_high) - bias_n;
  return {bias_p, bias_n, channel};
}

double clean_power(const SideChoice& side, const Reading& reading) {
  auto parts = split_parts(side, reading);
  return parts[0] + parts[1] + parts[2];
}

std::vector<std::unique_ptr<StateModel>> fit_cell(const FitSettings& settings, const SampleGrid& grid,
                                                  const std::vector<StateTable>& states) {
  const size_t points = grid.temps.size() * grid.vdds.size();
  for (const auto& state : states)
    if (state.readings.size() != points)
      throw Error(state.label + ": " + std::to_string(state.readings.size()) + " readings for a grid of " +
                  std::to_string(points) + " points");

  std::vector<std::unique_ptr<StateModel>> models;
  switch (settings.form) {
    case Form::spline:
      for (const auto& state : states) {
        auto totals = clean_totals(state);
        Eigen::MatrixXd table(grid.temps.size(), grid.vdds.size());
        for (size_t k = 0; k < points; ++k) table(k / grid.vdds.size(), k % grid.vdds.size()) = totals[k];
        try {
          models.push_back(std::make_unique<Surrogate>(grid, table));
        } catch (const Error& error) {
          throw Error(state.label + ": " + error.what());
        }
      }
      break;
    case Form::split:
      for (const auto& state : states) {
        bool floor = false;
        if (settings.floor_w > 0)
          for (double total : clean_totals(state)) floor |= !(total >= floor_level(settings.floor_w));
        if (floor)
          models.push_back(std::make_unique<FloorModel>(grid, clean_totals(state), settings.floor_w, state.label));
        else
          models.push_back(std::make_unique<SplitModel>(grid, state, settings.negligible));
      }
      break;
    case Form::mechanism:
      for (const auto& state : states) models.push_back(fit_mechanism(grid, clean_totals(state), state.label));
      break;
    case Form::lowrank: {
      std::vector<std::vector<double>> totals;
      std::vector<std::string> labels;
      for (const auto& state : states) {
        totals.push_back(clean_totals(state));
        labels.push_back(state.label);
      }
      models = fit_lowrank(grid, totals, labels, settings.rank);
      break;
    }
  }
  return models;
}

}  // namespace omleak
