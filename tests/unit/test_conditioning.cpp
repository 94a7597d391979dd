#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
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
