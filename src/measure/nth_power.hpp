#pragma once
#include <string>
#include <vector>

namespace crossrun::measure {

// Sakurai and Newton's nth-power law for one device, magnitudes only (pmos as |V_GS|, |V_DS|, |I_D|).
struct NthPower {
  double b = 0;        // A / V^n
  double n = 0;
  double vt = 0;       // V
  double k = 0;        // V^(1-m)
  double m = 0;
  double lambda = 0;   // 1 / V
};

double nth_power_current(const NthPower& model, double vgs, double vds);

struct BiasPoint {
  double vgs = 0, vds = 0, current = 0;
};

struct NthPowerFit {
  NthPower model;
  int points = 0;
  double rms = 0;           // amperes, over the fitted points
  double largest = 0;       // amperes, the largest residual
  int status = 0;           // Eigen's LevenbergMarquardtSpace::Status
  int evaluations = 0;
};

// A start from the sweep itself: V_T where the current passes 1 % of its largest value, n = 1.3,
// m = 0.8, lambda = 0.1 / V, and B and K that meet the largest current at the largest bias.
NthPower start_values(const std::vector<BiasPoint>& sweep);

// Least squares over the points with a current above 1 % of the largest, because the law has no
// subthreshold branch. Throws on a sweep with too few such points or a fit that does not converge.
NthPowerFit fit_nth_power(const std::vector<BiasPoint>& sweep, const NthPower& start);

}  // namespace crossrun::measure
