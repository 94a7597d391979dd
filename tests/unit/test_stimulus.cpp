#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "liberty/liberty.hpp"
#include "stimulus/waveform.hpp"

using namespace crossrun;
using namespace crossrun::stimulus;

namespace {

constexpr double ps = 1e-12;

// A made-up driver waveform in the kit's shape. Each row is the 4 ps row scaled, and the
// 10% to 90% time of a row equals its slew.
liberty::Table driver_table(double stretch = 1.0) {
  liberty::Table table;
  table.index_1 = {4, 8, 16, 32};
  table.index_2 = {0, 0.05, 0.1, 0.3, 0.5, 0.7, 0.9, 0.95, 1};
  const std::vector<double> base = {0, 0.3, 0.5, 1.3, 2.1, 3.0, 4.5, 5.2, 6.0};
  for (double slew : table.index_1)
    for (double time : base) table.values.push_back(time * slew / 4 * stretch);
  return table;
}

double ten_to_ninety(const DriverEdge& edge) { return edge.time_at(0.9) - edge.time_at(0.1); }

}  // namespace

// driver edge

TEST(DriverEdge, TenToNinetyEqualsTheSlew) {
  auto table = driver_table();
  for (double slew : {8.0, 11.0, 27.5, 50.0, 2.5}) {
    auto edge = driver_edge(table, slew * ps, ps);
    EXPECT_NEAR(ten_to_ninety(edge), slew * ps, 1e-9 * ps) << slew;
    EXPECT_NEAR(edge.duration(), 6.0 * slew / 4 * ps, 1e-9 * ps) << slew;
    EXPECT_EQ(edge.time.front(), 0.0);
    EXPECT_EQ(edge.fraction, table.index_2);
  }
}

TEST(DriverEdge, TimeAtInterpolatesBetweenVoltages) {
  auto edge = driver_edge(driver_table(), 8 * ps, ps);
  // rows at 8 ps are twice the base row
  EXPECT_NEAR(edge.time_at(0.2), (1.0 + 2.6) / 2 * ps, 1e-9 * ps);
  EXPECT_NEAR(edge.time_at(0.98), (10.4 + 0.6 * 1.6) * ps, 1e-9 * ps);
  EXPECT_NEAR(edge.time_at(1.0), 12.0 * ps, 1e-9 * ps);
  EXPECT_THROW(edge.time_at(1.01), std::out_of_range);
  EXPECT_THROW(edge.time_at(-0.01), std::out_of_range);
}

TEST(DriverEdge, TimesThatDoNotRiseThrow) {
  auto table = driver_table();
  table.values[3] = table.values[2];   // 4 ps row, 0.3 and 0.1 at the same time
  EXPECT_THROW(driver_edge(table, 4 * ps, ps), std::invalid_argument);
  table = driver_table();
  table.values[12] = 0.5;              // 8 ps row, 0.3 before 0.1
  EXPECT_THROW(driver_edge(table, 8 * ps, ps), std::invalid_argument);
}

TEST(DriverEdge, VoltagesNotSpanningTheSwingThrow) {
  auto table = driver_table();
  table.index_2.back() = 0.99;
  EXPECT_THROW(driver_edge(table, 8 * ps, ps), std::invalid_argument);
  EXPECT_THROW(driver_edge(driver_table(), 0.0, ps), std::invalid_argument);
  EXPECT_THROW(driver_edge(driver_table(), -4 * ps, ps), std::invalid_argument);
}

// pin waveform

TEST(PinWaveform, FallMirrorsRise) {
  auto table = driver_table();
  const double vdd = 0.7;
  auto pwl = pin_waveform(vdd, false, {{100 * ps, true, 11 * ps}, {300 * ps, false, 11 * ps}}, table, table, ps);
  auto edge = driver_edge(table, 11 * ps, ps);
  const std::size_t points = edge.time.size();
  ASSERT_EQ(pwl.time.size(), 1 + 2 * points);
  EXPECT_EQ(pwl.time[0], 0.0);
  EXPECT_EQ(pwl.value[0], 0.0);
  for (std::size_t i = 0; i < points; ++i) {
    const std::size_t rise = 1 + i, fall = 1 + points + i;
    EXPECT_NEAR(pwl.time[rise], 100 * ps + edge.time[i], 1e-9 * ps);
    EXPECT_NEAR(pwl.time[fall] - pwl.time[rise], 200 * ps, 1e-9 * ps);
    EXPECT_NEAR(pwl.value[rise] + pwl.value[fall], vdd, 1e-12);
    EXPECT_NEAR(pwl.value[rise], vdd * edge.fraction[i], 1e-12);
  }
}

