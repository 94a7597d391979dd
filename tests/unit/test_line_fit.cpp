#include <cmath>
#include <stdexcept>

#include <gtest/gtest.h>

#include "measure/line_fit.hpp"

using namespace crossrun::measure;

TEST(LineFit, KnownLine) {
  auto fit = fit_line({5, 10, 20, 40, 80, 160, 320}, {1.1, 1.2, 1.4, 1.8, 2.6, 4.2, 7.4});
  EXPECT_NEAR(fit.a, 1.0, 1e-12);
  EXPECT_NEAR(fit.b, 0.02, 1e-14);
  EXPECT_NEAR(fit.r2, 1.0, 1e-12);
  EXPECT_NEAR(fit.largest, 0.0, 1e-12);
}

// three points off a line by hand: y = 0, 1, 0 at x = 0, 1, 2 gives a = 1/3, b = 0, R^2 = 0 and a
// largest residual of 2/3
TEST(LineFit, ResidualsByHand) {
  auto fit = fit_line({0, 1, 2}, {0, 1, 0});
  EXPECT_NEAR(fit.a, 1.0 / 3, 1e-12);
  EXPECT_NEAR(fit.b, 0.0, 1e-12);
  EXPECT_NEAR(fit.r2, 0.0, 1e-12);
  EXPECT_NEAR(fit.largest, 2.0 / 3, 1e-12);
}

TEST(LineFit, ShortUnequalOrGarbledInputFails) {
  EXPECT_THROW(fit_line({1, 2}, {1, 2}), std::invalid_argument);
  EXPECT_THROW(fit_line({1, 2, 3}, {1, 2}), std::invalid_argument);
  EXPECT_THROW(fit_line({1, 1, 1}, {1, 2, 3}), std::invalid_argument);
  EXPECT_THROW(fit_line({1, 2, 3}, {1, NAN, 3}), std::invalid_argument);
}
