#include "measure/line_fit.hpp"

#include <cmath>
#include <stdexcept>

namespace crossrun::measure {

LineFit fit_line(const std::vector<double>& x, const std::vector<double>& y) {
  if (x.size() != y.size()) throw std::invalid_argument("line fit over unequal lengths");
  if (x.size() < 3) throw std::invalid_argument("line fit needs three points or more");
  const double count = static_cast<double>(x.size());
  double mean_x = 0, mean_y = 0;
  for (std::size_t k = 0; k < x.size(); ++k) {
    if (!std::isfinite(x[k]) || !std::isfinite(y[k])) throw std::invalid_argument("line fit over a value that is not finite");
    mean_x += x[k] / count;
    mean_y += y[k] / count;
  }
  double sxx = 0, sxy = 0, syy = 0;
  for (std::size_t k = 0; k < x.size(); ++k) {
    sxx += (x[k] - mean_x) * (x[k] - mean_x);
    sxy += (x[k] - mean_x) * (y[k] - mean_y);
    syy += (y[k] - mean_y) * (y[k] - mean_y);
  }
  if (!(sxx > 0)) throw std::invalid_argument("line fit over equal x");

  LineFit fit;
  fit.b = sxy / sxx;
  fit.a = mean_y - fit.b * mean_x;
  double residual_squares = 0;
  for (std::size_t k = 0; k < x.size(); ++k) {
    const double residual = y[k] - (fit.a + fit.b * x[k]);
    residual_squares += residual * residual;
    fit.largest = std::max(fit.largest, std::fabs(residual));
  }
  fit.r2 = syy > 0 ? 1 - residual_squares / syy : 1;
  return fit;
}

}  // namespace crossrun::measure