TEST(PinWaveform, EachEdgeUsesItsOwnTable) {
  auto rise = driver_table(), fall = driver_table(1.5);
  auto pwl = pin_waveform(0.7, true, {{50 * ps, false, 8 * ps}, {200 * ps, true, 8 * ps}}, rise, fall, ps);
  auto fall_edge = driver_edge(fall, 8 * ps, ps), rise_edge = driver_edge(rise, 8 * ps, ps);
  const std::size_t points = fall_edge.time.size();
  EXPECT_NEAR(pwl.time[points], 50 * ps + fall_edge.duration(), 1e-9 * ps);
  EXPECT_NEAR(pwl.time.back(), 200 * ps + rise_edge.duration(), 1e-9 * ps);
  EXPECT_EQ(pwl.value[0], 0.7);
  EXPECT_EQ(pwl.value[points], 0.0);
  EXPECT_EQ(pwl.value.back(), 0.7);
}

TEST(PinWaveform, TouchingPointsAreMerged) {
  auto table = driver_table();
  double duration = driver_edge(table, 8 * ps, ps).duration();
  auto pwl = pin_waveform(0.7, false, {{0, true, 8 * ps}, {duration, false, 8 * ps}}, table, table, ps);
  EXPECT_EQ(pwl.time.size(), 2 * table.index_2.size() - 1);
  for (std::size_t i = 1; i < pwl.time.size(); ++i) EXPECT_GT(pwl.time[i], pwl.time[i - 1]);
  EXPECT_EQ(pwl.value.back(), 0.0);
}

TEST(PinWaveform, OverlappingEdgesThrow) {
  auto table = driver_table();
  double duration = driver_edge(table, 8 * ps, ps).duration();
  EXPECT_THROW(pin_waveform(0.7, false, {{10 * ps, true, 8 * ps}, {10 * ps + duration * 0.99, false, 8 * ps}},
                            table, table, ps),
               std::invalid_argument);
  EXPECT_THROW(pin_waveform(0.7, false, {{100 * ps, true, 8 * ps}, {50 * ps, false, 8 * ps}}, table, table, ps),
               std::invalid_argument);
  EXPECT_THROW(pin_waveform(0.7, false, {{-1 * ps, true, 8 * ps}}, table, table, ps), std::invalid_argument);
}

TEST(PinWaveform, EdgeThatDoesNotChangeTheLevelThrows) {
  auto table = driver_table();
  EXPECT_THROW(pin_waveform(0.7, false, {{10 * ps, true, 8 * ps}, {100 * ps, true, 8 * ps}}, table, table, ps),
               std::invalid_argument);
  EXPECT_THROW(pin_waveform(0.7, false, {{10 * ps, false, 8 * ps}}, table, table, ps), std::invalid_argument);
  EXPECT_THROW(pin_waveform(0.7, true, {{10 * ps, true, 8 * ps}}, table, table, ps), std::invalid_argument);
}

TEST(PinWaveform, SpiceText) {
  Pwl pwl{{0, 1.5e-11, 2.25e-11}, {0, 0.35, 0.7}};
  EXPECT_EQ(pwl.spice(), "pwl(0 0 1.5e-11 0.35 2.25e-11 0.7)");
  EXPECT_EQ((Pwl{{0}, {0.7}}).spice(), "pwl(0 0.7)");
  EXPECT_THROW((Pwl{{0, 1}, {0}}).spice(), std::invalid_argument);
}

// kit tables

