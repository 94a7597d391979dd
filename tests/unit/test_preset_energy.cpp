#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "liberty/liberty.hpp"
#include "measure/measure.hpp"
#include "ramp_support.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double slew = 20e-12;
constexpr double load = 5.76e-15;

// The bench and the plain-ramp deck put the figures 0.0019 fJ (VDD) and 0.0013 fJ (VSS) apart, of
// which the driver waveform's shape accounts for 0.0003 fJ. The bench may also close its window with
// up to Bench::residual_limit (0.005 fJ) still to come, so we allow 0.01 fJ. A missing load charge
// moves VDD by C_L VDD^2 / 2 = 1.41 fJ, the SETN clear arc's figures sit 0.15 fJ (VDD) and 0.029 fJ
// (VSS) away, and the two supplies swapped sit 0.13 fJ away.
constexpr double tolerance = 0.01e-15;

// At this point the D-low and D-high figures lie 0.0177 fJ (VDD) and 0.0105 fJ (VSS) apart on the
// bench and 0.0193 and 0.0115 fJ apart on the deck, and the D-high bench reads 0.0034 and 0.0023 fJ
// under its deck. The split is held to 0.0045 fJ, under half the smallest gap, so the wrong D level
// misses by 0.009 fJ or more.
constexpr double split_tolerance = 0.0045e-15;

const std::string preset_arc = "DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(!CLK*SETN)/rise";
const std::string clear_arc = "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*RESETN)/fall";
const std::string data_high_when = "(!CLK * D * SETN)";

using ramps::number;
using ramps::points;

const Stimulus& find_stimulus(const std::vector<Stimulus>& stimuli, const std::string& arc) {
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == arc) return stimulus;
  throw std::runtime_error("no stimulus " + arc);
}

const PowerSplit& find_split(const Stimulus& stimulus, const std::string& when) {
  for (const auto& split : stimulus.power)
    if (split.when == when) return split;
  throw std::runtime_error(stimulus.arc + " has no power group when " + when);
}

// The flop stores QN low from D high at a CLK pulse with SETN high throughout, so the hand deck
// reaches the state another way than the bench, which clears with SETN. D then moves to the side
// state's level and RESETN falls on a plain linear ramp at 1.5 ns (3 ns moves the figures by under
// 0.0005 fJ). The charges are split as measure::event_energy does, with the leakage read after the
// window and C_L VDD taken off VDD.
measure::EventEnergy ramp_energy(const Setup& setup, bool data_high) {
  const double vdd = setup.header.voltage;
  const double edge_at = 1.5e-9;
  const double window = 500e-12;
  const double stop = edge_at + 2 * window;
  const double step = 0.5e-12;

  // deck
  const double setting = Bench::conditioning_slew / 0.8;
  const double ramp = slew / ((setup.header.slew_upper_fall - setup.header.slew_lower_fall) / 100);
  const std::string clock = points({{0, 0}, {100e-12, 0}, {100e-12 + setting, vdd}, {300e-12, vdd}, {300e-12 + setting, 0}});
  const std::string data = data_high ? points({{0, vdd}, {1, vdd}})
                                     : points({{0, vdd}, {500e-12, vdd}, {500e-12 + setting, 0}});
  const std::string reset = points({{0, vdd}, {edge_at, vdd}, {edge_at + ramp, 0}});
  const auto deck = ramps::kit_deck(setup, "preset_ramp.sp",
                                    {{"$MODELS", setup.config.models},
                                     {"$TEMP", number(setup.temperature())},
                                     {"$VDD", number(vdd)},
                                     {"$LOAD", number(load)},
                                     {"$CLOCK", clock},
                                     {"$DATA", data},
                                     {"$RAMP", reset}});

  // run
  const std::string folder = data_high ? "preset-ramp-high" : "preset-ramp";
  const auto run = ramps::run_transient(setup, deck, folder, step, stop, "v(qn)");
  EXPECT_TRUE(run.ok) << run.message;
  if (!run.ok) return {};
  const auto& time = run.vectors.at("time");
  const auto& qn = run.vectors.at("v(qn)");
  EXPECT_NEAR(measure::value_at(time, qn, edge_at), 0, 0.01 * vdd);
  EXPECT_NEAR(qn.back(), vdd, 0.01 * vdd);

  return ramps::window_energy(run, edge_at, window, stop, vdd, load, measure::OutputEdge::rise);
}

