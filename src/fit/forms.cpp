// Surrogate forms
#include "fit/forms.h"

#include <cmath>
#include <utility>

#include "util/error.h"

namespace omleak {

namespace {

constexpr double kelvin_offset = 273.15;

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", value);
  return text;
}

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

// Tensor spline of ln(part + floor) in 1/T and 1/VDD
class PartSpline {
 public:
  PartSpline(const SampleGrid& grid, const std::vector<double>& part_w, double floor_w, const std::string& label)
      : floor_w_(floor_w) {
    const size_t temps = grid.temps.size(), vdds = grid.vdds.size();
    std::vector<double> inverse_t(temps), inverse_v(vdds);

    // Order both axes by rising inverse
    for (size_t k = 0; k < temps; ++k) inverse_t[k] = 1.0 / (grid.temps[temps - 1 - k] + kelvin_offset);
    for (size_t k = 0; k < vdds; ++k) inverse_v[k] = 1.0 / grid.vdds[vdds - 1 - k];
    Eigen::MatrixXd table(temps, vdds);
    for (size_t i = 0; i < temps; ++i)
      for (size_t j = 0; j < vdds; ++j) {
        double value = part_w[(temps - 1 - i) * vdds + (vdds - 1 - j)] + floor_w;
        if (!std::isfinite(value) || value <= 0)
          throw Error(label + ": part " + number(value - floor_w) + " W is below the floor at " +
                      number(grid.temps[temps - 1 - i]) + " C, " + number(grid.vdds[vdds - 1 - j]) + " V");
        table(i, j) = std::log(value);
      }
    spline_ = TensorSpline(std::move(inverse_t), std::move(inverse_v), std::move(table));
  }

  double operator()(double temp, double vdd) const {
    return std::exp(spline_(1.0 / (temp + kelvin_offset), 1.0 / vdd)) - floor_w_;
  }

 private:
  TensorSpline spline_;
  double floor_w_;
};

// Sum of the bias-pin parts and the channel part, or the clean total where a part dips
// below the floor
class SplitModel : public StateModel {
 public:
  SplitModel(const SampleGrid& grid, const StateTable& table, double floor_w) {
    SideChoice side = choose_side(table.readings);
    std::array<std::vector<double>, 3> parts;
    std::vector<double> total;
    for (const auto& reading : table.readings) {
      auto split = split_parts(side, reading);
      for (size_t p = 0; p < 3; ++p) parts[p].push_back(split[p]);
      total.push_back(clean_power(side, reading));
    }
    bool below = false;
    for (const auto& part : parts)
      for (double value : part) below |= !(value + floor_w > 0);
    if (below) {
      parts_.emplace_back(grid, total, 0.0, table.label);
      return;
    }
    for (const auto& part : parts) {
      bool zero = true;
      for (double value : part) zero &= value == 0;
      if (!zero) parts_.emplace_back(grid, part, floor_w, table.label);
    }
    if (parts_.empty()) throw Error(table.label + ": every part is zero");
  }

  double predict(double temp, double vdd) const override {
    if (!std::isfinite(temp) || !std::isfinite(vdd) || temp <= -kelvin_offset || vdd <= 0)
      throw Error("surrogate: cannot predict at " + number(temp) + " C, " + number(vdd) + " V");
    double sum = 0;
    for (const auto& part : parts_) sum += part(temp, vdd);
    return sum;
  }

 private:
  std::vector<PartSpline> parts_;
};

std::vector<double> clean_totals(const StateTable& table) {
  SideChoice side = choose_side(table.readings);
  std::vector<double> totals;
  for (const auto& reading : table.readings) totals.push_back(clean_power(side, reading));
  return totals;
}

}  // namespace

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
      for (const auto& state : states) models.push_back(std::make_unique<SplitModel>(grid, state, settings.floor_w));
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