TEST(DriverEdge, KitWaveformsKeepTheSlew) {
  const char* flow = std::getenv("FLOW_HOME");
  ASSERT_NE(flow, nullptr) << "FLOW_HOME is not set";
  std::ifstream file(std::string(flow) + "/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib");
  ASSERT_TRUE(file) << "kit Liberty missing";
  std::stringstream text;
  text << file.rdbuf();

  // the header alone, closed where the first cell begins
  auto cells = text.str().find("\n  cell (");
  ASSERT_NE(cells, std::string::npos);
  auto library = liberty::parse(text.str().substr(0, cells) + "\n}\n", "kit header");
  auto groups = library.children("normalized_driver_waveform");
  ASSERT_GE(groups.size(), 2u);
  for (const auto* group : groups) {
    auto table = liberty::read_table(*group);
    for (double slew : {5.0, 17.0, 320.0, 500.0}) {
      auto edge = driver_edge(table, slew * ps, ps);
      EXPECT_NEAR(ten_to_ninety(edge), slew * ps, 1e-6 * slew * ps) << slew;
    }
  }
}

TEST(PinWaveform, PlainRampSetsAStateWithTwoPoints) {
  crossrun::liberty::Table unused;
  auto pwl = crossrun::stimulus::pin_waveform(0.7, false, {{100e-12, true, 20e-12, false}}, unused, unused, 1e-12);
  ASSERT_EQ(pwl.time.size(), 3u);
  EXPECT_DOUBLE_EQ(pwl.time[1], 100e-12);
  EXPECT_DOUBLE_EQ(pwl.time[2], 125e-12);
  EXPECT_DOUBLE_EQ(pwl.value[2], 0.7);
}

// superposed edges

TEST(SuperposedWaveform, EdgesApartGiveThePinWaveform) {
  auto rise = driver_table(), fall = driver_table(1.5);
  const std::vector<Edge> edges = {{50 * ps, false, 8 * ps}, {200 * ps, true, 11 * ps}};
  auto plain = pin_waveform(0.7, true, edges, rise, fall, ps);
  auto summed = superposed_waveform(0.7, true, edges, rise, fall, ps);
  ASSERT_EQ(summed.time.size(), plain.time.size());
  for (std::size_t i = 0; i < plain.time.size(); ++i) {
    EXPECT_NEAR(summed.time[i], plain.time[i], 1e-9 * ps);
    EXPECT_NEAR(summed.value[i], plain.value[i], 1e-12);
  }
}

// A high pulse whose fall starts halfway through the rise: at the fall's start the pin has reached
// the rise's share there, and it never reaches VDD. The peak comes where the rise's slope first drops
// below the fall's, at a breakpoint of one of the two edges.
TEST(SuperposedWaveform, NarrowPulseIsARunt) {
  auto table = driver_table();
  auto edge = driver_edge(table, 8 * ps, ps);
  const double half = edge.time_at(0.5);
  auto pwl = superposed_waveform(0.7, false, {{10 * ps, true, 8 * ps}, {10 * ps + half, false, 8 * ps}}, table, table, ps);
  double peak = *std::max_element(pwl.value.begin(), pwl.value.end());
  EXPECT_LT(peak, 0.7 * 0.9);
  EXPECT_GT(peak, 0.7 * 0.3);
  // at the second edge's start the level is the first edge's share there
  for (std::size_t i = 0; i < pwl.time.size(); ++i)
    if (std::fabs(pwl.time[i] - (10 * ps + half)) < 1e-6 * ps) {
      EXPECT_NEAR(pwl.value[i], 0.7 * 0.5, 1e-9);
    }
  EXPECT_EQ(pwl.value.front(), 0.0);
  EXPECT_NEAR(pwl.value.back(), 0.0, 1e-12);
  for (std::size_t i = 1; i < pwl.time.size(); ++i) EXPECT_GT(pwl.time[i], pwl.time[i - 1]);
}

TEST(SuperposedWaveform, EdgesOutOfOrderOrOfTheSameDirectionThrow) {
  auto table = driver_table();
  EXPECT_THROW(superposed_waveform(0.7, false, {{100 * ps, true, 8 * ps}, {50 * ps, false, 8 * ps}}, table, table, ps),
               std::invalid_argument);
  EXPECT_THROW(superposed_waveform(0.7, false, {{10 * ps, true, 8 * ps}, {12 * ps, true, 8 * ps}}, table, table, ps),
               std::invalid_argument);
  EXPECT_THROW(superposed_waveform(0.7, true, {{10 * ps, true, 8 * ps}}, table, table, ps), std::invalid_argument);
  EXPECT_THROW(superposed_waveform(0.7, false, {{-1 * ps, true, 8 * ps}}, table, table, ps), std::invalid_argument);
}
