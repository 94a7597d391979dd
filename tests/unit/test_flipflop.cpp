#include <cmath>
#include <cstdio>
#include <memory>
#include <set>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/simulate.hpp"
#include "characterise/pending.hpp"
#include "characterise/writer.hpp"
#include "liberty/liberty.hpp"
#include "measure/measure.hpp"
#include "stimulus/waveform.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

std::string number(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

// DFFHQNx1 holding QN low with CLK low and D high
Sequence held_state() {
  Sequence sequence;
  sequence.initial = {{"CLK", false}, {"D", true}};
  sequence.edges = {{"CLK", {100e-12, true, 20e-12, false}}, {"CLK", {200e-12, false, 20e-12, false}}};
  sequence.stop = 500e-12;
  sequence.expect = {{"QN", false}};
  return sequence;
}

// the state above with D fallen, then a 20 ps CLK rise that stores the low D and raises QN
EventSpec rising_capture(double load) {
  EventSpec spec;
  spec.conditioning = held_state();
  spec.conditioning.edges.push_back({"D", {300e-12, false, 20e-12, false}});
  spec.conditioning.stop = 600e-12;
  spec.pin = "CLK";
  spec.rise = true;
  spec.slew = 20e-12;
  spec.load = load;
  spec.output = "QN";
  spec.output_high = false;
  spec.output_edge = 1;
  return spec;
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
  const auto spec = rising_capture(5.76e-15);
  auto normal = bench_->event(spec);
  ASSERT_TRUE(normal.ok) << normal.message;
  const double settle = normal.settle;
  auto doubled = bench_->event(spec, 2 * settle);
  ASSERT_TRUE(doubled.ok) << doubled.message;
  EXPECT_NEAR(doubled.energy.energy_vdd, normal.energy.energy_vdd, 0.005 * std::fabs(normal.energy.energy_vdd));
  EXPECT_NEAR(doubled.energy.energy_vss, normal.energy.energy_vss, 0.005 * std::fabs(normal.energy.energy_vss));
}

// One CLK to QN point restarted from the conditioned nets against the same point run whole from a
// uic start, with the conditioning in the run and the edge where the restart puts it.
TEST_F(FlipFlopBench, RestartMatchesTheWholeRun) {
  const auto spec = rising_capture(2.88e-15);
  auto restarted = bench_->event(spec);
  ASSERT_TRUE(restarted.ok) << restarted.message;

  const auto& header = setup_->header;
  const double vdd = bench_->vdd();
  const double edge_at = spec.conditioning.stop + Bench::pre_event;
  const double length = edge_at + restarted.window + restarted.settle;
  std::vector<std::string> commands;
  for (const std::string pin : {"CLK", "D"}) {
    std::vector<stimulus::Edge> edges;
    for (const auto& edge : spec.conditioning.edges)
      if (edge.pin == pin) edges.push_back(edge.edge);
    if (pin == "CLK") edges.push_back({edge_at, true, spec.slew});
    auto pwl = stimulus::pin_waveform(vdd, spec.conditioning.initial.at(pin), edges, header.driver_rise,
                                      header.driver_fall, header.time_unit);
    std::string points;
    for (std::size_t k = 0; k < pwl.time.size(); ++k)
      points += number(pwl.time[k]) + " " + number(pwl.value[k]) + " ";
    commands.push_back("alter @vin_" + std::string(pin == "CLK" ? "clk" : "d") + "[pwl] = [ " + points + "]");
  }
  commands.push_back("alter cload = " + number(spec.load));
  bench_->clear_held();
  const std::string step = number(restarted.max_step);
  auto whole = bench_->session().run(commands, "tran " + step + " " + number(length) + " 0 " + step + " uic",
                                     {"time", "v(qn)", "v(clk)", "i(vprobe_vdd)", "i(vprobe_vss)"});
  ASSERT_TRUE(whole.ok) << whole.message;

  const auto& time = whole.vectors.at("time");
  auto clock_cross = measure::crossing(time, whole.vectors.at("v(clk)"), vdd * header.input_threshold_rise / 100, 1, edge_at);
  auto output_cross = measure::crossing(time, whole.vectors.at("v(qn)"), vdd * header.output_threshold_rise / 100, 1, edge_at);
  ASSERT_TRUE(clock_cross && output_cross);
  EXPECT_NEAR(*output_cross - *clock_cross, restarted.delay, 0.1e-12);

  const double end = edge_at + restarted.window;
  const double vdd_charge = measure::integrate(time, whole.vectors.at("i(vprobe_vdd)"), edge_at, end);
  const double vss_charge = -measure::integrate(time, whole.vectors.at("i(vprobe_vss)"), edge_at, end);
  EXPECT_NEAR(vdd_charge, restarted.raw_vdd, 0.005 * std::fabs(restarted.raw_vdd));
  EXPECT_NEAR(vss_charge, restarted.raw_vss, 0.005 * std::fabs(restarted.raw_vss));
}

// A flip-flop whose QN is stuck low fails every CLK to QN point: the arcs are left out of the
// written cell, listed as excluded, and the pending check fails until they have rows.
TEST(ForcedFailure, StuckOutputLeavesArcsOut) {
  auto setup = cases::case_setup("stuck_dff.sp", "STUCK_DFF", "stuck_dff.lib");
  auto tables = simulate_cell(setup, "clk_q_rise", cases::run_folder("forced-failure"), Sweep{{20}, {0.72}});
  auto fall = simulate_cell(setup, "clk_q_fall", cases::run_folder("forced-failure"), Sweep{{20}, {0.72}});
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
