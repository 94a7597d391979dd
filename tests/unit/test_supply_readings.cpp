#include <cmath>
#include <limits>
#include <stdexcept>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "measure/measure.hpp"

using namespace crossrun;
using namespace crossrun::measure;

namespace {

constexpr double pA = 1e-12;
constexpr double tolerance = 1e-6 * pA;

Samples scaled(Samples values, double unit) {
  for (auto& value : values) value *= unit;
  return values;
}

// a 4 us hold sampled every microsecond, with two inputs that draw unequal currents
struct Hold {
  Samples time = {0, 1e-6, 2e-6, 3e-6, 4e-6};
  Samples vdd = scaled({9.5, 9.5, 9.5, 9.5, 9.5}, pA);
  Samples vss = scaled({10, 11, 12, 13, 14}, pA);
  Samples a = scaled({2, 2, 2, 2, 2}, pA);
  Samples b = scaled({0, 0.5, 1, 1.5, 2}, pA);
};

spice::Run hold_run(const Hold& hold) {
  spice::Run run;
  run.ok = true;
  run.vectors["time"] = hold.time;
  run.vectors["i(vprobe_vdd)"] = hold.vdd;
  run.vectors["i(vprobe_vss)"] = scaled(hold.vss, -1);
  run.vectors["i(vprobe_a)"] = hold.a;
  run.vectors["i(vprobe_b)"] = hold.b;
  return run;
}

}  // namespace

// supply_readings

// Over the second half VSS averages 13 pA, A 2 pA and B 1.5 pA, so the reading is 9.5 pA. The third
// quarter gives 12.5 - 2 - 1.25 and the fourth 13.5 - 2 - 1.75.
TEST(SupplyReadings, VssLessUnequalInputsByHandCalculation) {
  const Hold hold;
  const auto readings = supply_readings(hold.time, hold.vdd, hold.vss, {&hold.a, &hold.b});
  EXPECT_NEAR(readings.vss.mean, 9.5 * pA, tolerance);
  EXPECT_NEAR(readings.vss.third, 9.25 * pA, tolerance);
  EXPECT_NEAR(readings.vss.fourth, 9.75 * pA, tolerance);
  EXPECT_NEAR(readings.inputs, 3.5 * pA, tolerance);
  EXPECT_NEAR(readings.vdd.mean, 9.5 * pA, tolerance);
  EXPECT_NEAR(readings.gap(), 0.0, 1e-9);
}

TEST(SupplyReadings, GarbledProbesThrow) {
  const Hold hold;
  EXPECT_THROW(supply_readings(hold.time, hold.vdd, hold.vss, {&hold.a, nullptr}), std::invalid_argument);

  const Samples short_input = scaled({2, 2, 2, 2}, pA);
  EXPECT_THROW(supply_readings(hold.time, hold.vdd, hold.vss, {&hold.a, &short_input}), std::invalid_argument);

  const Samples one = {1 * pA};
  EXPECT_THROW(supply_readings({0}, one, one, {&one}), std::invalid_argument);

  Samples broken = hold.vss;
  broken[3] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(supply_readings(hold.time, hold.vdd, broken, {&hold.a, &hold.b}), std::invalid_argument);
  broken = hold.vdd;
  broken[1] = std::numeric_limits<double>::quiet_NaN();
  EXPECT_THROW(supply_readings(hold.time, broken, hold.vss, {&hold.a, &hold.b}), std::invalid_argument);
}

// The reading is 9.5 pA, so 11.875 pA on VDD is 25 % above it and 7.125 pA 25 % below.
TEST(SupplyReadings, GapBothWays) {
  const Hold hold;
  const Samples high(hold.time.size(), 11.875 * pA), low(hold.time.size(), 7.125 * pA);
  EXPECT_NEAR(supply_readings(hold.time, high, hold.vss, {&hold.a, &hold.b}).gap(), 0.25, 1e-9);
  EXPECT_NEAR(supply_readings(hold.time, low, hold.vss, {&hold.a, &hold.b}).gap(), -0.25, 1e-9);
}

TEST(SupplyReadings, NothingOnTheVssSideThrows) {
  const Hold hold;
  const auto readings = supply_readings(hold.time, hold.vdd, hold.a, {&hold.a});
  EXPECT_EQ(readings.vss.mean, 0.0);
  EXPECT_THROW(readings.gap(), std::domain_error);
}

// read_hold

TEST(ReadHold, MissingVectorThrows) {
  auto run = hold_run(Hold{});
  run.vectors.erase("i(vprobe_vss)");
  EXPECT_THROW(characterise::read_hold(run, {"A", "B"}), std::runtime_error);

  run = hold_run(Hold{});
  run.vectors.erase("i(vprobe_b)");
  EXPECT_THROW(characterise::read_hold(run, {"A", "B"}), std::runtime_error);
}

// The VSS probe reads -13 pA over the second half, because a probe current is positive into the
// cell, and the VSS side is 13 pA less the inputs.
TEST(ReadHold, VssProbeSignFlipped) {
  const Hold hold;
  const auto readings = characterise::read_hold(hold_run(hold), {"A", "B"});
  EXPECT_NEAR(readings.vss.mean, 9.5 * pA, tolerance);
  EXPECT_NEAR(readings.inputs, 3.5 * pA, tolerance);
  EXPECT_NEAR(readings.vdd.mean, 9.5 * pA, tolerance);
}
