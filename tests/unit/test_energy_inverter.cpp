#include <cmath>
#include <memory>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double load = 10e-15;
constexpr double slew = 20e-12;

class EnergyInverter : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(cases::case_setup("energy_inverter.sp", "ENERGY_INV"));
    bench_ = std::make_unique<Bench>(*setup_, "energy", std::vector<std::string>{"A"}, std::vector<std::string>{"Y"},
                                     cases::run_folder("energy-inverter"));
  }
  static void TearDownTestSuite() {
    bench_.reset();
    setup_.reset();
  }

  // the output edge from a settled input level
  static EventResult edge(bool output_rises) {
    const bool input_high = output_rises;
    Sequence sequence;
    sequence.initial = {{"A", input_high}};
    sequence.stop = 1e-9;
    sequence.expect = {{"Y", !input_high}};
    EventSpec spec;
    spec.conditioning = sequence;
    spec.pin = "A";
    spec.rise = !input_high;
    spec.slew = slew;
    spec.load = load;
    spec.output = "Y";
    spec.output_high = !output_rises;
    spec.output_edge = output_rises ? 1 : -1;
    auto result = bench_->event(spec);
    EXPECT_TRUE(result.ok) << result.message;
    return result;
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<Bench> bench_;
};

std::unique_ptr<characterise::Setup> EnergyInverter::setup_;
std::unique_ptr<Bench> EnergyInverter::bench_;

}  // namespace

// The load takes exactly C_L VDD from VDD on a rising output. What is written for VDD is half of the
// remaining charge times VDD, and for this small inverter that is a few percent of C_L VDD^2 / 2.
TEST_F(EnergyInverter, OutputRiseEnergyMatchesHandCalculation) {
  auto rise = edge(true);
  const double vdd = bench_->vdd();
  const double load_charge = load * vdd;
  ASSERT_GT(rise.raw_vdd, load_charge);

  const double expected = 0.5 * vdd * (rise.raw_vdd - rise.leakage_vdd * rise.window - load_charge);
  EXPECT_NEAR(rise.energy.energy_vdd, expected, 1e-3 * std::fabs(expected) + 1e-21);
  EXPECT_GT(rise.energy.energy_vdd, 0.0);
  EXPECT_LT(rise.energy.energy_vdd, 0.05 * 0.5 * load * vdd * vdd);
}

TEST_F(EnergyInverter, OutputFallEnergyMatchesHandCalculation) {
  auto fall = edge(false);
  const double vdd = bench_->vdd();
  const double load_charge = load * vdd;
  ASSERT_GT(fall.raw_vss, load_charge);

  const double expected = 0.5 * vdd * (fall.raw_vss - fall.leakage_vss * fall.window - load_charge);
  EXPECT_NEAR(fall.energy.energy_vss, expected, 1e-3 * std::fabs(expected) + 1e-21);
  EXPECT_LT(std::fabs(fall.energy.energy_vss), 0.05 * 0.5 * load * vdd * vdd);
}

// Over a closed rise and fall the four written figures add up to what VDD delivers beyond leakage and
// the load's C_L VDD^2.
TEST_F(EnergyInverter, ClosedCycleAddsUp) {
  auto rise = edge(true);
  auto fall = edge(false);
  const double vdd = bench_->vdd();

  const double written = rise.energy.energy_vdd + rise.energy.energy_vss + fall.energy.energy_vdd + fall.energy.energy_vss;
  const double delivered = vdd * (rise.raw_vdd - rise.leakage_vdd * rise.window + fall.raw_vdd - fall.leakage_vdd * fall.window);
  const double cycle = delivered - load * vdd * vdd;
  ASSERT_GT(cycle, 0.0);
  EXPECT_NEAR(written, cycle, 0.03 * cycle);
}
