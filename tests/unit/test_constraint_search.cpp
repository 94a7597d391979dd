// The constraint search, its first bracket and the gate at unseen points, on pass and fail functions
// made up for the purpose, so that the true boundary is known exactly.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <vector>

#include "characterise/constraint.hpp"
#include "characterise/constraint_gate.hpp"
#include "liberty/table.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double ps = 1e-12;
const Bracket wide{-256 * ps, 256 * ps};

// A pushout that grows as the data edge nears the clock: 10 % at the boundary, 2 % more a ps.
struct Pushout {
  double boundary;
  int calls = 0;
  std::vector<double> asked;
  Trial operator()(double x) {
    ++calls;
    asked.push_back(x);
    Trial trial;
    trial.measure = pushout_bound + 0.02 * (boundary - x) / ps;
    trial.pass = trial.measure <= pushout_bound;
    return trial;
  }
};

// No measure where the value stored is wrong (below the boundary), and a pushout that does not
// change above it, so nothing can be estimated.
Trial flat(double x, double boundary) {
  Trial trial;
  trial.pass = x >= boundary;
  if (trial.pass) trial.measure = 0.05;
  return trial;
}

}  // namespace

TEST(ConstraintSearch, FindsTheBoundaryWithinTheEndWidth) {
  Pushout criterion{13.3 * ps, 0, {}};
  auto result = search_boundary(std::ref(criterion), {10 * ps, 14 * ps}, wide, pushout_bound);
  ASSERT_TRUE(result.ok) << result.message;
  EXPECT_FALSE(result.widened);
  EXPECT_LE(result.pass_end - result.fail_end, search_end_width * (1 + 1e-9));
  EXPECT_LE(result.fail_end, 13.3 * ps);
  EXPECT_GE(result.pass_end, 13.3 * ps);
  // a measure linear in x is estimated exactly, not to the bracket's width
  EXPECT_TRUE(result.estimated);
  EXPECT_NEAR(result.value, 13.3 * ps, 1e-4 * ps);
  // two ends and three halvings of 4 ps
  EXPECT_EQ(result.runs, 5);
  EXPECT_EQ(criterion.calls, 5);
}

TEST(ConstraintSearch, ABracketThatMissesIsWidenedOnce) {
  Pushout criterion{-37.1 * ps, 0, {}};
  auto result = search_boundary(std::ref(criterion), {20 * ps, 24 * ps}, wide, pushout_bound);
  ASSERT_TRUE(result.ok) << result.message;
  EXPECT_TRUE(result.widened);
  EXPECT_NEAR(result.value, -37.1 * ps, 1e-4 * ps);
  EXPECT_LE(result.pass_end - result.fail_end, search_end_width * (1 + 1e-9));

  // and on the other side
  Pushout late{101.6 * ps, 0, {}};
  auto above = search_boundary(std::ref(late), {20 * ps, 24 * ps}, wide, pushout_bound);
  ASSERT_TRUE(above.ok) << above.message;
  EXPECT_TRUE(above.widened);
  EXPECT_NEAR(above.value, 101.6 * ps, 1e-4 * ps);
}

TEST(ConstraintSearch, ABracketThatCannotHoldTheBoundaryFailsWithItsReason) {
  Pushout beyond{300 * ps, 0, {}};
  auto result = search_boundary(std::ref(beyond), {0, 4 * ps}, wide, pushout_bound);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.message.find("fails at both ends"), std::string::npos) << result.message;
  EXPECT_NE(result.message.find("after widening once"), std::string::npos) << result.message;
  EXPECT_EQ(result.runs, 3);

  Pushout below{-300 * ps, 0, {}};
  auto low = search_boundary(std::ref(below), {0, 4 * ps}, wide, pushout_bound);
  EXPECT_FALSE(low.ok);
  EXPECT_NE(low.message.find("passes at both ends"), std::string::npos) << low.message;

  // the wide bracket itself cannot widen
  auto from_wide = search_boundary(std::ref(beyond), wide, wide, pushout_bound);
  EXPECT_FALSE(from_wide.ok);
  EXPECT_NE(from_wide.message.find("cannot widen"), std::string::npos) << from_wide.message;
}