class PresetRampEnergy : public ::testing::Test {
 protected:
  // One libngspice session lives at a time, so the bench is closed before the ramp deck runs.
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "DFFASRHQNx1"));
    const auto skeleton = liberty::parse_file(setup_->skeleton_path);
    const auto cell = read_cell(skeleton_cell(skeleton));
    const auto stimuli = derive_stimuli(cell);
    const auto& preset = find_stimulus(stimuli, preset_arc);
    const auto& clear = find_stimulus(stimuli, clear_arc);
    state_ = preset.state;
    const auto& data_high = find_split(preset, data_high_when);
    data_high_arc_ = data_high.arc;
    data_high_state_ = power_state(data_high, preset.state);

    auto bench = std::make_unique<Bench>(*setup_, "test", cell.inputs, std::vector<std::string>{cell.output},
                                         cases::run_folder("preset-energy"));
    preset_ = bench->event(stimulus_event(cell, preset, preset.state, slew, load));
    clear_ = bench->event(stimulus_event(cell, clear, clear.state, slew, load));
    preset_high_ = bench->event(stimulus_event(cell, preset, data_high_state_, slew, load));
    bench.reset();
    ramp_ = ramp_energy(*setup_, state_.at("D"));
    ramp_high_ = ramp_energy(*setup_, data_high_state_.at("D"));
  }
  static void TearDownTestSuite() { setup_.reset(); }

  static std::unique_ptr<characterise::Setup> setup_;
  static Levels state_, data_high_state_;
  static std::string data_high_arc_;
  static EventResult preset_, clear_, preset_high_;
  static measure::EventEnergy ramp_, ramp_high_;
};

std::unique_ptr<characterise::Setup> PresetRampEnergy::setup_;
Levels PresetRampEnergy::state_, PresetRampEnergy::data_high_state_;
std::string PresetRampEnergy::data_high_arc_;
EventResult PresetRampEnergy::preset_, PresetRampEnergy::clear_, PresetRampEnergy::preset_high_;
measure::EventEnergy PresetRampEnergy::ramp_, PresetRampEnergy::ramp_high_;

}  // namespace

TEST_F(PresetRampEnergy, ResetFallMatchesPlainRamp) {
  ASSERT_TRUE(preset_.ok) << preset_.message;
  ASSERT_TRUE(clear_.ok) << clear_.message;
  EXPECT_EQ(state_, (Levels{{"CLK", false}, {"D", false}, {"RESETN", true}, {"SETN", true}, {"QN", false}}));
  std::printf("RESETN fall: bench VDD %.4f VSS %.4f fJ, plain ramp VDD %.4f VSS %.4f fJ\n",
              preset_.energy.energy_vdd * 1e15, preset_.energy.energy_vss * 1e15, ramp_.energy_vdd * 1e15,
              ramp_.energy_vss * 1e15);
  std::printf("SETN fall: bench VDD %.4f VSS %.4f fJ\n", clear_.energy.energy_vdd * 1e15,
              clear_.energy.energy_vss * 1e15);
  const double vdd = setup_->header.voltage;
  const double load_energy = load * vdd * vdd / 2;

  EXPECT_NEAR(preset_.energy.energy_vdd, ramp_.energy_vdd, tolerance);
  EXPECT_NEAR(preset_.energy.energy_vss, ramp_.energy_vss, tolerance);

  // a kept load charge misses
  EXPECT_GT(std::fabs(preset_.energy.energy_vdd + load_energy - ramp_.energy_vdd), tolerance);

  // so do the clear arc's figures and the two supplies swapped
  EXPECT_GT(std::fabs(clear_.energy.energy_vdd - ramp_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(clear_.energy.energy_vss - ramp_.energy_vss), tolerance);
  EXPECT_GT(std::fabs(preset_.energy.energy_vss - ramp_.energy_vdd), tolerance);
  EXPECT_GT(std::fabs(preset_.energy.energy_vdd - ramp_.energy_vss), tolerance);
}

TEST_F(PresetRampEnergy, DataHighPowerGroupMatchesPlainRamp) {
  ASSERT_TRUE(preset_.ok) << preset_.message;
  ASSERT_TRUE(preset_high_.ok) << preset_high_.message;
  EXPECT_EQ(data_high_arc_, "DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(!CLK*D*SETN)/rise");
  EXPECT_EQ(data_high_state_, (Levels{{"CLK", false}, {"D", true}, {"RESETN", true}, {"SETN", true}, {"QN", false}}));
  std::printf("RESETN fall, D high: bench VDD %.5f VSS %.5f fJ, plain ramp VDD %.5f VSS %.5f fJ\n",
              preset_high_.energy.energy_vdd * 1e15, preset_high_.energy.energy_vss * 1e15,
              ramp_high_.energy_vdd * 1e15, ramp_high_.energy_vss * 1e15);

  EXPECT_NEAR(preset_high_.energy.energy_vdd, ramp_high_.energy_vdd, split_tolerance);
  EXPECT_NEAR(preset_high_.energy.energy_vss, ramp_high_.energy_vss, split_tolerance);
  EXPECT_NEAR(preset_.energy.energy_vdd, ramp_.energy_vdd, split_tolerance);
  EXPECT_NEAR(preset_.energy.energy_vss, ramp_.energy_vss, split_tolerance);

  // swapped whens miss
  EXPECT_GT(std::fabs(preset_.energy.energy_vdd - ramp_high_.energy_vdd), split_tolerance);
  EXPECT_GT(std::fabs(preset_.energy.energy_vss - ramp_high_.energy_vss), split_tolerance);
  EXPECT_GT(std::fabs(preset_high_.energy.energy_vdd - ramp_.energy_vdd), split_tolerance);
  EXPECT_GT(std::fabs(preset_high_.energy.energy_vss - ramp_.energy_vss), split_tolerance);
}
