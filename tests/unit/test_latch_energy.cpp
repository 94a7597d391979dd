#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/simulate.hpp"
#include "liberty/liberty.hpp"
#include "measure/measure.hpp"
#include "ramp_support.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double slew = 20e-12;
constexpr double load = 5.76e-15;

// The plain ramp and the kit's driver waveform put the written figures 0.002 fJ (D rising) to
// 0.013 fJ (D falling) apart, so we allow 0.03 fJ. A missing load charge moves a figure by
// C_L VDD^2 / 2 = 1.41 fJ, and the other edge's figures sit 0.11 to 0.16 fJ away.
constexpr double tolerance = 0.03e-15;

using ramps::number;

const Stimulus& find_stimulus(const std::vector<Stimulus>& stimuli, const std::string& arc) {
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == arc) return stimulus;
  throw std::runtime_error("no stimulus " + arc);
}

// DHLx1 held open by CLK, then a plain linear ramp on D. The operating point does not converge with
// D low, so the deck starts from uic and holds D for 1 ns (4 ns moves the figures by under 0.002 fJ).
// The hand figures split as measure::event_energy does: window charge less leakage, less C_L VDD on
// the supply that moves the load, times VDD / 2.
measure::EventEnergy ramp_energy(const Setup& setup, bool rise) {
  const double vdd = setup.header.voltage;
  const double edge_at = 1e-9;
  const double window = 500e-12;
  const double stop = edge_at + 2 * window;
  const double step = 0.5e-12;

  // deck
  const double ramp = slew / ((setup.header.slew_upper_rise - setup.header.slew_lower_rise) / 100);
  const double from = rise ? 0 : vdd;
  const double to = rise ? vdd : 0;
  const std::string data = ramps::points({{0, from}, {edge_at, from}, {edge_at + ramp, to}});
  const auto deck = ramps::kit_deck(setup, "latch_ramp.sp",
                                    {{"$MODELS", setup.config.models},
                                     {"$TEMP", number(setup.temperature())},
                                     {"$VDD", number(vdd)},
                                     {"$LOAD", number(load)},
                                     {"$RAMP", data}});

  // run
  const auto run = ramps::run_transient(setup, deck, rise ? "latch-ramp-rise" : "latch-ramp-fall", step, stop, "v(q)");
  EXPECT_TRUE(run.ok) << run.message;
  if (!run.ok) return {};
  const auto& time = run.vectors.at("time");
  const auto& q = run.vectors.at("v(q)");
  EXPECT_NEAR(measure::value_at(time, q, edge_at), from, 0.01 * vdd);
  EXPECT_NEAR(q.back(), to, 0.01 * vdd);

  return ramps::window_energy(run, edge_at, window, stop, vdd, load,
                              rise ? measure::OutputEdge::rise : measure::OutputEdge::fall);
}

class LatchRampEnergy : public ::testing::Test {
 protected:
  // One libngspice session lives at a time, so the bench is closed before the ramp decks run.
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(make_setup(environment(), reference_config(environment(), "asap7", "tt"), "DHLx1"));
    const auto skeleton = liberty::parse_file(setup_->skeleton_path);
    const auto cell = read_cell(skeleton_cell(skeleton));
    const auto stimuli = derive_stimuli(cell);
    auto bench = std::make_unique<Bench>(*setup_, "test", cell.inputs, std::vector<std::string>{cell.output},
                                         cases::run_folder("latch-energy"));
    for (bool rise : {true, false}) {
      const auto& stimulus = find_stimulus(stimuli, std::string("DHLx1_ASAP7_75t_R/D->Q/") + (rise ? "rise" : "fall"));
      (rise ? bench_rise_ : bench_fall_) = bench->event(stimulus_event(cell, stimulus, stimulus.state, slew, load));
    }
    bench.reset();
    ramp_rise_ = ramp_energy(*setup_, true);
    ramp_fall_ = ramp_energy(*setup_, false);
  }
  static void TearDownTestSuite() { setup_.reset(); }

  static void report(const char* edge, const EventResult& bench, const measure::EventEnergy& ramp) {
    std::printf("D %s: bench VDD %.4f VSS %.4f fJ, plain ramp VDD %.4f VSS %.4f fJ\n", edge,
                bench.energy.energy_vdd * 1e15, bench.energy.energy_vss * 1e15, ramp.energy_vdd * 1e15,
                ramp.energy_vss * 1e15);
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static EventResult bench_rise_, bench_fall_;
  static measure::EventEnergy ramp_rise_, ramp_fall_;
};