TEST(ConstraintSearch, APassEndIsWrittenNeverTheFailEnd) {
  const double boundary = 7.3 * ps;
  auto result = search_boundary([&](double x) { return flat(x, boundary); }, {5 * ps, 9 * ps}, wide, pushout_bound);
  ASSERT_TRUE(result.ok) << result.message;
  EXPECT_FALSE(result.estimated);
  EXPECT_EQ(result.value, result.pass_end);
  EXPECT_NE(result.value, result.fail_end);
  EXPECT_TRUE(flat(result.value, boundary).pass);
  EXPECT_FALSE(flat(result.fail_end, boundary).pass);
}

// Below the boundary nothing is stored, so there is no measure at the fail end: the bracket halves on
// to a sixteenth of the end width and the pass end is written, never the fail end.
TEST(ConstraintSearch, AFailEndWithoutMeasureHalvesOn) {
  const double boundary = 7.3 * ps;
  auto criterion = [&](double x) {
    Trial trial;
    trial.pass = x >= boundary;
    if (trial.pass) trial.measure = pushout_bound - 0.02 * (x - boundary) / ps;
    return trial;
  };
  auto result = search_boundary(criterion, {5 * ps, 9 * ps}, wide, pushout_bound);
  ASSERT_TRUE(result.ok) << result.message;
  EXPECT_FALSE(result.estimated);
  EXPECT_LE(result.pass_end - result.fail_end, search_end_width / 16 * (1 + 1e-9));
  EXPECT_EQ(result.value, result.pass_end);
  EXPECT_GE(result.value, boundary);
  EXPECT_LE(result.value - boundary, search_end_width / 16);
  // two ends, three halvings to 0.5 ps and four more
  EXPECT_EQ(result.runs, 9);
}

// A fail end with a measure past the bound is interpolated as soon as the bracket is 0.5 ps wide,
// with no halving beyond.
TEST(ConstraintSearch, AFailEndWithAMeasureStopsAtTheEndWidth) {
  Pushout criterion{7.3 * ps, 0, {}};
  auto result = search_boundary(std::ref(criterion), {5 * ps, 9 * ps}, wide, pushout_bound);
  ASSERT_TRUE(result.ok);
  EXPECT_NEAR(result.pass_end - result.fail_end, search_end_width, 1e-6 * ps);
  EXPECT_EQ(result.runs, 5);
}

TEST(ConstraintSearch, AFailedRunEndsTheSearchWithItsMessage) {
  int calls = 0;
  auto criterion = [&](double x) {
    Trial trial;
    if (++calls == 3) trial.message = "timestep too small";
    trial.pass = x > 0;
    return trial;
  };
  auto result = search_boundary(criterion, {-2 * ps, 2 * ps}, wide, pushout_bound);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.message.find("timestep too small"), std::string::npos);
}

TEST(ConstraintSearch, ACriterionThatPassesBelowAndFailsAboveIsNotMonotone) {
  auto inverted = [](double x) {
    Trial trial;
    trial.pass = x < 0;
    return trial;
  };
  auto result = search_boundary(inverted, {-2 * ps, 2 * ps}, wide, pushout_bound);
  EXPECT_FALSE(result.ok);
  EXPECT_NE(result.message.find("not monotone"), std::string::npos);
}

TEST(ConstraintSearch, TheTrialCountIsLimited) {
  Pushout criterion{0.3 * ps, 0, {}};
  auto result = search_boundary(std::ref(criterion), {-2 * ps, 2 * ps}, wide, pushout_bound, 1e-30);
  EXPECT_FALSE(result.ok);
  EXPECT_EQ(result.runs, max_search_trials);
  EXPECT_THROW(search_boundary(std::ref(criterion), {2 * ps, -2 * ps}, wide, pushout_bound), std::invalid_argument);
}

// the first bracket

