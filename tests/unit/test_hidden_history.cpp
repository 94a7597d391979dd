#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "characterise/config.hpp"
#include "characterise/simulate.hpp"
#include "liberty/liberty.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

constexpr double slew = 40e-12;

// the playback bound
constexpr double relative_bound = 0.05;
constexpr double absolute_bound = 0.05e-15;

const Stimulus& find_stimulus(const std::vector<Stimulus>& stimuli, const std::string& arc) {
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == arc) return stimulus;
  throw std::runtime_error("no stimulus " + arc);
}

// The standard conditioning of the state, then the pin toggled away and back at the sequence's own
// edge spacing, with the same quiet time before the measured edge.
Sequence with_pulse(const SequentialCell& cell, const Levels& state, const std::string& pin) {
  Sequence sequence = state_sequence(cell, state);
  if (sequence.edges.size() < 2) throw std::runtime_error("the conditioning of " + cell.name + " has no edge spacing");
  const double last = sequence.edges.back().edge.start;
  const double spacing = last - sequence.edges[sequence.edges.size() - 2].edge.start;
  const double quiet = sequence.stop - last;
  const bool level = final_levels(sequence).at(pin);

  sequence.edges.push_back({pin, {last + spacing, !level, Bench::conditioning_slew, false}});
  sequence.edges.push_back({pin, {last + 2 * spacing, level, Bench::conditioning_slew, false}});
  sequence.stop = last + 2 * spacing + quiet;
  return sequence;
}

void print_history(const char* name, const Sequence& sequence) {
  std::printf("  %s:", name);
  for (const auto& [pin, level] : sequence.initial) std::printf(" %s=%d", pin.c_str(), int(level));
  for (const auto& [pin, edge] : sequence.edges)
    std::printf(", %s %s at %.0f ps", pin.c_str(), edge.rise ? "rises" : "falls", edge.start * 1e12);
  std::printf(", stop %.0f ps\n", sequence.stop * 1e12);
}

class HiddenHistory : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    setup_ = std::make_unique<characterise::Setup>(
        make_setup(environment(), reference_config(environment(), "asap7", "tt"), "SDFHx1"));
    cell_ = std::make_unique<SequentialCell>(read_cell(skeleton_cell(liberty::parse_file(setup_->skeleton_path))));
    stimuli_ = derive_stimuli(*cell_);
    bench_ = std::make_unique<Bench>(*setup_, "test", cell_->inputs, std::vector<std::string>{cell_->output},
                                     cases::run_folder("hidden-history"));
  }
  static void TearDownTestSuite() {
    bench_.reset();
    cell_.reset();
    setup_.reset();
  }

  // The edge after the standard conditioning and after the same with the pin pulsed, at 40 ps and
  // the smallest load. The sums of both supplies must agree within the playback bound.
  static void compare_histories(const std::string& arc) {
    const Stimulus& stimulus = find_stimulus(stimuli_, arc);
    const double load = setup_->header.delay_loads.front() * setup_->header.capacitance_unit;
    const EventSpec standard = stimulus_event(*cell_, stimulus, stimulus.state, slew, load);
    EventSpec pulsed = standard;
    pulsed.conditioning = with_pulse(*cell_, stimulus.state, stimulus.pin);
    ASSERT_EQ(final_levels(pulsed.conditioning), final_levels(standard.conditioning));
    ASSERT_EQ(pulsed.conditioning.expect, standard.conditioning.expect);

    const EventResult first = bench_->event(standard);
    ASSERT_TRUE(first.ok) << first.message;
    const EventResult second = bench_->event(pulsed);
    ASSERT_TRUE(second.ok) << second.message;

    const double first_total = first.energy.energy_vdd + first.energy.energy_vss;
    const double second_total = second.energy.energy_vdd + second.energy.energy_vss;
    const double spread = std::fabs(second_total - first_total);
    const double bound = std::max(relative_bound * std::fabs(first_total), absolute_bound);

    std::printf("%s at %.0f ps and %.2f fF\n", arc.c_str(), slew * 1e12, load * 1e15);
    print_history("standard", standard.conditioning);
    print_history("pulsed", pulsed.conditioning);
    std::printf("  standard: VDD %.4f VSS %.4f sum %.4f fJ\n", first.energy.energy_vdd * 1e15,
                first.energy.energy_vss * 1e15, first_total * 1e15);
    std::printf("  pulsed:   VDD %.4f VSS %.4f sum %.4f fJ\n", second.energy.energy_vdd * 1e15,
                second.energy.energy_vss * 1e15, second_total * 1e15);
    std::printf("  spread %.4f fJ (%.2f %%), bound %.4f fJ\n", spread * 1e15, 100 * spread / std::fabs(first_total),
                bound * 1e15);

    EXPECT_LE(spread, bound);
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<SequentialCell> cell_;
  static std::vector<Stimulus> stimuli_;
  static std::unique_ptr<Bench> bench_;
};

std::unique_ptr<characterise::Setup> HiddenHistory::setup_;
std::unique_ptr<SequentialCell> HiddenHistory::cell_;
std::vector<Stimulus> HiddenHistory::stimuli_;
std::unique_ptr<Bench> HiddenHistory::bench_;

}  // namespace

TEST_F(HiddenHistory, ScanEnableFallAfterPulse) {
  compare_histories("SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*SI*!QN)/fall");
}

TEST_F(HiddenHistory, ScanEnableRiseAfterPulse) {
  compare_histories("SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*SI*!QN)/rise");
}