std::unique_ptr<characterise::Setup> LatchRampEnergy::setup_;
EventResult LatchRampEnergy::bench_rise_, LatchRampEnergy::bench_fall_;
measure::EventEnergy LatchRampEnergy::ramp_rise_, LatchRampEnergy::ramp_fall_;

}  // namespace

TEST_F(LatchRampEnergy, DataRiseMatchesPlainRamp) {
  ASSERT_TRUE(bench_rise_.ok) << bench_rise_.message;
  report("rise", bench_rise_, ramp_rise_);
  const double vdd = setup_->header.voltage;
  const double load_energy = load * vdd * vdd / 2;

  EXPECT_NEAR(bench_rise_.energy.energy_vdd, ramp_rise_.energy_vdd, tolerance);
  EXPECT_NEAR(bench_rise_.energy.energy_vss, ramp_rise_.energy_vss, tolerance);

  // a kept load charge and the falling edge's figures both miss
  EXPECT_GT(std::fabs(bench_rise_.energy.energy_vdd + load_energy - ramp_rise_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(bench_fall_.energy.energy_vdd - ramp_rise_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(bench_fall_.energy.energy_vss - ramp_rise_.energy_vss), tolerance);
}

TEST_F(LatchRampEnergy, DataFallMatchesPlainRamp) {
  ASSERT_TRUE(bench_fall_.ok) << bench_fall_.message;
  report("fall", bench_fall_, ramp_fall_);
  const double vdd = setup_->header.voltage;
  const double load_energy = load * vdd * vdd / 2;

  EXPECT_NEAR(bench_fall_.energy.energy_vdd, ramp_fall_.energy_vdd, tolerance);
  EXPECT_NEAR(bench_fall_.energy.energy_vss, ramp_fall_.energy_vss, tolerance);

  // a kept load charge and the rising edge's figures both miss
  EXPECT_GT(std::fabs(bench_fall_.energy.energy_vss + load_energy - ramp_fall_.energy_vss), tolerance);
  EXPECT_GT(std::fabs(bench_rise_.energy.energy_vdd - ramp_fall_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(bench_rise_.energy.energy_vss - ramp_fall_.energy_vss), tolerance);
}

// SDFHx1 CLK to QN with SE low leaves SI free. The two delays differ by only about 0.01 ps at 40 ps
// and 5.76 fF, so we also require each order to read back the same delays to 0.001 ps.
TEST(SlowestSideState, SameChoiceInEitherOrder) {
  const auto setup = make_setup(environment(), reference_config(environment(), "asap7", "tt"), "SDFHx1");
  const auto skeleton = liberty::parse_file(setup.skeleton_path);
  const auto cell = read_cell(skeleton_cell(skeleton));
  const auto stimulus = find_stimulus(derive_stimuli(cell), "SDFHx1_ASAP7_75t_R/CLK->QN/!SE/rise");
  ASSERT_EQ(stimulus.side_states.size(), 2u);
  Bench bench(setup, "test", cell.inputs, {cell.output}, cases::run_folder("side-state"));

  auto forward = slowest_side_state(bench, cell, stimulus, 40e-12, 5.76e-15);
  ASSERT_TRUE(forward.message.empty()) << forward.message;
  ASSERT_EQ(forward.delays.size(), 2u);
  std::printf("SI %d: %.3f ps, SI %d: %.3f ps\n", int(stimulus.side_states[0].at("SI")), forward.delays[0] * 1e12,
              int(stimulus.side_states[1].at("SI")), forward.delays[1] * 1e12);
  EXPECT_NE(forward.delays[0], forward.delays[1]);
  const std::size_t slower = forward.delays[1] > forward.delays[0] ? 1 : 0;
  EXPECT_EQ(forward.state, stimulus.side_states[slower]);

  auto reversed_stimulus = stimulus;
  std::reverse(reversed_stimulus.side_states.begin(), reversed_stimulus.side_states.end());
  auto reversed = slowest_side_state(bench, cell, reversed_stimulus, 40e-12, 5.76e-15);
  ASSERT_TRUE(reversed.message.empty()) << reversed.message;
  ASSERT_EQ(reversed.delays.size(), 2u);
  EXPECT_NEAR(reversed.delays[0], forward.delays[1], 1e-15);
  EXPECT_NEAR(reversed.delays[1], forward.delays[0], 1e-15);
  EXPECT_EQ(reversed.state, forward.state);
}
