#include <stdexcept>

#include <gtest/gtest.h>

#include "measure/closed_form.hpp"

using namespace crossrun::measure;

// By hand: the window runs from 0.25 / 0.7 of 50 ps (17.857 ps) to 0.4 / 0.7 of it (28.571 ps), the
// peak lies at 24.821 ps where |V_GS| is 0.3525 V, the peak current is
// 2e-4 * 0.0525^1.3 * (1 + 0.3 * 0.6 * 0.0525^0.7) = 4.4367 uA, I_GS is 1.4 and 1.12 uA, so
// E = 0.35 V * (6.964 ps * 3.0367 uA + 3.750 ps * 3.3167 uA) = 0.011755 fJ.
TEST(ClosedForm, EquationSeventeenByHand) {
  const NthPower device{2e-4, 1.3, 0.3, 0.6, 0.7, 0.3};
  auto form = closed_form_energy(device, 0.25, 0.7, 50e-12, 1e-16, 0.8e-16);
  EXPECT_NEAR(form.open, 17.857e-12, 0.001e-12);
  EXPECT_NEAR(form.peak, 24.821e-12, 0.001e-12);
  EXPECT_NEAR(form.close, 28.571e-12, 0.001e-12);
  EXPECT_NEAR(form.peak_current, 4.4367e-6, 0.0001e-6);
  EXPECT_NEAR(form.gs_linear, 1.4e-6, 1e-12);
  EXPECT_NEAR(form.gs_saturation, 1.12e-6, 1e-12);
  EXPECT_NEAR(form.energy, 0.011755e-15, 0.000002e-15);
  EXPECT_NEAR(closed_form_energy(device, 0.25, 0.7, 50e-12, 1e-16, 0.8e-16, 0.65, 2).energy, 2 * form.energy, 1e-24);
}

TEST(ClosedForm, NoWindowOrBadRampFails) {
  const NthPower device{2e-4, 1.3, 0.45, 0.6, 0.7, 0.3};
  EXPECT_THROW(closed_form_energy(device, 0.3, 0.7, 50e-12, 1e-16, 1e-16), std::invalid_argument);
  EXPECT_THROW(closed_form_energy(device, 0.2, 0.7, 0, 1e-16, 1e-16), std::invalid_argument);
  EXPECT_THROW(closed_form_energy(device, 0.2, 0.7, 50e-12, 1e-16, 1e-16, 1.2), std::invalid_argument);
}
