#include <cmath>
#include <cstdio>
#include <string>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double leak_resistance = 1e9;   // RLEAK in tests/cases/leaky_input_inverter.sp
constexpr double hold_time = 20e-6;

// libngspice takes one session a process, so each inverter gets its own bench in turn
LeakageResult held(const std::string& file, const std::string& cell, bool input_high) {
  const auto setup = cases::case_setup(file, cell);
  Bench bench(setup, "leakage", {"A"}, {"Y"}, cases::run_folder("leaky-input-" + cell));
  Sequence sequence;
  sequence.initial = {{"A", input_high}};
  sequence.stop = 1e-9;
  sequence.expect = {{"Y", !input_high}};
  return bench.hold(sequence, hold_time);
}

double vdd() { return cases::case_setup("energy_inverter.sp", "ENERGY_INV").header.voltage; }

double raw_vss(const LeakageResult& hold) { return hold.supplies.vss.mean + hold.supplies.inputs; }

void print(const char* name, const LeakageResult& hold) {
  std::printf("%s: reading %.6f pA, raw VSS %.6f pA, inputs %.6f pA, VDD %.6f pA\n", name,
              hold.reading.mean * 1e12, raw_vss(hold) * 1e12, hold.supplies.inputs * 1e12,
              hold.supplies.vdd.mean * 1e12);
}

}  // namespace

// With A high the resistor to VSS draws VDD/R from the input driver, through the cell and out
// through VSS. The reading takes it off again, so it must stay where the plain inverter's is.
// A flipped input sign would move the reading by 2 VDD/R.
TEST(LeakyInputInverter, ResistorToVssLeavesTheReading) {
  const auto without = held("energy_inverter.sp", "ENERGY_INV", true);
  const auto with = held("leaky_input_inverter.sp", "LEAKY_INV_VSS", true);
  ASSERT_TRUE(without.ok) << without.message;
  ASSERT_TRUE(with.ok) << with.message;
  print("plain", without);
  print("leaky", with);

  const double resistor = vdd() / leak_resistance;
  EXPECT_NEAR(with.reading.mean, without.reading.mean, 0.001 * without.reading.mean);
  EXPECT_NEAR(raw_vss(with) - raw_vss(without), resistor, 0.01 * resistor);
  // the inverter's own gate draws 1.1 pA of the input mean
  EXPECT_NEAR(with.supplies.inputs, resistor, 0.01 * resistor);
}

// With A low the resistor to VDD draws VDD/R in through VDD and out through the input driver, so the
// reading rises by VDD/R and the VSS probe stays put.
TEST(LeakyInputInverter, ResistorToVddRaisesTheReading) {
  const auto without = held("energy_inverter.sp", "ENERGY_INV", false);
  const auto with = held("leaky_input_inverter.sp", "LEAKY_INV_VDD", false);
  ASSERT_TRUE(without.ok) << without.message;
  ASSERT_TRUE(with.ok) << with.message;
  print("plain", without);
  print("leaky", with);

  const double resistor = vdd() / leak_resistance;
  EXPECT_NEAR(with.reading.mean - without.reading.mean, resistor, 0.01 * resistor);
  EXPECT_NEAR(raw_vss(with), raw_vss(without), 0.001 * raw_vss(without));
  EXPECT_NEAR(with.supplies.inputs, -resistor, 0.01 * resistor);
}
