#include <cmath>
#include <memory>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

// tests/cases/hidden_caps.sp: A carries 1 fF to VSS and 0.5 fF to VDD, Y is held low
constexpr double to_vss = 1e-15;
constexpr double to_vdd = 0.5e-15;

class HiddenCapacitor : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(cases::case_setup("hidden_caps.sp", "HIDDEN_CAPS"));
    bench_ = std::make_unique<Bench>(*setup_, "hidden", std::vector<std::string>{"A"}, std::vector<std::string>{"Y"},
                                     cases::run_folder("hidden-capacitor"));
  }
  static void TearDownTestSuite() {
    bench_.reset();
    setup_.reset();
  }

  static EventResult edge(bool rise) {
    Sequence sequence;
    sequence.initial = {{"A", !rise}};
    sequence.stop = 200e-12;
    sequence.expect = {{"Y", false}};
    EventSpec spec;
    spec.conditioning = sequence;
    spec.pin = "A";
    spec.rise = rise;
    spec.slew = 40e-12;
    spec.load = 0.72e-15;
    spec.output = "Y";
    spec.output_high = false;
    spec.output_edge = 0;
    auto result = bench_->event(spec);
    EXPECT_TRUE(result.ok) << result.message;
    return result;
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<Bench> bench_;
};

std::unique_ptr<characterise::Setup> HiddenCapacitor::setup_;
std::unique_ptr<Bench> HiddenCapacitor::bench_;

}  // namespace

// A rising A charges the VSS capacitor, whose charge leaves through VSS, and discharges the VDD
// capacitor, whose charge comes back into the cell through VDD.
TEST_F(HiddenCapacitor, RisingInputMatchesHandCalculation) {
  auto rise = edge(true);
  const double vdd = bench_->vdd();
  EXPECT_NEAR(rise.energy.energy_vss, 0.5 * to_vss * vdd * vdd, 0.01 * 0.5 * to_vss * vdd * vdd);
  EXPECT_NEAR(rise.energy.energy_vdd, -0.5 * to_vdd * vdd * vdd, 0.01 * 0.5 * to_vdd * vdd * vdd);
  EXPECT_NEAR(rise.pin_charge.at("A") / vdd, to_vss + to_vdd, 0.01 * (to_vss + to_vdd));
}

TEST_F(HiddenCapacitor, FallingInputMatchesHandCalculation) {
  auto fall = edge(false);
  const double vdd = bench_->vdd();
  EXPECT_NEAR(fall.energy.energy_vss, -0.5 * to_vss * vdd * vdd, 0.01 * 0.5 * to_vss * vdd * vdd);
  EXPECT_NEAR(fall.energy.energy_vdd, 0.5 * to_vdd * vdd * vdd, 0.01 * 0.5 * to_vdd * vdd * vdd);
  EXPECT_NEAR(-fall.pin_charge.at("A") / vdd, to_vss + to_vdd, 0.01 * (to_vss + to_vdd));
}
