#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/simulate.hpp"

using namespace crossrun::characterise;

namespace {

// energies in fJ, one per state and supply
SideCheck side_check(std::vector<double> vdd, std::vector<double> vss) {
  SideCheck check;
  check.arc = "ASRx1/RESETN->QN/(!CLK*SETN)/rise";
  for (std::size_t k = 0; k < vdd.size(); ++k) check.states.push_back("state " + std::to_string(k));
  check.vdd = std::move(vdd);
  check.vss = std::move(vss);
  return check;
}

SideCheck judged(std::vector<double> vdd, std::vector<double> vss, std::size_t written = 0) {
  auto check = side_check(std::move(vdd), std::move(vss));
  judge_side_check(check, written);
  return check;
}

}  // namespace

// bound at 0.03 fJ

// Below 1 fJ the bound is 0.03 fJ, which is more than 3 % of the entry.
TEST(SideCheckVerdict, SmallEnergyJustInsideAbsoluteBound) {
  const auto check = judged({0.40, 0.4299}, {0.25, 0.25});
  EXPECT_DOUBLE_EQ(check.bound, 0.03);
  EXPECT_NEAR(check.move, 0.0299, 1e-12);
  EXPECT_LE(check.move, check.bound);
}

TEST(SideCheckVerdict, SmallEnergyJustPastAbsoluteBound) {
  const auto check = judged({0.40, 0.4301}, {0.25, 0.25});
  EXPECT_DOUBLE_EQ(check.bound, 0.03);
  EXPECT_NEAR(check.move, 0.0301, 1e-12);
  EXPECT_GT(check.move, check.bound);
}

// bound at 3 %

TEST(SideCheckVerdict, LargeEnergyJustInsideRelativeBound) {
  const auto check = judged({10.0, 10.29}, {0.25, 0.25});
  EXPECT_NEAR(check.bound, 0.30, 1e-12);
  EXPECT_NEAR(check.move, 0.29, 1e-12);
  EXPECT_LE(check.move, check.bound);
}

TEST(SideCheckVerdict, LargeEnergyJustPastRelativeBound) {
  const auto check = judged({10.0, 10.31}, {0.25, 0.25});
  EXPECT_NEAR(check.bound, 0.30, 1e-12);
  EXPECT_NEAR(check.move, 0.31, 1e-12);
  EXPECT_GT(check.move, check.bound);
}

// the supply kept

// Both supplies have the 0.03 fJ bound here, so the larger spread is kept.
TEST(SideCheckVerdict, LargerVddSpreadIsKept) {
  const auto check = judged({0.40, 0.42}, {0.25, 0.26});
  EXPECT_NEAR(check.move, 0.02, 1e-12);
  EXPECT_DOUBLE_EQ(check.bound, 0.03);
}

TEST(SideCheckVerdict, LargerVssSpreadIsKept) {
  const auto check = judged({0.40, 0.41}, {0.25, 0.29});
  EXPECT_NEAR(check.move, 0.04, 1e-12);
  EXPECT_DOUBLE_EQ(check.bound, 0.03);
  EXPECT_GT(check.move, check.bound);
}

// The ratio to the bound decides, so a large spread on a large VDD entry (0.12 of 0.15 fJ) gives
// way to a smaller one on VSS (0.027 of 0.03 fJ).
TEST(SideCheckVerdict, SpreadNearestItsBoundIsKept) {
  const auto vdd_first = judged({5.0, 5.12}, {0.50, 0.515});
  EXPECT_NEAR(vdd_first.move, 0.12, 1e-12);
  EXPECT_NEAR(vdd_first.bound, 0.15, 1e-12);

  const auto vss_first = judged({5.0, 5.06}, {0.50, 0.527});
  EXPECT_NEAR(vss_first.move, 0.027, 1e-12);
  EXPECT_DOUBLE_EQ(vss_first.bound, 0.03);
}

// Three states: the spread runs from the lowest to the highest, wherever they sit.
TEST(SideCheckVerdict, SpreadSpansEveryState) {
  const auto check = judged({0.41, 0.40, 0.44}, {0.25, 0.25, 0.25}, 1);
  EXPECT_NEAR(check.move, 0.04, 1e-12);
  EXPECT_DOUBLE_EQ(check.bound, 0.03);
}

// written state

// Where 3 % governs, the bound follows the written state's own entry.
TEST(SideCheckVerdict, WrittenStateSetsTheBound) {
  const auto low = judged({10.0, 12.0}, {0.25, 0.25}, 0);
  const auto high = judged({10.0, 12.0}, {0.25, 0.25}, 1);
  EXPECT_NEAR(low.move, 2.0, 1e-12);
  EXPECT_NEAR(high.move, 2.0, 1e-12);
  EXPECT_NEAR(low.bound, 0.30, 1e-12);
  EXPECT_NEAR(high.bound, 0.36, 1e-12);
}

// 0.305 fJ passes 3 % of 10 fJ and stays inside 3 % of 10.305 fJ (0.309 fJ).
TEST(SideCheckVerdict, WrittenStateDecidesTheVerdict) {
  const auto low = judged({10.0, 10.305}, {0.25, 0.25}, 0);
  const auto high = judged({10.0, 10.305}, {0.25, 0.25}, 1);
  EXPECT_GT(low.move, low.bound);
  EXPECT_LE(high.move, high.bound);
}

// garbled checks

TEST(SideCheckVerdict, OneStateThrows) {
  auto check = side_check({0.40}, {0.25});
  EXPECT_THROW(judge_side_check(check, 0), std::invalid_argument);
  auto none = side_check({}, {});
  EXPECT_THROW(judge_side_check(none, 0), std::invalid_argument);
}

TEST(SideCheckVerdict, MismatchedSizesThrow) {
  auto short_vss = side_check({0.40, 0.41}, {0.25});
  EXPECT_THROW(judge_side_check(short_vss, 0), std::invalid_argument);
  auto long_vdd = side_check({0.40, 0.41}, {0.25, 0.26});
  long_vdd.vdd.push_back(0.42);
  EXPECT_THROW(judge_side_check(long_vdd, 0), std::invalid_argument);
  auto extra_state = side_check({0.40, 0.41}, {0.25, 0.26});
  extra_state.states.push_back("state 2");
  EXPECT_THROW(judge_side_check(extra_state, 0), std::invalid_argument);
}

TEST(SideCheckVerdict, NotANumberThrows) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double infinity = std::numeric_limits<double>::infinity();
  auto vdd = side_check({0.40, nan}, {0.25, 0.26});
  EXPECT_THROW(judge_side_check(vdd, 0), std::invalid_argument);
  auto vss = side_check({0.40, 0.41}, {nan, 0.26});
  EXPECT_THROW(judge_side_check(vss, 0), std::invalid_argument);
  auto written = side_check({nan, 0.41}, {0.25, 0.26});
  EXPECT_THROW(judge_side_check(written, 1), std::invalid_argument);
  auto endless = side_check({0.40, 0.41}, {0.25, infinity});
  EXPECT_THROW(judge_side_check(endless, 0), std::invalid_argument);
}

TEST(SideCheckVerdict, WrittenIndexOutOfRangeThrows) {
  auto check = side_check({0.40, 0.41}, {0.25, 0.26});
  EXPECT_THROW(judge_side_check(check, 2), std::out_of_range);
  EXPECT_THROW(judge_side_check(check, std::size_t(-1)), std::out_of_range);
}
