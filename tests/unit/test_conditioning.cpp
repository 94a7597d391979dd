#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/playback.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

// SDFHx1 at ff, storing QN high with D high, SE and SI low: the first conditioning run stops with
// "Timestep too small" at the end of the D edge, and the run at half the step holds the state.
TEST(ConditioningRetry, ScanFlipFlopAtFfHoldsAtHalfTheStep) {
  const auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "ff"), "SDFHx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  Bench bench(setup, "retry", cell.inputs, {cell.output}, cases::run_folder("conditioning-retry"));

  const Levels state = {{"CLK", false}, {"D", true}, {"SE", false}, {"SI", false}, {"QN", true}};
  const auto& held = bench.condition(state_sequence(cell, state));
  EXPECT_TRUE(held.ok) << held.message;
  EXPECT_EQ(bench.stats().runs, 2);
}

// A state that converges at the first step takes one run.
TEST(ConditioningRetry, ConvergingStateTakesOneRun) {
  const auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "ff"), "SDFHx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  Bench bench(setup, "retry", cell.inputs, {cell.output}, cases::run_folder("conditioning-once"));

  const Levels state = {{"CLK", false}, {"D", false}, {"SE", false}, {"SI", false}, {"QN", true}};
  const auto& held = bench.condition(state_sequence(cell, state));
  EXPECT_TRUE(held.ok) << held.message;
  EXPECT_EQ(bench.stats().runs, 1);
}

// The same holds for a measured run: at ff a drawn playback point of SDFHx1's CLK falling with D, SE,
// SI and QN high stopped with "Timestep too small" at its own step and converged at half of it.
TEST(StepRetry, ScanFlipFlopClockFallAtFfConverges) {
  const auto env = environment();
  const auto setup = make_setup(env, reference_config(env, "asap7", "ff"), "SDFHx1");
  const auto cell = read_cell(skeleton_cell(liberty::parse_file(setup.skeleton_path)));
  Bench bench(setup, "retry", cell.inputs, {cell.output}, cases::run_folder("step-retry"));

  const Stimulus* fall = nullptr;
  const auto stimuli = derive_stimuli(cell);
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*SE*SI*QN)/fall") fall = &stimulus;
  ASSERT_NE(fall, nullptr);

  int retried = 0;
  const auto drawn = draw_points("SDFHx1_ASAP7_75t_R/CLK/(D * SE * SI * QN)/fall_power", 1, 2,
                                 setup.header.passive_slews, {});
  for (auto [slew, load] : drawn) {
    auto result = bench.event(stimulus_event(cell, *fall, fall->state, slew * setup.header.time_unit,
                                             setup.header.power_loads.front() * setup.header.capacitance_unit));
    EXPECT_TRUE(result.ok) << slew << " ps: " << result.message;
    if (result.reruns > 0) ++retried;
  }
  EXPECT_GE(retried, 1);
}
