#include <algorithm>
#include <cmath>
#include <limits>

#include <gtest/gtest.h>

#include "characterise/playback.hpp"

using namespace crossrun::characterise;

namespace {

const std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320};
const std::vector<double> loads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};

PlaybackPoint point(double written, double direct) {
  PlaybackPoint result;
  result.table = "cell/pin/rise_power/VDD";
  result.written = written;
  result.direct = direct;
  result.bound = std::max(0.05 * std::fabs(direct), 0.05);
  result.ok = std::fabs(written - direct) <= result.bound;
  return result;
}

}  // namespace

TEST(PlaybackDraw, SameSeedGivesTheSamePoints) {
  auto first = draw_points("DFFHQNx1/CLK->QN/rise_power", 1, 2, slews, loads);
  auto again = draw_points("DFFHQNx1/CLK->QN/rise_power", 1, 2, slews, loads);
  EXPECT_EQ(first, again);
  EXPECT_NE(first, draw_points("DFFHQNx1/CLK->QN/rise_power", 2, 2, slews, loads));
  EXPECT_NE(first, draw_points("DFFHQNx1/CLK->QN/fall_power", 1, 2, slews, loads));
}

TEST(PlaybackDraw, InsideThenLastIntervalOffTheGrid) {
  auto points = draw_points("condition", 7, 2, slews, loads);
  ASSERT_EQ(points.size(), 2u);
  auto [slew, load] = points[0];
  EXPECT_LT(slew, slews[slews.size() - 2]);
  EXPECT_LT(load, loads[loads.size() - 2]);
  EXPECT_TRUE(std::find(slews.begin(), slews.end(), slew) == slews.end());
  EXPECT_TRUE(std::find(loads.begin(), loads.end(), load) == loads.end());
  auto [last_slew, last_load] = points[1];
  EXPECT_GT(last_slew, 160);
  EXPECT_LT(last_slew, 320);
  EXPECT_GT(last_load, 23.04);
  EXPECT_LT(last_load, 46.08);
}

TEST(PlaybackDraw, OneAxisConditionHasNoLoad) {
  auto points = draw_points("hidden", 1, 1, slews, {});
  ASSERT_EQ(points.size(), 1u);
  EXPECT_EQ(points[0].second, 0.0);
  EXPECT_GT(points[0].first, 5);
}

TEST(PlaybackWorst, LargestRatioInBothOrders) {
  // 0.5 fJ direct: bound 0.05 fJ; misses of 0.02 and 0.045 fJ
  auto small = point(0.52, 0.5), large = point(0.545, 0.5);
  EXPECT_NEAR(worst_ratio({small, large}), 0.9, 1e-9);
  EXPECT_NEAR(worst_ratio({large, small}), 0.9, 1e-9);
}

TEST(PlaybackWorst, JustPastTheBoundFails) {
  // 2 fJ direct: the bound is 5 % (0.1 fJ), not 0.05 fJ
  EXPECT_LE(worst_ratio({point(2.0999, 2.0)}), 1.0);
  EXPECT_GT(worst_ratio({point(2.1001, 2.0)}), 1.0);
  // 0.2 fJ direct: the bound is 0.05 fJ
  EXPECT_LE(worst_ratio({point(0.2499, 0.2)}), 1.0);
  EXPECT_GT(worst_ratio({point(0.2501, 0.2)}), 1.0);
}

TEST(PlaybackWorst, FailedRunOrNoPointIsNoPass) {
  auto failed = point(0, 0);
  failed.message = "did not converge";
  EXPECT_EQ(worst_ratio({point(0.5, 0.5), failed}), std::numeric_limits<double>::infinity());
  EXPECT_THROW(worst_ratio({}), std::runtime_error);
}