TEST(ConstraintStart, ExtrapolatesAlongTheRowThenTheColumn) {
  const double none = std::numeric_limits<double>::quiet_NaN();
  // 3 by 3, rows constrained, columns related
  std::vector<double> values = {10 * ps, 13 * ps, none, 12 * ps, none, none, 15 * ps, none, none};
  auto row = extrapolated_start(values, 3, 3, 0, 2);
  ASSERT_TRUE(row);
  EXPECT_NEAR(0.5 * (row->low + row->high), 16 * ps, 1e-6 * ps);
  EXPECT_NEAR(row->high - row->low, 4 * ps, 1e-6 * ps);

  auto column = extrapolated_start({10 * ps, none, 12 * ps, none, 15 * ps, none}, 3, 2, 2, 1);
  ASSERT_TRUE(column);   // one neighbour along the row, none along the column: the one neighbour
  EXPECT_NEAR(0.5 * (column->low + column->high), 15 * ps, 1e-6 * ps);
  auto down = extrapolated_start({10 * ps, 11 * ps, 13 * ps, none, none, none}, 3, 2, 2, 0);
  ASSERT_TRUE(down);
  EXPECT_NEAR(0.5 * (down->low + down->high), 16 * ps, 1e-6 * ps);   // 13 + (13 - 10)
}

TEST(ConstraintStart, PlaneThenOneNeighbourThenNone) {
  const double none = std::numeric_limits<double>::quiet_NaN();
  std::vector<double> values = {10 * ps, 14 * ps, 11 * ps, none};
  auto plane = extrapolated_start(values, 2, 2, 1, 1);
  ASSERT_TRUE(plane);
  EXPECT_NEAR(0.5 * (plane->low + plane->high), 15 * ps, 1e-6 * ps);
  EXPECT_NEAR(plane->high - plane->low, 4 * ps, 1e-6 * ps);

  auto single = extrapolated_start({10 * ps, none}, 1, 2, 0, 1);
  ASSERT_TRUE(single);
  EXPECT_NEAR(0.5 * (single->low + single->high), 10 * ps, 1e-6 * ps);
  EXPECT_NEAR(single->high - single->low, 16 * ps, 1e-6 * ps);

  EXPECT_FALSE(extrapolated_start({none, none}, 1, 2, 0, 0));
  EXPECT_THROW(extrapolated_start({none, none}, 1, 2, 1, 0), std::out_of_range);
}

TEST(ConstraintStart, NeighboursFarApartOpenAWiderBracket) {
  // 17 ps apart: the width doubles from 4 ps until it holds 17 ps; 16 ps apart stays at 16 ps
  auto start = extrapolated_start({0, 17 * ps, std::numeric_limits<double>::quiet_NaN()}, 1, 3, 0, 2);
  ASSERT_TRUE(start);
  EXPECT_NEAR(start->high - start->low, 32 * ps, 1e-6 * ps);
  auto sixteen = extrapolated_start({0, 16 * ps, std::numeric_limits<double>::quiet_NaN()}, 1, 3, 0, 2);
  ASSERT_TRUE(sixteen);
  EXPECT_NEAR(sixteen->high - sixteen->low, 16 * ps, 1e-6 * ps);
  EXPECT_NEAR(0.5 * (start->low + start->high), 34 * ps, 1e-6 * ps);
}

// the gate at unseen points

