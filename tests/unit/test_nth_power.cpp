#include <cmath>
#include <stdexcept>
#include <vector>

#include <gtest/gtest.h>

#include "measure/nth_power.hpp"

using namespace crossrun::measure;

namespace {

// about an nmos_rvt of 3 fins at tt
const NthPower known{2.2e-4, 1.25, 0.26, 0.55, 0.75, 0.08};

std::vector<BiasPoint> sweep_of(const NthPower& model) {
  std::vector<BiasPoint> sweep;
  for (int g = 0; g <= 28; ++g)
    for (int d = 0; d <= 28; ++d) {
      const double vgs = 0.025 * g, vds = 0.025 * d;
      sweep.push_back({vgs, vds, nth_power_current(model, vgs, vds)});
    }
  return sweep;
}

void expect_recovered(const NthPowerFit& fit) {
  EXPECT_NEAR(fit.model.b, known.b, 1e-4 * known.b);
  EXPECT_NEAR(fit.model.n, known.n, 1e-4);
  EXPECT_NEAR(fit.model.vt, known.vt, 1e-5);
  EXPECT_NEAR(fit.model.k, known.k, 1e-4);
  EXPECT_NEAR(fit.model.m, known.m, 1e-4);
  EXPECT_NEAR(fit.model.lambda, known.lambda, 1e-4);
  EXPECT_LT(fit.rms, 1e-9);
}

}  // namespace

// the law's regions by hand: cut off, linear at half of V_DSAT, saturated
TEST(NthPower, RegionsByHand) {
  EXPECT_EQ(nth_power_current(known, 0.2, 0.7), 0.0);
  const double overdrive = 0.7 - known.vt;
  const double saturated = known.b * std::pow(overdrive, known.n);
  const double vdsat = known.k * std::pow(overdrive, known.m);
  EXPECT_NEAR(nth_power_current(known, 0.7, vdsat / 2), saturated * 0.75, 1e-15);
  EXPECT_NEAR(nth_power_current(known, 0.7, 0.7), saturated * (1 + known.lambda * 0.7), 1e-15);
}

TEST(NthPower, RecoversKnownParametersFromItsStartValues) {
  const auto sweep = sweep_of(known);
  expect_recovered(fit_nth_power(sweep, start_values(sweep)));
}

TEST(NthPower, RecoversKnownParametersFromAStartThirtyPercentOff) {
  NthPower start = known;
  start.b *= 1.3;
  start.n *= 0.7;
  start.vt *= 1.3;
  start.k *= 0.7;
  start.m *= 1.3;
  start.lambda *= 0.7;
  expect_recovered(fit_nth_power(sweep_of(known), start));
}

TEST(NthPower, EmptyOrOnePointSweepFails) {
  EXPECT_THROW(fit_nth_power({}, known), std::invalid_argument);
  EXPECT_THROW(fit_nth_power({{0.7, 0.7, 1e-4}}, known), std::invalid_argument);
  EXPECT_THROW(start_values({}), std::invalid_argument);
  EXPECT_THROW(fit_nth_power({{0.7, 0.7, NAN}, {0.6, 0.7, 1e-4}}, known), std::invalid_argument);
}
