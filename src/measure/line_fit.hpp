#pragma once
#include <vector>

namespace crossrun::measure {

// Least squares y = a + b x, with the coefficient of determination and the largest residual.
struct LineFit {
  double a = 0, b = 0, r2 = 0, largest = 0;
};

// Throws on fewer than three points, unequal lengths, a value that is not finite or equal x.
LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y);

}  // namespace crossrun::measure
