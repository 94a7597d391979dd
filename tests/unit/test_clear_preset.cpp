#include <cstdlib>
#include <memory>
#include <optional>

#include <gtest/gtest.h>

#include "characterise/bench.hpp"
#include "characterise/cell.hpp"
#include "netlist/netlist.hpp"
#include "test_support.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

class ClearPreset : public ::testing::Test {
 protected:
  static void SetUpTestSuite() {
    const auto env = environment();
    setup_ = std::make_unique<characterise::Setup>(make_setup(env, reference_config(env, "asap7", "tt"), "DFFASRHQNx1"));
    cell_ = std::make_unique<SequentialCell>(read_cell(skeleton_cell(liberty::parse_file(setup_->skeleton_path))));
    bench_ = std::make_unique<Bench>(*setup_, "clear-preset", cell_->inputs, std::vector<std::string>{cell_->output},
                                     cases::run_folder("clear-preset"));
  }
  static void TearDownTestSuite() {
    bench_.reset();
    cell_.reset();
    setup_.reset();
  }

  // QN at the end of the sequence, tried low then high
  static std::optional<bool> output_after(Sequence sequence) {
    for (bool level : {false, true}) {
      sequence.expect = {{"QN", level}};
      if (bench_->condition(sequence).ok) return level;
    }
    return std::nullopt;
  }

  // the gate of the output stage at the end of a held state, in volts
  static double stage_gate(const Conditioned& state) {
    auto nets = netlist::internal_nets(setup_->cell, "xdut");
    const std::string gate = setup_->fingers.at(0).gate;
    for (std::size_t k = 0; k < nets.size(); ++k)
      if (nets[k] == gate) return std::atof(state.held.at(k + 1).second.c_str());
    ADD_FAILURE() << "no held value for " << gate;
    return -1;
  }

  static std::unique_ptr<characterise::Setup> setup_;
  static std::unique_ptr<SequentialCell> cell_;
  static std::unique_ptr<Bench> bench_;
};

std::unique_ptr<characterise::Setup> ClearPreset::setup_;
std::unique_ptr<SequentialCell> ClearPreset::cell_;
std::unique_ptr<Bench> ClearPreset::bench_;

// both controls low from the start, with the clock pulsed once
Sequence both_asserted(bool clock, bool data) {
  Sequence sequence;
  sequence.initial = {{"CLK", false}, {"D", data}, {"RESETN", false}, {"SETN", false}};
  sequence.edges = {{"CLK", {100e-12, true, 80e-12, false}}};
  if (!clock) sequence.edges.push_back({"CLK", {250e-12, false, 80e-12, false}});
  sequence.stop = 700e-12;
  return sequence;
}

}  // namespace

// With RESETN and SETN both low, QN is low in every clock and data state, and the gate of the
// output stage (the flop's other state) is high, so clear_preset_var1 is L and var2 is H.
TEST_F(ClearPreset, BothAssertedLeaveQnLowAndTheOtherStateHigh) {
  for (bool clock : {false, true})
    for (bool data : {false, true}) {
      auto sequence = both_asserted(clock, data);
      EXPECT_EQ(output_after(sequence), std::optional<bool>(false)) << "CLK " << clock << " D " << data;
      sequence.expect = {{"QN", false}};
      const auto& state = bench_->condition(sequence);
      ASSERT_TRUE(state.ok) << state.message;
      EXPECT_GT(stage_gate(state), 0.9 * bench_->vdd());
    }
  EXPECT_EQ(cell_->clear_preset_var1, 'L');
  EXPECT_EQ(cell_->clear_preset_var2, 'H');
}

// Released together by the same 80 ps ramp, the flop keeps QN low: clear wins the race.
TEST_F(ClearPreset, BothReleasedTogetherLeaveQnLow) {
  for (bool data : {false, true}) {
    auto sequence = both_asserted(false, data);
    sequence.edges.push_back({"RESETN", {400e-12, true, 80e-12, false}});
    sequence.edges.push_back({"SETN", {400e-12, true, 80e-12, false}});
    sequence.stop = 1000e-12;
    EXPECT_EQ(output_after(sequence), std::optional<bool>(false)) << "D " << data;
  }
}

// Released one at a time, the control still asserted sets QN, as the skeleton's clear and preset say.
TEST_F(ClearPreset, OneReleasedLeavesTheOtherInCharge) {
  for (const char* first : {"RESETN", "SETN"}) {
    auto sequence = both_asserted(false, false);
    sequence.edges.push_back({first, {400e-12, true, 80e-12, false}});
    sequence.stop = 850e-12;
    Levels levels = {{"CLK", false}, {"D", false}, {"RESETN", false}, {"SETN", false}, {"QN", false}};
    EXPECT_EQ(output_after(sequence), std::optional<bool>(cell_->output_after(levels, first))) << first << " released first";
  }
}