TEST(ConstraintGate, BoundIsFivePercentOrTwoPicoseconds) {
  EXPECT_DOUBLE_EQ(gate_bound(10 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(gate_bound(-10 * ps), 2 * ps);
  EXPECT_NEAR(gate_bound(100 * ps), 5 * ps, 1e-9 * ps);
  EXPECT_NEAR(gate_bound(-100 * ps), 5 * ps, 1e-9 * ps);
  // just past the point where 5 % takes over
  EXPECT_GT(gate_bound(40.1 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(gate_bound(39.9 * ps), 2 * ps);
  EXPECT_THROW(gate_bound(std::numeric_limits<double>::quiet_NaN()), std::invalid_argument);
}

namespace {

// A true boundary surface over (constrained, related) slews in ps whose four corners all differ, and
// a 7x7 table written from it with an offset. The gate looks the table up off the grid in both axes
// and in the last interval of both.
const std::vector<double> slews = {5, 10, 20, 40, 80, 160, 320};

double surface(double constrained, double related) { return (6 + 0.09 * constrained - 0.05 * related) * ps; }

liberty::Table written_table(double offset) {
  liberty::Table table;
  table.index_1 = slews;
  table.index_2 = slews;
  for (double constrained : slews)
    for (double related : slews) table.values.push_back((surface(constrained, related) + offset) / ps);
  return table;
}

GatePoint gate_at(const liberty::Table& table, double constrained, double related, double bend = 0) {
  // the cell passes above its true boundary, which bends away from the plane between grid points
  const double boundary = surface(constrained, related) + bend;
  auto trial = [&](double x) {
    Trial result;
    result.pass = x >= boundary;
    return result;
  };
  return gate_point(trial, table.lookup(constrained, related) * ps);
}

}  // namespace

TEST(ConstraintGate, ARightTablePassesInsideAndInTheLastInterval) {
  auto table = written_table(0);
  EXPECT_TRUE(gate_at(table, 27, 63).judgement.ok);
  EXPECT_TRUE(gate_at(table, 250, 190).judgement.ok);
}

TEST(ConstraintGate, ATableThreePicosecondsOffFailsEitherWay) {
  // optimistic: less setup than the cell needs
  auto optimistic = gate_at(written_table(-3 * ps), 27, 63);
  EXPECT_FALSE(optimistic.judgement.ok);
  EXPECT_NE(optimistic.judgement.message.find("toward passing"), std::string::npos);
  // pessimistic: more than it needs
  auto pessimistic = gate_at(written_table(3 * ps), 250, 190);
  EXPECT_FALSE(pessimistic.judgement.ok);
  EXPECT_NE(pessimistic.judgement.message.find("toward failure"), std::string::npos);
}

TEST(ConstraintGate, ASurfaceThatBendsHalfAPicosecondBetweenGridPointsPasses) {
  auto table = written_table(0);
  EXPECT_TRUE(gate_at(table, 27, 63, 0.5 * ps).judgement.ok);
  EXPECT_TRUE(gate_at(table, 250, 190, -0.5 * ps).judgement.ok);
}

// A hold of -10 ps: the runs go to -8 ps (toward passing) and -12 ps (toward failure), never to a
// fraction of the value, which would move a negative hold the wrong way.
TEST(ConstraintGate, ANegativeHoldMovesTheRightWay) {
  std::vector<double> asked;
  auto trial = [&](double x) {
    asked.push_back(x);
    Trial result;
    result.pass = x >= -10.4 * ps;
    return result;
  };
  auto point = gate_point(trial, -10 * ps);
  EXPECT_TRUE(point.judgement.ok);
  ASSERT_EQ(asked.size(), 2u);
  EXPECT_NEAR(asked[0], -8 * ps, 1e-6 * ps);
  EXPECT_NEAR(asked[1], -12 * ps, 1e-6 * ps);
  // a hold of -60 ps moves by 3 ps
  asked.clear();
  gate_point(trial, -60 * ps);
  EXPECT_NEAR(asked[0], -57 * ps, 1e-6 * ps);
  EXPECT_NEAR(asked[1], -63 * ps, 1e-6 * ps);
}

TEST(ConstraintGate, AFailedRunIsAMiss) {
  Trial ran_pass;
  ran_pass.pass = true;
  Trial ran_fail;
  Trial broken;
  broken.message = "did not converge";
  EXPECT_TRUE(judge_gate(ran_pass, ran_fail).ok);
  EXPECT_FALSE(judge_gate(broken, ran_fail).ok);
  EXPECT_FALSE(judge_gate(ran_pass, broken).ok);
  EXPECT_FALSE(judge_gate(ran_fail, ran_fail).ok);
  EXPECT_FALSE(judge_gate(ran_pass, ran_pass).ok);
}

// the gate's report: the worst margin over its points, whichever comes first, and every miss listed
// with its measured error
namespace {

ConstraintGatePoint gate_result(const std::string& table, double written, double boundary, bool ok) {
  ConstraintGatePoint point;
  point.table = table;
  point.constrained = 27;
  point.related = 63;
  point.written = written;
  point.bound = 2;
  point.ok = ok;
  point.searched = true;
  point.boundary = boundary;
  if (!ok) point.message = "passes at the written value moved toward failure by the bound";
  return point;
}

}  // namespace

TEST(ConstraintGateReport, WorstMarginInBothOrders) {
  const auto near = gate_result("F/D->CLK/setup_rising/rise", 10.0, 11.3, true);   // margin 0.7 ps
  const auto far = gate_result("F/D->CLK/setup_rising/fall", -4.0, -3.2, true);    // margin 1.2 ps
  EXPECT_NEAR(near.margin(), 0.7, 1e-12);
  EXPECT_NEAR(far.error(), -0.8, 1e-12);
  for (const auto& points : {std::vector<ConstraintGatePoint>{near, far}, std::vector<ConstraintGatePoint>{far, near}}) {
    const std::string report = gate_report(points);
    EXPECT_NE(report.find("worst margin 0.700 ps; 0 of 2 points miss"), std::string::npos) << report;
    EXPECT_EQ(gate_misses(points), "");
  }
}

TEST(ConstraintGateReport, AMissIsCountedAndListedWithItsError) {
  // written 3.1 ps above the boundary: past the 2 ps bound, margin -1.1 ps
  const auto miss = gate_result("F/D->CLK/hold_rising/fall", 40.0, 36.9, false);
  const auto pass = gate_result("F/D->CLK/setup_rising/fall", -4.0, -3.2, true);
  const std::string report = gate_report({pass, miss});
  EXPECT_NE(report.find("worst margin -1.100 ps; 1 of 2 points miss"), std::string::npos) << report;
  EXPECT_EQ(gate_misses({pass, miss}),
            "F/D->CLK/hold_rising/fall\tconstrained=27 related=63\tmisses the constraint gate: written 40.000 ps, direct "
            "36.900 ps, error +3.100 ps against 2.000 ps; passes at the written value moved toward failure by the bound\n");
  // a point whose runs could not be judged is a miss too
  ConstraintGatePoint broken;
  broken.table = "F/CLK->CLK/min_pulse_width/D/rise";
  broken.message = "reference run: did not converge";
  EXPECT_NE(gate_report({broken}).find("no point searched; 1 of 1 points miss"), std::string::npos);
  EXPECT_NE(gate_misses({broken}).find("reference run: did not converge"), std::string::npos);
  EXPECT_NE(gate_report({}).find("no constraint arcs"), std::string::npos);
}

namespace {

// GCLK held low at 0.7 V VDD with a triangular runt of `peak` (share of VDD) from 100 to 140 ps, on
// a 1 ps grid to 400 ps
struct Runt {
  std::vector<double> time, output;
  Runt(double peak, double start = 100 * ps, double rail = 0) {
    const double vdd = 0.7, sign = rail > 0 ? -1 : 1;
    for (int k = 0; k <= 400; ++k) {
      const double t = k * ps;
      const double share = t < start || t > start + 40 * ps ? 0 : peak * (1 - std::fabs(t - start - 20 * ps) / (20 * ps));
      time.push_back(t);
      output.push_back(rail + sign * share * vdd);
    }
  }
};

}  // namespace

TEST(StillCriterion, ARuntOfNinePercentPassesAndElevenFails) {
  const Runt small(0.09), large(0.11);
  const auto passing = still_criterion(small.time, small.output, 0.7, false, 50 * ps);
  EXPECT_TRUE(passing.message.empty()) << passing.message;
  EXPECT_NEAR(passing.excursion, 0.09, 1e-9);
  EXPECT_TRUE(passing.pass);
  const auto failing = still_criterion(large.time, large.output, 0.7, false, 50 * ps);
  EXPECT_NEAR(failing.excursion, 0.11, 1e-9);
  EXPECT_FALSE(failing.pass);
  // the same from the high rail
  const Runt high(0.11, 100 * ps, 0.7);
  EXPECT_FALSE(still_criterion(high.time, high.output, 0.7, true, 50 * ps).pass);
  EXPECT_TRUE(still_criterion(Runt(0.09, 100 * ps, 0.7).time, Runt(0.09, 100 * ps, 0.7).output, 0.7, true, 50 * ps).pass);
}

TEST(StillCriterion, ARuntBeforeTheEventIsNotCounted) {
  const Runt early(0.5, 100 * ps);
  const auto reading = still_criterion(early.time, early.output, 0.7, false, 150 * ps);
  EXPECT_TRUE(reading.message.empty()) << reading.message;
  EXPECT_NEAR(reading.excursion, 0, 1e-12);
  EXPECT_TRUE(reading.pass);
  // the event starting inside the runt: off the rail at the event, so the trial cannot be judged
  const auto inside = still_criterion(early.time, early.output, 0.7, false, 120 * ps);
  EXPECT_FALSE(inside.message.empty());
  EXPECT_FALSE(inside.pass);
}

TEST(StillCriterion, AMissingOrEmptyWaveformCannotBeJudged) {
  const Runt runt(0.05);
  EXPECT_FALSE(still_criterion({}, {}, 0.7, false, 50 * ps).message.empty());
  EXPECT_FALSE(still_criterion(runt.time, runt.output, 0.7, false, 500 * ps).message.empty());
  std::vector<double> short_output(runt.output.begin(), runt.output.end() - 1);
  EXPECT_FALSE(still_criterion(runt.time, short_output, 0.7, false, 50 * ps).message.empty());
}

TEST(StillCriterion, DistancesTakeTheLargestAndLeastInBothOrders) {
  const std::vector<double> time{0, 1, 2, 3};
  EXPECT_DOUBLE_EQ(*largest_distance(time, {0, 0.3, 0.1, 0}, 0, 0.5), 0.3);
  EXPECT_DOUBLE_EQ(*largest_distance(time, {0, 0.1, 0.3, 0}, 0, 0.5), 0.3);
  EXPECT_DOUBLE_EQ(*least_distance(time, {0, 0.6, 0.4, 0.5}, 0.7, 1), 0.1);
  EXPECT_DOUBLE_EQ(*least_distance(time, {0, 0.4, 0.6, 0.5}, 0.7, 1), 0.1);
  // the value at `from` is interpolated and counts
  EXPECT_DOUBLE_EQ(*largest_distance(time, {0, 0.2, 0, 0}, 0, 1.5), 0.1);
  EXPECT_FALSE(largest_distance(time, {0, 0, 0, 0}, 0, 3.5));
}

// a pulse width searched in several states is written as their entry-wise largest
TEST(StateTables, TheLargestEntryOfEachStateIsWrittenInBothOrders) {
  const StateTable first{"(CLK * !D)", {20, 31, 40}}, second{"(CLK * D)", {22, 30, 41}};
  for (const auto& order : {std::vector<StateTable>{first, second}, std::vector<StateTable>{second, first}}) {
    const auto largest = largest_over_states(order);
    EXPECT_EQ(largest.values, (std::vector<double>{22, 31, 41}));
    EXPECT_TRUE(largest.missing.empty());
  }
  const auto one = largest_over_states({first});
  EXPECT_EQ(one.values, first.values);
}

TEST(StateTables, AStateWithoutATableLeavesTheTableOut) {
  const StateTable found{"(CLK * !D)", {20, 31, 40}}, failed{"(CLK * D)", {}};
  for (const auto& order : {std::vector<StateTable>{found, failed}, std::vector<StateTable>{failed, found}}) {
    const auto largest = largest_over_states(order);
    EXPECT_TRUE(largest.values.empty());
    EXPECT_EQ(largest.missing, "(CLK * D)");
  }
}

TEST(StateTables, GarbledStatesThrow) {
  EXPECT_THROW(largest_over_states({}), std::invalid_argument);
  EXPECT_THROW(largest_over_states({{"a", {1, 2}}, {"b", {1, 2, 3}}}), std::invalid_argument);
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(largest_over_states({{"a", {1, 2}}, {"b", {1, nan}}}), std::invalid_argument);
  EXPECT_THROW(largest_over_states({{"a", {nan, 2}}, {"b", {1, 1}}}), std::invalid_argument);
  EXPECT_THROW(largest_over_states({{"a", {nan, 2}}}), std::invalid_argument);
}

namespace {

ConstraintStimulus pulse_state(const std::string& name) {
  ConstraintStimulus stimulus;
  stimulus.arc = "CELL/CLK->CLK/min_pulse_width/(D)+(SE)/fall";
  stimulus.timing_type = "min_pulse_width";
  stimulus.state_name = name;
  return stimulus;
}

std::vector<ConstraintPoint> kept_points(const std::string& state, const std::vector<double>& slews, const std::vector<double>& values) {
  std::vector<ConstraintPoint> points;
  for (std::size_t k = 0; k < slews.size(); ++k) {
    ConstraintPoint point;
    point.arc = "CELL/CLK->CLK/min_pulse_width/(D)+(SE)/fall";
    point.state = state;
    point.constrained_slew = point.related_slew = slews[k];
    point.ok = true;
    point.value = point.fail_end = point.pass_end = values[k];
    points.push_back(point);
  }
  return points;
}

}  // namespace

// The gate tries a pulse width in the state whose kept table is largest at its point. The two
// states' tables cross between 10 and 20 ps: at 12 ps the first is 30.4 and the second 30.0, at
// 17 ps 31.4 against 32.5, and at 50 ps, in the last interval, 47.5 against 44.
TEST(SettingState, TheStateLargestAtThePointInBothOrders) {
  const std::vector<double> slews = {5, 10, 20, 40, 80};
  const std::vector<double> first = {29, 30, 32, 40, 70}, second = {27, 29, 34, 38, 62};
  auto kept = kept_points("(CLK * D)", slews, first);
  const auto more = kept_points("(CLK * SE)", slews, second);
  kept.insert(kept.end(), more.begin(), more.end());
  const liberty::Table written{slews, {}, {29, 30, 34, 40, 70}};
  for (const bool swapped : {false, true}) {
    std::vector<ConstraintStimulus> states = {pulse_state("(CLK * D)"), pulse_state("(CLK * SE)")};
    if (swapped) std::swap(states[0], states[1]);
    EXPECT_EQ(setting_state(states, kept, written, 12, 12).state_name, "(CLK * D)");
    EXPECT_EQ(setting_state(states, kept, written, 17, 17).state_name, "(CLK * SE)");
    EXPECT_EQ(setting_state(states, kept, written, 50, 50).state_name, "(CLK * D)");
    EXPECT_EQ(setting_state(states, kept, written, 20, 20).state_name, "(CLK * SE)");
    // between the crossing (13.3 ps) and the nearest entry: 30.8 against 31.0
    EXPECT_EQ(setting_state(states, kept, written, 14, 14).state_name, "(CLK * SE)");
  }
}

TEST(SettingState, AMissingKeptEntryOrAStaleWrittenTableThrows) {
  const std::vector<double> slews = {5, 10, 20};
  auto kept = kept_points("(CLK * D)", slews, {29, 30, 32});
  const auto more = kept_points("(CLK * SE)", slews, {27, 29, 34});
  kept.insert(kept.end(), more.begin(), more.end());
  const std::vector<ConstraintStimulus> states = {pulse_state("(CLK * D)"), pulse_state("(CLK * SE)")};
  EXPECT_NO_THROW(setting_state(states, kept, {slews, {}, {29, 30, 34}}, 7, 7));
  // the writer prints six digits, so a kept 33.876543 is written as 33.8765
  auto rounded = kept;
  rounded[5].value = 33.876543;
  EXPECT_NO_THROW(setting_state(states, rounded, {slews, {}, {29, 30, 33.8765}}, 7, 7));
  // one state's entry missing, failed, or of another arc
  for (int garble : {0, 1, 2}) {
    auto broken = kept;
    if (garble == 0) broken.erase(broken.begin() + 4);
    if (garble == 1) broken[4].ok = false;
    if (garble == 2) broken[4].arc += "x";
    EXPECT_THROW(setting_state(states, broken, {slews, {}, {29, 30, 34}}, 7, 7), std::runtime_error) << garble;
  }
  // a written entry just past the kept largest, or the first state's and not the largest
  EXPECT_THROW(setting_state(states, kept, {slews, {}, {29, 30, 34.001}}, 7, 7), std::runtime_error);
  EXPECT_THROW(setting_state(states, kept, {slews, {}, {29, 30, 32}}, 7, 7), std::runtime_error);
  EXPECT_THROW(setting_state({}, kept, {slews, {}, {29, 30, 34}}, 7, 7), std::invalid_argument);
}

namespace {

// QN from VDD to 0 in a 10 ps ramp whose middle comes `middle` after the clock edge at 100 ps, then,
// where `back` is set, up again to VDD 50 ps later
struct FallingOutput {
  std::vector<double> time, output;
  FallingOutput(double middle, bool back = false) {
    const double vdd = 0.7, at = 100 * ps + middle;
    time = {0, at - 5 * ps, at + 5 * ps, 400 * ps};
    output = {vdd, vdd, 0, 0};
    if (back) {
      time = {0, at - 5 * ps, at + 5 * ps, at + 50 * ps, at + 60 * ps, 400 * ps};
      output = {vdd, vdd, 0, 0, vdd, vdd};
    }
  }
};

}  // namespace

// A recovery stores D at the clock edge and QN falls there; its delay may be 10 % later than with the
// control released far from the clock (20 ps here).
TEST(RecoveryCriterion, APushoutOfNinePercentPassesAndElevenFails) {
  const double vdd = 0.7, capture = 100 * ps, reference = 20 * ps;
  for (const auto& [middle, pass] : std::vector<std::pair<double, bool>>{{21.8 * ps, true}, {22.2 * ps, false}}) {
    FallingOutput qn(middle);
    const auto reading = edge_reading(qn.time, qn.output, vdd, 0.5 * vdd, false, capture);
    ASSERT_TRUE(reading.stored);
    EXPECT_NEAR(reading.delay, middle, 1e-6 * ps);
    EXPECT_EQ(pushout(reading.delay, reference) <= pushout_bound, pass) << middle / ps;
  }
  // the edge ends at the other rail: the wrong value is stored
  FallingOutput back(10 * ps, true);
  EXPECT_FALSE(edge_reading(back.time, back.output, vdd, 0.5 * vdd, false, capture).stored);
  // read as a rise, a fall stores nothing
  FallingOutput fall(10 * ps);
  EXPECT_FALSE(edge_reading(fall.time, fall.output, vdd, 0.5 * vdd, true, capture).stored);
  // a missing or garbled waveform stores nothing, and no reference cannot be judged
  EXPECT_FALSE(edge_reading({}, {}, vdd, 0.5 * vdd, false, capture).stored);
  EXPECT_FALSE(edge_reading({0, 1 * ps}, {vdd}, vdd, 0.5 * vdd, false, capture).stored);
  EXPECT_THROW(pushout(10 * ps, 0), std::invalid_argument);
}

// A removal keeps the level that the control set: QN stays high through the clock edge, and a runt
// from that rail fails just past the 10 % band and passes just inside it.
TEST(RemovalCriterion, ARuntJustPastTheBandFailsAndOneJustInsidePasses) {
  const double vdd = 0.7, event = 50 * ps;
  for (const auto& [dip, pass] : std::vector<std::pair<double, bool>>{{0.095, true}, {0.105, false}, {0, true}, {1, false}}) {
    const std::vector<double> time = {0, 100 * ps, 110 * ps, 120 * ps, 400 * ps};
    const std::vector<double> qn = {vdd, vdd, (1 - dip) * vdd, vdd, dip == 1 ? 0 : vdd};
    const auto reading = still_criterion(time, qn, vdd, true, event);
    EXPECT_TRUE(reading.message.empty()) << reading.message;
    EXPECT_EQ(reading.pass, pass) << dip;
    EXPECT_NEAR(reading.excursion, dip, 1e-12);
  }
}
