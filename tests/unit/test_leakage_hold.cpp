#include <cmath>
#include <memory>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

class LeakageHold : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(cases::case_setup("energy_inverter.sp", "ENERGY_INV"));
    bench_ = std::make_unique<Bench>(*setup_, "leakage", std::vector<std::string>{"A"}, std::vector<std::string>{"Y"},
                                     cases::run_folder("leakage-hold"));
  }
  static void TearDownTestSuite() {
    bench_.reset();
    setup_.reset();
  }

  static Sequence held(bool input_high) {
    Sequence sequence;
    sequence.initial = {{"A", input_high}};
    sequence.stop = 1e-9;
    sequence.expect = {{"Y", !input_high}};
    return sequence;
  }

  // the DC operating point, which converges for an inverter
  static double operating_point(bool input_high) {
    const std::string level = input_high ? std::to_string(bench_->vdd()) : "0";
    auto run = bench_->session().run({"alter @vin_a[pwl] = [ 0 " + level + " 1 " + level + " ]"}, "op",
                                     {"i(vprobe_vdd)"});
    EXPECT_TRUE(run.ok) << run.message;
    return run.ok ? bench_->vdd() * run.vectors.at("i(vprobe_vdd)").front() : 0;
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<Bench> bench_;
};

std::unique_ptr<characterise::Setup> LeakageHold::setup_;
std::unique_ptr<Bench> LeakageHold::bench_;

}  // namespace

// The hold read over its second half against the operating point, for both input levels.
TEST_F(LeakageHold, InverterMatchesItsOperatingPoint) {
  for (bool input_high : {false, true}) {
    auto hold = bench_->hold(held(input_high), 20e-6);
    ASSERT_TRUE(hold.ok) << hold.message;
    const double dc = operating_point(input_high);
    ASSERT_GT(dc, 0.0);
    EXPECT_NEAR(hold.power, dc, 0.01 * dc) << (input_high ? "A high" : "A low");
    EXPECT_NEAR(hold.reading.third, hold.reading.fourth, 0.01 * std::fabs(hold.reading.mean));
  }
}

// An output that leaves its rail during the hold fails it.
TEST_F(LeakageHold, WrongOutputLevelFails) {
  auto sequence = held(true);
  sequence.expect = {{"Y", true}};
  auto hold = bench_->hold(sequence, 1e-6);
  EXPECT_FALSE(hold.ok);
  EXPECT_NE(hold.message.find("Y"), std::string::npos) << hold.message;
}
