// Spline tests
#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "fit/fit.h"
#include "util/error.h"

using omleak::Error;
using omleak::Spline1D;
using omleak::TensorSpline;

namespace {

void expect_relative(double actual, double expected, double tolerance) {
  EXPECT_LE(std::abs(actual - expected), tolerance * std::abs(expected))
      << "actual " << actual << ", expected " << expected;
}

double cubic(double x) { return 10 + x - 0.5 * x * x + 0.25 * x * x * x; }
double cubic_slope(double x) { return 1 - x + 0.75 * x * x; }

std::vector<double> sampled(const std::vector<double>& x, double (*f)(double)) {
  std::vector<double> y;
  for (double value : x) y.push_back(f(value));
  return y;
}

}  // namespace

TEST(Spline1D, ReproducesCubicWithFiveKnots) {
  const std::vector<double> x = {-1.0, 0.0, 0.7, 2.0, 3.5};
  const Spline1D spline(x, sampled(x, cubic));

  // Check knots and a point inside every interval
  for (double at : x) expect_relative(spline(at), cubic(at), 1e-12);
  for (double at : {-0.6, 0.35, 1.3, 2.9, 3.49}) expect_relative(spline(at), cubic(at), 1e-12);
}

TEST(Spline1D, ExtrapolatesAlongEndTangents) {
  const std::vector<double> x = {-1.0, 0.0, 0.7, 2.0, 3.5};
  const Spline1D spline(x, sampled(x, cubic));

  // Check value and slope below the first knot
  for (double distance : {0.1, 1.0, 4.0})
    expect_relative(spline(-1.0 - distance), cubic(-1.0) - cubic_slope(-1.0) * distance, 1e-12);
  expect_relative((spline(-2.0) - spline(-5.0)) / 3.0, cubic_slope(-1.0), 1e-12);

  // Check value and slope above the last knot
  for (double distance : {0.1, 1.0, 4.0})
    expect_relative(spline(3.5 + distance), cubic(3.5) + cubic_slope(3.5) * distance, 1e-12);
  expect_relative((spline(8.0) - spline(4.0)) / 4.0, cubic_slope(3.5), 1e-12);
}

TEST(Spline1D, OneKnotIsConstant) {
  const Spline1D spline({2.0}, {3.5});
  EXPECT_EQ(spline(2.0), 3.5);
  EXPECT_EQ(spline(-10.0), 3.5);
  EXPECT_EQ(spline(10.0), 3.5);
}

TEST(Spline1D, TwoKnotsAreALine) {
  const Spline1D spline({1.0, 3.0}, {2.0, 7.0});
  auto line = [](double x) { return 2.0 + 2.5 * (x - 1.0); };
  for (double at : {-2.0, 1.0, 1.4, 2.9, 3.0, 6.0}) expect_relative(spline(at), line(at), 1e-12);
}

TEST(Spline1D, ThreeKnotsAreAParabola) {
  auto parabola = [](double x) { return 4.0 - 1.5 * x + 0.8 * x * x; };
  auto slope = [](double x) { return -1.5 + 1.6 * x; };
  const std::vector<double> x = {-1.0, 0.5, 2.5};
  const Spline1D spline(x, {parabola(-1.0), parabola(0.5), parabola(2.5)});

  // Check inside both intervals
  for (double at : {-1.0, -0.3, 0.5, 1.7, 2.4, 2.5})
    expect_relative(spline(at), parabola(at), 1e-12);

  // Check linear continuation beyond both ends
  expect_relative(spline(-3.0), parabola(-1.0) - 2.0 * slope(-1.0), 1e-12);
  expect_relative(spline(4.0), parabola(2.5) + 1.5 * slope(2.5), 1e-12);
}

TEST(Spline1D, RejectsBadKnots) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double inf = std::numeric_limits<double>::infinity();

  // Reject knots that do not rise strictly
  EXPECT_THROW(Spline1D({0.0, 1.0, 1.0, 2.0}, {1, 2, 3, 4}), Error);
  EXPECT_THROW(Spline1D({0.0, 2.0, 1.0, 3.0}, {1, 2, 3, 4}), Error);
  EXPECT_THROW(Spline1D({3.0, 2.0}, {1, 2}), Error);

  // Reject values that are not finite
  EXPECT_THROW(Spline1D({0.0, nan, 2.0}, {1, 2, 3}), Error);
  EXPECT_THROW(Spline1D({0.0, 1.0, 2.0}, {1, nan, 3}), Error);
  EXPECT_THROW(Spline1D({0.0, 1.0, inf}, {1, 2, 3}), Error);
  EXPECT_THROW(Spline1D({0.0, 1.0, 2.0}, {1, 2, -inf}), Error);

  // Reject a size mismatch and an empty spline
  EXPECT_THROW(Spline1D({0.0, 1.0, 2.0}, {1, 2}), Error);
  EXPECT_THROW(Spline1D({}, {}), Error);
  EXPECT_THROW(Spline1D()(0.0), Error);
}

