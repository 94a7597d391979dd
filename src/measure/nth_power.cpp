#include "measure/nth_power.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include <Eigen/Dense>
#include <unsupported/Eigen/NonLinearOptimization>
#include <unsupported/Eigen/NumericalDiff>

namespace crossrun::measure {

double nth_power_current(const NthPower& model, double vgs, double vds) {
  const double overdrive = vgs - model.vt;
  if (overdrive <= 0 || vds <= 0) return 0;
  const double saturated = model.b * std::pow(overdrive, model.n);
  const double vdsat = model.k * std::pow(overdrive, model.m);
  if (vds >= vdsat) return saturated * (1 + model.lambda * vds);
  const double ratio = vds / vdsat;
  return saturated * (2 - ratio) * ratio;
}

namespace {

constexpr double floor_fraction = 0.01;
constexpr int parameters = 6;

NthPower from_vector(const Eigen::VectorXd& x) { return {x[0], x[1], x[2], x[3], x[4], x[5]}; }

// residuals relative to the largest current, so every sweep is fitted at the same scale
struct Residuals {
  using Scalar = double;
  using InputType = Eigen::VectorXd;
  using ValueType = Eigen::VectorXd;
  using JacobianType = Eigen::MatrixXd;
  enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };

  const std::vector<BiasPoint>* points;
  double scale;

  int inputs() const { return parameters; }
  int values() const { return static_cast<int>(points->size()); }
  int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& residual) const {
    const NthPower model = from_vector(x);
    for (std::size_t k = 0; k < points->size(); ++k) {
      const auto& point = (*points)[k];
      residual[static_cast<Eigen::Index>(k)] = (nth_power_current(model, point.vgs, point.vds) - point.current) / scale;
    }
    return 0;
  }
};

double largest_current(const std::vector<BiasPoint>& sweep) {
  double largest = 0;
  for (const auto& point : sweep) {
    if (!std::isfinite(point.vgs) || !std::isfinite(point.vds) || !std::isfinite(point.current))
      throw std::invalid_argument("device sweep holds a value that is not finite");
    largest = std::max(largest, point.current);
  }
  return largest;
}

}  // namespace

NthPower start_values(const std::vector<BiasPoint>& sweep) {
  if (sweep.empty()) throw std::invalid_argument("empty device sweep");
  const double largest = largest_current(sweep);
  if (!(largest > 0)) throw std::invalid_argument("device sweep carries no current");
  double vgs_max = 0, vds_max = 0, vt = 1e9;
  for (const auto& point : sweep) {
    vgs_max = std::max(vgs_max, point.vgs);
    vds_max = std::max(vds_max, point.vds);
    if (point.current >= floor_fraction * largest) vt = std::min(vt, point.vgs);
  }
  NthPower start;
  start.n = 1.3;
  start.m = 0.8;
  start.lambda = 0.1;
  start.vt = std::min(vt, 0.9 * vgs_max);
  const double overdrive = vgs_max - start.vt;
  start.b = largest / (std::pow(overdrive, start.n) * (1 + start.lambda * vds_max));
  start.k = 0.5 * vds_max / std::pow(overdrive, start.m);
  return start;
}

NthPowerFit fit_nth_power(const std::vector<BiasPoint>& sweep, const NthPower& start) {
  const double largest = largest_current(sweep);
  std::vector<BiasPoint> used;
  for (const auto& point : sweep)
    if (largest > 0 && point.current >= floor_fraction * largest) used.push_back(point);
  if (used.size() < 2 * parameters)
    throw std::invalid_argument("device sweep has " + std::to_string(used.size()) + " points above 1 % of its largest current, " +
                                std::to_string(2 * parameters) + " are needed");

  Residuals residuals{&used, largest};
  Eigen::NumericalDiff<Residuals> differentiated(residuals);
  Eigen::LevenbergMarquardt<Eigen::NumericalDiff<Residuals>> solver(differentiated);
  solver.parameters.maxfev = 4000;
  Eigen::VectorXd x(parameters);
  x << start.b, start.n, start.vt, start.k, start.m, start.lambda;
  const auto status = solver.minimize(x);
  if (status == Eigen::LevenbergMarquardtSpace::ImproperInputParameters ||
      status == Eigen::LevenbergMarquardtSpace::TooManyFunctionEvaluation || !x.allFinite())
    throw std::runtime_error("nth-power fit did not converge (Levenberg-Marquardt status " + std::to_string(status) + ")");

  NthPowerFit fit;
  fit.model = from_vector(x);
  fit.points = static_cast<int>(used.size());
  fit.status = status;
  fit.evaluations = static_cast<int>(solver.nfev);
  double squares = 0;
  for (const auto& point : used) {
    const double error = nth_power_current(fit.model, point.vgs, point.vds) - point.current;
    squares += error * error;
    fit.largest = std::max(fit.largest, std::fabs(error));
  }
  fit.rms = std::sqrt(squares / used.size());
  return fit;
}

}  // namespace crossrun::measure
