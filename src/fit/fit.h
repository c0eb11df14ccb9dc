// Sample plan and surrogate
#pragma once

#include <string>
#include <vector>

#include <Eigen/Dense>

#include "corners/config.h"
#include "sim/sim.h"

namespace omleak {

// Cubic spline through (x, y), not-a-knot ends for four points or more, fewer points
// falling back to a parabola, a line or a constant. Outside the knots it continues
// along the end tangent.
class Spline1D {
 public:
  Spline1D() = default;
  Spline1D(std::vector<double> x, std::vector<double> y);   // x strictly increasing
  double operator()(double x) const;
 private:
  std::vector<double> x_, a_, b_, c_, d_;
};

// Tensor-product cubic spline on a grid: z(i, j) at (x[i], y[j])
class TensorSpline {
 public:
  TensorSpline() = default;
  TensorSpline(std::vector<double> x, std::vector<double> y, Eigen::MatrixXd z);
  double operator()(double x, double y) const;
 private:
  std::vector<double> x_, y_;
  std::vector<Spline1D> rows_;     // one spline in y per x[i]
};

struct SampleGrid {
  std::vector<double> temps;       // C, increasing
  std::vector<double> vdds;        // V, increasing
};

// Temperatures evenly spaced in 1/T over the plan's characterised range widened to the coldest and
// hottest listed corner, voltages evenly spaced over the listed voltages widened by the margin.
// Throws when a sample equals a listed corner.
SampleGrid plan_samples(const SamplePlan& plan, const std::vector<Corner>& corners);

// Throws an Error naming the corner when any sample point equals a listed corner
void check_held_out(const SampleGrid& grid, const std::vector<Corner>& corners);

// Midpoints between neighbouring samples along T, along VDD, and at cell centres
std::vector<Point> midpoints(const SampleGrid& grid);

// A fitted state: power in W at a temperature in C and a supply in V
class StateModel {
 public:
  virtual ~StateModel() = default;
  virtual double predict(double temp, double vdd) const = 0;
  virtual bool at_floor() const { return false; }   // fitted on ln(P + P0)
};

// Temperature halfway between two in 1/T (K)
double middle_temperature(double low, double high);

struct CheckPoint {
  Point point;                  // kind midpoint
  bool along_temperature = true;  // between two sample temperatures, else two voltages
};

// Midpoints to check a grid with. "lines": along T on every voltage and along VDD on every
// temperature. "edges": along T on the lowest and highest voltage and along VDD at the coldest,
// middle and hottest temperature. "lean": along T on the lowest voltage and along VDD at the
// coldest and hottest temperature. "all": every midpoint, cell centres included.
std::vector<CheckPoint> check_points(const SampleGrid& grid, const std::string& pattern);

// One point in each cell of a first-pass grid, a third of the way from its lower corner in 1/T
// and in VDD, or on the voltage of a grid of one. Refinement adds only midpoints (and moves a
// line off a listed corner by 0.5 C or 10 mV), so no sample or check of the refined grid can
// fall on one.
struct RangePoint {
  double temp = 0;              // C
  double vdd = 0;               // V
  size_t temp_cell = 0;         // from the coldest cell
  size_t vdd_cell = 0;          // from the lowest cell
};

std::vector<RangePoint> range_points(const SampleGrid& first_pass);

struct CheckOutcome {
  CheckPoint check;
  double ratio = 0;             // worst over the states of |surrogate - direct| / allowed
};

struct Refinement {
  std::vector<double> temps;    // C, to add to every voltage line
  std::vector<double> vdds;     // V, to add to every temperature line
  bool capped = false;          // a miss was left because the limit was reached
};

// A check that misses by more than half the bound turns its temperature (or voltage) into
// a sample line, worst first, while each state line has gained fewer than `limit` samples.
// A new line that would hit a listed corner moves by 0.5 C or 10 mV.
Refinement refine_grid(const SampleGrid& grid, const std::vector<CheckOutcome>& outcomes, int limit,
                       int temps_added, int vdds_added, const std::vector<Corner>& corners);

// The grid with the refinement's lines; throws when a line is already a sample
SampleGrid extend_grid(const SampleGrid& grid, const Refinement& refinement);

// Spline of ln P in 1/T (K) and VDD for one state
class Surrogate : public StateModel {
 public:
  Surrogate() = default;
  // power_w(i, j) at (grid.temps[i], grid.vdds[j]); every value must be positive
  Surrogate(const SampleGrid& grid, const Eigen::MatrixXd& power_w);
  double predict(double temp, double vdd) const override;   // W
 private:
  TensorSpline spline_;
};

struct MidpointCheck {
  Point point;              // direct point that the fit never saw
  double direct_w = 0;
  double allowed_w = 0;     // the class bound at the direct value
};

struct MidpointMiss {
  double ratio = 0;         // |surrogate - direct| over the allowed error; 0 with no check
  double error_pct = 0;
  double error_fw = 0;
  Point point;
  // A state whose surrogate misses a check by more than its bound is left out
  bool misses() const { return ratio > 1.0; }
};

// Worst check of one state, by error over allowed error. Throws on a non-finite or
// non-positive direct value or bound.
MidpointMiss worst_midpoint(const StateModel& surrogate, const std::vector<MidpointCheck>& checks);

struct IdentityReading {
  std::string label;        // cell and state
  double own_w = 0;         // direct point of the borrowing section
  double owner_w = 0;       // direct point of the section that owns the surrogate
};

struct IdentityCheck {
  double worst_w = 0;
  std::string worst_label;  // empty when every state agrees exactly
  bool within = true;       // worst difference no more than the resolution
};

// A section may take another's surrogate only while its direct points agree within the
// simulator's resolution. Throws on no reading or a value that is not finite.
IdentityCheck compare_identity(const std::vector<IdentityReading>& readings, double resolution_w);

struct Extrapolation {
  bool temp = false;
  bool vdd = false;
  bool any() const { return temp || vdd; }
};

// Outside the characterised temperatures or the sampled voltages
Extrapolation extrapolation(const SampleGrid& grid, double temp_low, double temp_high,
                            double temp, double vdd);

}  // namespace omleak
