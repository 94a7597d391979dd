#include <cmath>
#include <memory>
#include <set>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/flipflop.hpp"
#include "characterise/pending.hpp"
#include "characterise/writer.hpp"
#include "liberty/liberty.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

// DFFHQNx1 holding QN low with CLK low and D high
Sequence held_state() {
  Sequence sequence;
  sequence.initial = {{"CLK", false}, {"D", true}};
  sequence.edges = {{"CLK", {100e-12, true, 20e-12, false}}, {"CLK", {200e-12, false, 20e-12, false}}};
  sequence.stop = 500e-12;
  sequence.expect = {{"QN", false}};
  return sequence;
}

class FlipFlopBench : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "DFFHQNx1"));
    bench_ = std::make_unique<Bench>(*setup_, "test", std::vector<std::string>{"CLK", "D"},
                                     std::vector<std::string>{"QN"}, cases::run_folder("flipflop"));
  }
  static void TearDownTestSuite() {
    bench_.reset();
    setup_.reset();
  }
  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<Bench> bench_;
};

std::unique_ptr<characterise::Setup> FlipFlopBench::setup_;
std::unique_ptr<Bench> FlipFlopBench::bench_;

}  // namespace

// The leakage of one state read after a 10 ns and after a 60 ns hold.
TEST_F(FlipFlopBench, LeakageAfterTenAndSixtyNanosecondsAgree) {
  auto short_hold = bench_->hold(held_state(), 10e-9);
  auto long_hold = bench_->hold(held_state(), 60e-9);
  ASSERT_GT(short_hold.power, 0.0) << short_hold.message;
  ASSERT_TRUE(long_hold.ok) << long_hold.message;
  EXPECT_NEAR(short_hold.power, long_hold.power, 0.02 * long_hold.power);
}

// The settled reading holds when the hold is doubled.
TEST_F(FlipFlopBench, LeakageAfterSixtyAndOneHundredTwentyNanosecondsAgree) {
  auto first = bench_->hold(held_state(), 60e-9);
  auto doubled = bench_->hold(held_state(), 120e-9);
  ASSERT_TRUE(first.ok) << first.message;
  ASSERT_TRUE(doubled.ok) << doubled.message;
  EXPECT_NEAR(first.power, doubled.power, 0.02 * doubled.power);
}

// Doubling the run behind a CLK to QN edge moves no energy by more than 0.5 %.
TEST_F(FlipFlopBench, DoublingTheWindowMovesNoEnergy) {
  EventSpec spec;
  spec.conditioning = held_state();
  spec.conditioning.initial["D"] = true;
  spec.conditioning.edges.push_back({"D", {300e-12, false, 20e-12, false}});
  spec.conditioning.stop = 600e-12;
  spec.pin = "CLK";
  spec.rise = true;
  spec.slew = 20e-12;
  spec.load = 5.76e-15;
  spec.output = "QN";
  spec.output_high = false;
  spec.output_edge = 1;
  auto normal = bench_->event(spec);
  ASSERT_TRUE(normal.ok) << normal.message;
  const double settle = normal.run_length - spec.conditioning.stop;
  auto doubled = bench_->event(spec, 2 * settle);
  ASSERT_TRUE(doubled.ok) << doubled.message;
  EXPECT_NEAR(doubled.energy.energy_vdd, normal.energy.energy_vdd, 0.005 * std::fabs(normal.energy.energy_vdd));
  EXPECT_NEAR(doubled.energy.energy_vss, normal.energy.energy_vss, 0.005 * std::fabs(normal.energy.energy_vss));
}

// A flip-flop whose QN is stuck low fails every CLK to QN point: the arcs are left out of the
// written cell, listed as excluded, and the pending check fails until they have rows.
TEST(ForcedFailure, StuckOutputLeavesArcsOut) {
  auto setup = cases::case_setup("stuck_dff.sp", "STUCK_DFF", "stuck_dff.lib");
  auto tables = simulate_flip_flop(setup, "clk_q_rise", cases::run_folder("forced-failure"), Sweep{{20}, {0.72}});
  auto fall = simulate_flip_flop(setup, "clk_q_fall", cases::run_folder("forced-failure"), Sweep{{20}, {0.72}});
  tables.failures.insert(tables.failures.end(), fall.failures.begin(), fall.failures.end());
  tables.entries.insert(tables.entries.end(), fall.entries.begin(), fall.entries.end());
  EXPECT_TRUE(tables.entries.empty());
  std::set<std::string> arcs;
  for (const auto& failure : tables.failures) arcs.insert(failure.arc);
  EXPECT_EQ(arcs, (std::set<std::string>{"STUCK_DFF/CLK->QN/rise", "STUCK_DFF/CLK->QN/fall"}));

  auto skeleton = liberty::parse_file(setup.skeleton_path);
  auto build = build_cell(skeleton_cell(skeleton), {tables}, setup.header, 1.0);
  const auto* output = build.cell.child("pin", "QN");
  ASSERT_NE(output, nullptr);
  EXPECT_TRUE(output->children("timing").empty());
  EXPECT_TRUE(output->children("internal_power").empty());

  const std::string excluded = excluded_text("tt", build.excluded);
  EXPECT_EQ(pending_problems("", excluded).size(), 2u);
  const std::string rows =
      "arc:tt/STUCK_DFF/CLK->QN/rise  left out, QN never rises\n"
      "arc:tt/STUCK_DFF/CLK->QN/fall  left out, QN never starts high\n";
  EXPECT_TRUE(pending_problems(rows, excluded).empty());
}