TEST(Spline1D, NamesTheBadKnot) {
  try {
    Spline1D({0.0, 1.0, 0.5}, {1, 2, 3});
    FAIL() << "no Error thrown";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("knots 1 and 2"), std::string::npos) << error.what();
  }
}

TEST(TensorSpline, TwoByTwoIsBilinear) {
  const std::vector<double> x = {1.0, 3.0};
  const std::vector<double> y = {2.0, 5.0};
  Eigen::MatrixXd z(2, 2);
  z << 1.0, 2.0,
       4.0, 7.0;
  const TensorSpline spline(x, y, z);

  auto bilinear = [&](double u, double v) {
    const double s = (u - 1.0) / 2.0, t = (v - 2.0) / 3.0;
    return (1 - s) * (1 - t) * 1.0 + (1 - s) * t * 2.0 + s * (1 - t) * 4.0 + s * t * 7.0;
  };

  // Check the four corners and points off the grid
  for (int i = 0; i < 2; ++i)
    for (int j = 0; j < 2; ++j) expect_relative(spline(x[i], y[j]), z(i, j), 1e-12);
  for (auto [u, v] : {std::pair{1.7, 4.1}, std::pair{2.9, 2.2}, std::pair{1.1, 4.9}})
    expect_relative(spline(u, v), bilinear(u, v), 1e-12);
}

TEST(TensorSpline, ThreeByFourBilinear) {
  auto f = [](double x, double y) { return 3.0 + 0.7 * x - 0.4 * y + 0.15 * x * y; };
  const std::vector<double> x = {0.5, 1.2, 2.0};
  const std::vector<double> y = {-1.0, 0.3, 1.1, 2.5};
  Eigen::MatrixXd z(3, 4);
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 4; ++j) z(i, j) = f(x[i], y[j]);
  const TensorSpline spline(x, y, z);

  // Check off the grid in the first intervals and in the last ones
  expect_relative(spline(0.8, -0.2), f(0.8, -0.2), 1e-12);
  expect_relative(spline(1.6, 1.8), f(1.6, 1.8), 1e-12);
  expect_relative(spline(1.95, 2.4), f(1.95, 2.4), 1e-12);
}

TEST(TensorSpline, ThreeByFourQuadraticInXCubicInY) {
  // Keep x quadratic because three knots only hold a parabola
  auto f = [](double x, double y) {
    return 6.0 + 0.9 * x - 0.6 * x * x + 0.5 * y - 0.3 * y * y * y + 0.2 * x * x * y * y * y;
  };
  const std::vector<double> x = {0.5, 1.2, 2.0};
  const std::vector<double> y = {-1.0, 0.3, 1.1, 2.5};
  Eigen::MatrixXd z(3, 4);
  for (int i = 0; i < 3; ++i)
    for (int j = 0; j < 4; ++j) z(i, j) = f(x[i], y[j]);
  const TensorSpline spline(x, y, z);

  expect_relative(spline(0.8, -0.2), f(0.8, -0.2), 1e-12);
  expect_relative(spline(1.6, 1.8), f(1.6, 1.8), 1e-12);
}

TEST(TensorSpline, FourByFiveCubicInEachAxis) {
  auto f = [](double x, double y) {
    return 4.0 + 0.6 * x - 0.3 * x * x + 0.2 * x * x * x + 0.5 * y - 0.1 * y * y * y +
           0.05 * x * x * y * y * y - 0.07 * x * x * x * y;
  };
  const std::vector<double> x = {0.5, 1.2, 2.0, 2.6};
  const std::vector<double> y = {-1.0, 0.3, 1.1, 1.6, 2.5};
  Eigen::MatrixXd z(4, 5);
  for (int i = 0; i < 4; ++i)
    for (int j = 0; j < 5; ++j) z(i, j) = f(x[i], y[j]);
  const TensorSpline spline(x, y, z);

  // Check off the grid in the first intervals and in the last ones
  expect_relative(spline(0.8, -0.2), f(0.8, -0.2), 1e-12);
  expect_relative(spline(2.3, 2.1), f(2.3, 2.1), 1e-12);
  expect_relative(spline(1.5, 1.3), f(1.5, 1.3), 1e-12);
}

TEST(TensorSpline, RejectsBadShapes) {
  Eigen::MatrixXd z = Eigen::MatrixXd::Ones(3, 4);
  EXPECT_THROW(TensorSpline({0, 1, 2}, {0, 1, 2}, z), Error);
  EXPECT_THROW(TensorSpline({0, 1}, {0, 1, 2, 3}, z), Error);
  EXPECT_THROW(TensorSpline({0, 1, 2}, {0, 1, 2, 3}, z.transpose()), Error);
  EXPECT_THROW(TensorSpline({0, 2, 1}, {0, 1, 2, 3}, z), Error);
  EXPECT_THROW(TensorSpline({0, 1, 2}, {0, 1, 3, 3}, z), Error);
  EXPECT_NO_THROW(TensorSpline({0, 1, 2}, {0, 1, 2, 3}, z));
}
