#include "characterise/history.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace crossrun::characterise {

namespace {

struct Figure {
  double value, bound;
};

struct Range {
  double low, high;
};

double bound_of(double value, double absolute) { return std::max(blend_relative_bound * std::fabs(value), absolute); }

// the entries that keep every history's figure within `ratio` of its bound
Range within(const std::vector<Figure>& figures, double ratio) {
  Range range{-INFINITY, INFINITY};
  for (const auto& figure : figures) {
    range.low = std::max(range.low, figure.value - ratio * figure.bound);
    range.high = std::min(range.high, figure.value + ratio * figure.bound);
  }
  return range;
}

// The supplies' ranges must hold an entry each whose sum lies in the sum's range.
bool feasible(const Range& vdd, const Range& vss, const Range& sum) {
  if (vdd.low > vdd.high || vss.low > vss.high || sum.low > sum.high) return false;
  return std::max(sum.low, vdd.low + vss.low) <= std::min(sum.high, vdd.high + vss.high);
}

}  // namespace

Blend blend_histories(const std::vector<HistoryEnergies>& histories, double absolute_bound) {
  if (histories.empty()) throw std::invalid_argument("a blend of no history");
  if (!(absolute_bound > 0)) throw std::invalid_argument("a blend needs a positive absolute bound");
  std::vector<Figure> vdd, vss, sum;
  for (const auto& history : histories) {
    if (!std::isfinite(history.vdd) || !std::isfinite(history.vss))
      throw std::invalid_argument("history " + history.history + " has an energy that is not a number");
    vdd.push_back({history.vdd, bound_of(history.vdd, absolute_bound)});
    vss.push_back({history.vss, bound_of(history.vss, absolute_bound)});
    const double total = history.vdd + history.vss;
    sum.push_back({total, bound_of(total, absolute_bound)});
  }
  auto spread = [](const std::vector<Figure>& figures) {
    auto [low, high] = std::minmax_element(figures.begin(), figures.end(),
                                           [](const Figure& a, const Figure& b) { return a.value < b.value; });
    return high->value - low->value;
  };

  Blend blend;
  if (histories.size() == 1) {
    blend.vdd = histories.front().vdd;
    blend.vss = histories.front().vss;
    return blend;
  }
  blend.spread_vdd = spread(vdd);
  blend.spread_vss = spread(vss);
  blend.spread_sum = spread(sum);

  // the least ratio at which the three ranges still meet, by bisection from one that surely does
  double low = 0, high = 1;
  while (!feasible(within(vdd, high), within(vss, high), within(sum, high))) high *= 2;
  for (int step = 0; step < 60; ++step) {
    const double middle = 0.5 * (low + high);
    (feasible(within(vdd, middle), within(vss, middle), within(sum, middle)) ? high : low) = middle;
  }

  // at that ratio: the sum in the middle of what is left, split between the supplies' ranges
  const Range on_vdd = within(vdd, high), on_vss = within(vss, high), on_sum = within(sum, high);
  const double sum_low = std::max(on_sum.low, on_vdd.low + on_vss.low);
  const double sum_high = std::min(on_sum.high, on_vdd.high + on_vss.high);
  const double target = 0.5 * (sum_low + sum_high);
  blend.vdd = std::clamp(target - 0.5 * (on_vss.low + on_vss.high), on_vdd.low, on_vdd.high);
  blend.vss = std::clamp(target - blend.vdd, on_vss.low, on_vss.high);
  blend.vdd = target - blend.vss;

  for (std::size_t k = 0; k < histories.size(); ++k)
    blend.ratio = std::max({blend.ratio, std::fabs(blend.vdd - vdd[k].value) / vdd[k].bound,
                            std::fabs(blend.vss - vss[k].value) / vss[k].bound,
                            std::fabs(blend.vdd + blend.vss - sum[k].value) / sum[k].bound});
  return blend;
}

}  // namespace crossrun::characterise
