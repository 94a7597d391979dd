#include <cctype>
#include <cmath>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/cell.hpp"
#include "liberty/liberty.hpp"
#include "characterise/config.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

SequentialCell read_skeleton(const std::string& path) {
  return read_cell(skeleton_cell(liberty::parse_file(crossrun::characterise::source_folder() + "/" + path)));
}

SequentialCell kit_cell(const std::string& name) { return read_skeleton("cells/" + name + ".lib"); }

// the message of the error that reading a garbled skeleton gives
std::string skeleton_error(const std::string& name) {
  try {
    read_skeleton("tests/cases/" + name);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << name << " was read without an error";
  return "";
}

bool mentions(const std::string& message, const std::string& part) { return message.find(part) != std::string::npos; }

using Listing = std::vector<std::pair<std::string, std::string>>;

Listing listing(const std::vector<Stimulus>& stimuli) {
  Listing pairs;
  for (const auto& stimulus : stimuli) pairs.emplace_back(stimulus.group, stimulus.arc);
  return pairs;
}

const Stimulus& find_arc(const std::vector<Stimulus>& stimuli, const std::string& arc) {
  for (const auto& stimulus : stimuli)
    if (stimulus.arc == arc) return stimulus;
  throw std::runtime_error("no stimulus " + arc);
}

// edges as "CLK rise 100" with the time in picoseconds
std::vector<std::string> edge_list(const Sequence& sequence) {
  std::vector<std::string> edges;
  for (const auto& edge : sequence.edges)
    edges.push_back(edge.pin + (edge.edge.rise ? " rise " : " fall ") + std::to_string(std::lround(edge.edge.start * 1e12)));
  return edges;
}

}  // namespace

// skeleton reader

TEST(CellSkeleton, LatchReads) {
  const auto cell = kit_cell("DHLx1");
  EXPECT_EQ(cell.name, "DHLx1_ASAP7_75t_R");
  EXPECT_EQ(cell.storage, Storage::latch);
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "D"}));
  EXPECT_EQ(cell.output, "Q");
  EXPECT_EQ(cell.clock, "CLK");
  EXPECT_TRUE(cell.clock_active);
  EXPECT_EQ(cell.output_function.text(), cell.state);
  EXPECT_EQ(cell.state, "IQ");

  ASSERT_EQ(cell.timing.size(), 2u);
  EXPECT_EQ(cell.timing[0].related_pin, "CLK");
  EXPECT_EQ(cell.timing[0].timing_type, "rising_edge");
  EXPECT_EQ(cell.timing[0].when, "");
  EXPECT_EQ(cell.timing[1].related_pin, "D");
  EXPECT_EQ(cell.timing[1].timing_type, "combinational");
  EXPECT_EQ(cell.timing[1].when, "");
}

TEST(CellSkeleton, ScanFlipFlopReads) {
  const auto cell = kit_cell("SDFHx1");
  EXPECT_EQ(cell.storage, Storage::flip_flop);
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "D", "SE", "SI"}));
  EXPECT_EQ(cell.output, "QN");
  EXPECT_EQ(cell.clock, "CLK");
  EXPECT_TRUE(cell.clock_active);
  EXPECT_EQ(cell.output_function.text(), cell.state);

  ASSERT_EQ(cell.timing.size(), 2u);
  EXPECT_EQ(cell.timing[0].related_pin, "CLK");
  EXPECT_EQ(cell.timing[0].timing_type, "rising_edge");
  EXPECT_EQ(cell.timing[0].when, "!SE");
  EXPECT_EQ(cell.timing[1].related_pin, "CLK");
  EXPECT_EQ(cell.timing[1].timing_type, "rising_edge");
  EXPECT_EQ(cell.timing[1].when, "SE");
}

TEST(CellSkeleton, FallingEdgeClockIsActiveLow) {
  const auto cell = kit_cell("DFFLQNx1");
  EXPECT_EQ(cell.clock, "CLK");
  EXPECT_FALSE(cell.clock_active);
  ASSERT_EQ(cell.timing.size(), 1u);
  EXPECT_EQ(cell.timing[0].timing_type, "falling_edge");
}

// garbled skeletons

TEST(CellSkeleton, LatchWithoutEnableThrows) {
  const auto message = skeleton_error("skeleton_latch_no_enable.lib");
  EXPECT_TRUE(mentions(message, "enable")) << message;
}

TEST(CellSkeleton, WhenNamingUnknownPinThrows) {
  const auto message = skeleton_error("skeleton_when_unknown_pin.lib");
  EXPECT_TRUE(mentions(message, "RESET")) << message;
}

TEST(CellSkeleton, PowerWithoutTimingArcThrows) {
  const auto message = skeleton_error("skeleton_power_without_timing.lib");
  EXPECT_TRUE(mentions(message, "internal_power")) << message;
  EXPECT_TRUE(mentions(message, "timing arc")) << message;
}

TEST(CellSkeleton, OutputFunctionNotStateThrows) {
  const auto message = skeleton_error("skeleton_output_not_state.lib");
  EXPECT_TRUE(mentions(message, "\"D\"")) << message;
  EXPECT_TRUE(mentions(message, "not a state")) << message;
}

// derived arcs

// The latch holds while CLK is low and D then moves nothing. With CLK high, D and Q must agree.
TEST(CellStimuli, LatchArcList) {
  const Listing expected = {
      {"clk_q_rise", "DHLx1_ASAP7_75t_R/CLK->Q/rise"},
      {"clk_q_fall", "DHLx1_ASAP7_75t_R/CLK->Q/fall"},
      {"clk_q_rise", "DHLx1_ASAP7_75t_R/D->Q/rise"},
      {"clk_q_fall", "DHLx1_ASAP7_75t_R/D->Q/fall"},

      {"hidden_clock", "DHLx1_ASAP7_75t_R/CLK/hidden/(!D*!Q)/rise"},
      {"hidden_clock", "DHLx1_ASAP7_75t_R/CLK/hidden/(!D*!Q)/fall"},
      {"hidden_clock", "DHLx1_ASAP7_75t_R/CLK/hidden/(D*Q)/rise"},
      {"hidden_clock", "DHLx1_ASAP7_75t_R/CLK/hidden/(D*Q)/fall"},

      {"hidden_data", "DHLx1_ASAP7_75t_R/D/hidden/(!CLK*!Q)/rise"},
      {"hidden_data", "DHLx1_ASAP7_75t_R/D/hidden/(!CLK*!Q)/fall"},
      {"hidden_data", "DHLx1_ASAP7_75t_R/D/hidden/(!CLK*Q)/rise"},
      {"hidden_data", "DHLx1_ASAP7_75t_R/D/hidden/(!CLK*Q)/fall"},

      {"leakage", "DHLx1_ASAP7_75t_R/leakage/(!CLK*!D*!Q)"},
      {"leakage", "DHLx1_ASAP7_75t_R/leakage/(!CLK*!D*Q)"},
      {"leakage", "DHLx1_ASAP7_75t_R/leakage/(!CLK*D*!Q)"},
      {"leakage", "DHLx1_ASAP7_75t_R/leakage/(!CLK*D*Q)"},
      {"leakage", "DHLx1_ASAP7_75t_R/leakage/(CLK*!D*!Q)"},
      {"leakage", "DHLx1_ASAP7_75t_R/leakage/(CLK*D*Q)"},
  };
  EXPECT_EQ(listing(derive_stimuli(kit_cell("DHLx1"))), expected);
}

TEST(CellStimuli, LatchOutputArcStates) {
  const auto stimuli = derive_stimuli(kit_cell("DHLx1"));
  const std::vector<std::pair<std::string, Levels>> expected = {
      {"DHLx1_ASAP7_75t_R/CLK->Q/rise", {{"CLK", false}, {"D", true}, {"Q", false}}},
      {"DHLx1_ASAP7_75t_R/CLK->Q/fall", {{"CLK", false}, {"D", false}, {"Q", true}}},
      {"DHLx1_ASAP7_75t_R/D->Q/rise", {{"CLK", true}, {"D", false}, {"Q", false}}},
      {"DHLx1_ASAP7_75t_R/D->Q/fall", {{"CLK", true}, {"D", true}, {"Q", true}}},
  };
  for (const auto& [arc, state] : expected) {
    const auto& stimulus = find_arc(stimuli, arc);
    EXPECT_EQ(stimulus.state, state) << arc;
    EXPECT_EQ(stimulus.side_states, std::vector<Levels>{state}) << arc;
  }
  EXPECT_TRUE(find_arc(stimuli, "DHLx1_ASAP7_75t_R/D->Q/rise").rise);
  EXPECT_FALSE(find_arc(stimuli, "DHLx1_ASAP7_75t_R/D->Q/fall").rise);
  EXPECT_EQ(find_arc(stimuli, "DHLx1_ASAP7_75t_R/CLK->Q/fall").output_edge, -1);
}

// QN takes !(SE ? SI : D) at the CLK rise. The CLK rise is then hidden in 8 of the 16 states and the
// CLK fall in all 16, while D, SE and SI move nothing on their own.
TEST(CellStimuli, ScanFlipFlopArcList) {
  const Listing expected = {
      {"clk_q_rise", "SDFHx1_ASAP7_75t_R/CLK->QN/!SE/rise"},
      {"clk_q_fall", "SDFHx1_ASAP7_75t_R/CLK->QN/!SE/fall"},
      {"clk_q_rise", "SDFHx1_ASAP7_75t_R/CLK->QN/SE/rise"},
      {"clk_q_fall", "SDFHx1_ASAP7_75t_R/CLK->QN/SE/fall"},

      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*!SE*!SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*!SE*!SI*QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*!SE*!SI*QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*!SE*SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*!SE*SI*QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*!SE*SI*QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*SE*!SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*SE*!SI*QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*SE*!SI*QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*SE*SI*!QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*SE*SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(!D*SE*SI*QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*!SE*!SI*!QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*!SE*!SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*!SE*!SI*QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*!SE*SI*!QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*!SE*SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*!SE*SI*QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*SE*!SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*SE*!SI*QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*SE*!SI*QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*SE*SI*!QN)/rise"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*SE*SI*!QN)/fall"},
      {"hidden_clock", "SDFHx1_ASAP7_75t_R/CLK/hidden/(D*SE*SI*QN)/fall"},

      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*!SE*SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(!CLK*SE*SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*!SE*SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/D/hidden/(CLK*SE*SI*QN)/fall"},

      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*!D*SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(!CLK*D*SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*!D*SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*!SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*!SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*!SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*!SI*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*SI*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*SI*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*SI*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SE/hidden/(CLK*D*SI*QN)/fall"},

      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*!SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*!SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*!SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*!SE*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*!D*SE*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*!SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*!SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*!SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*!SE*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(!CLK*D*SE*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*!SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*!SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*!SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*!SE*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*!D*SE*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*!SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*!SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*!SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*!SE*QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*SE*!QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*SE*!QN)/fall"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*SE*QN)/rise"},
      {"hidden_data", "SDFHx1_ASAP7_75t_R/SI/hidden/(CLK*D*SE*QN)/fall"},

      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*!SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*!SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*!SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*!SE*SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*!D*SE*SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*!SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*!SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*!SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*!SE*SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(!CLK*D*SE*SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*!SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*!SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*!SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*!SE*SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*!D*SE*SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*!SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*!SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*!SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*!SE*SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*SE*!SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*SE*!SI*QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*SE*SI*!QN)"},
      {"leakage", "SDFHx1_ASAP7_75t_R/leakage/(CLK*D*SE*SI*QN)"},
  };
  EXPECT_EQ(listing(derive_stimuli(kit_cell("SDFHx1"))), expected);
}

// With SE low only D matters at the CLK rise, and with SE high only SI. The unused data input gives
// each output arc two side states.
TEST(CellStimuli, ScanFlipFlopOutputArcStates) {
  const auto stimuli = derive_stimuli(kit_cell("SDFHx1"));
  auto state = [](bool d, bool se, bool si, bool qn) {
    return Levels{{"CLK", false}, {"D", d}, {"SE", se}, {"SI", si}, {"QN", qn}};
  };
  const std::vector<std::pair<std::string, std::vector<Levels>>> expected = {
      {"SDFHx1_ASAP7_75t_R/CLK->QN/!SE/rise", {state(false, false, false, false), state(false, false, true, false)}},
      {"SDFHx1_ASAP7_75t_R/CLK->QN/!SE/fall", {state(true, false, false, true), state(true, false, true, true)}},
      {"SDFHx1_ASAP7_75t_R/CLK->QN/SE/rise", {state(false, true, false, false), state(true, true, false, false)}},
      {"SDFHx1_ASAP7_75t_R/CLK->QN/SE/fall", {state(false, true, true, true), state(true, true, true, true)}},
  };
  for (const auto& [arc, sides] : expected) {
    const auto& stimulus = find_arc(stimuli, arc);
    EXPECT_EQ(stimulus.side_states, sides) << arc;
    EXPECT_EQ(stimulus.state, sides.front()) << arc;
    EXPECT_EQ(stimulus.pin, "CLK") << arc;
    EXPECT_TRUE(stimulus.rise) << arc;
  }
}

// conditioning sequences

TEST(CellSequence, FlipFlopStoresThenReturnsClockLow) {
  const auto sequence = state_sequence(kit_cell("DFFHQNx1"), {{"CLK", false}, {"D", true}, {"QN", false}});
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", true}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100", "CLK fall 250"}));
  EXPECT_NEAR(sequence.stop, 550e-12, 1e-15);
  EXPECT_EQ(sequence.expect, (Levels{{"QN", false}}));
}

// D stores the high Q first and then falls behind the closed latch.
TEST(CellSequence, OpaqueLatchMovesDataAfterClosing) {
  const auto sequence = state_sequence(kit_cell("DHLx1"), {{"CLK", false}, {"D", false}, {"Q", true}});
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", true}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100", "CLK fall 250", "D fall 400"}));
  EXPECT_NEAR(sequence.stop, 700e-12, 1e-15);
  EXPECT_EQ(sequence.expect, (Levels{{"Q", true}}));
}

TEST(CellSequence, TransparentLatchKeepsClockHigh) {
  const auto sequence = state_sequence(kit_cell("DHLx1"), {{"CLK", true}, {"D", true}, {"Q", true}});
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", true}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100"}));
  EXPECT_NEAR(sequence.stop, 400e-12, 1e-15);
  EXPECT_EQ(sequence.expect, (Levels{{"Q", true}}));
}

// QN high needs the mux low. From D, SE, SI = 1, 0, 1 the nearest assignment that stores it is D low,
// one move away. The others are two or three moves away.
TEST(CellSequence, ScanFlipFlopStartsFromNearestData) {
  const auto sequence =
      state_sequence(kit_cell("SDFHx1"), {{"CLK", false}, {"D", true}, {"SE", false}, {"SI", true}, {"QN", true}});
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", false}, {"SE", false}, {"SI", true}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100", "CLK fall 250", "D rise 400"}));
  EXPECT_NEAR(sequence.stop, 700e-12, 1e-15);
  EXPECT_EQ(sequence.expect, (Levels{{"QN", true}}));
}

TEST(CellSequence, ScanFlipFlopDataAlreadyStoring) {
  const auto sequence =
      state_sequence(kit_cell("SDFHx1"), {{"CLK", true}, {"D", false}, {"SE", true}, {"SI", true}, {"QN", false}});
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", false}, {"SE", true}, {"SI", true}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100"}));
  EXPECT_NEAR(sequence.stop, 400e-12, 1e-15);
}

TEST(CellSequence, UnholdableStateThrows) {
  EXPECT_THROW(state_sequence(kit_cell("DHLx1"), {{"CLK", true}, {"D", true}, {"Q", false}}), std::runtime_error);
}

// holding and switching

TEST(CellBehaviour, LatchHoldsOnlyWhenClosedOrAgreeing) {
  const auto cell = kit_cell("DHLx1");
  EXPECT_TRUE(cell.holdable({{"CLK", false}, {"D", true}, {"Q", false}}));
  EXPECT_FALSE(cell.holdable({{"CLK", true}, {"D", true}, {"Q", false}}));
  EXPECT_TRUE(cell.holdable({{"CLK", true}, {"D", true}, {"Q", true}}));
  EXPECT_FALSE(cell.holdable({{"CLK", true}, {"D", false}, {"Q", true}}));
}

TEST(CellBehaviour, LatchOutputAfterEdges) {
  const auto cell = kit_cell("DHLx1");
  const Levels closed = {{"CLK", false}, {"D", true}, {"Q", false}};
  EXPECT_TRUE(cell.output_after(closed, "CLK"));
  EXPECT_FALSE(cell.output_after(closed, "D"));

  const Levels open = {{"CLK", true}, {"D", true}, {"Q", true}};
  EXPECT_FALSE(cell.output_after(open, "D"));
  EXPECT_TRUE(cell.output_after(open, "CLK"));
}

TEST(CellBehaviour, FlipFlopHoldsAnyState) {
  const auto cell = kit_cell("SDFHx1");
  EXPECT_TRUE(cell.holdable({{"CLK", true}, {"D", false}, {"SE", false}, {"SI", false}, {"QN", false}}));
  EXPECT_TRUE(cell.holdable({{"CLK", false}, {"D", true}, {"SE", true}, {"SI", false}, {"QN", false}}));
}

TEST(CellBehaviour, ScanFlipFlopOutputAfterEdges) {
  const auto cell = kit_cell("SDFHx1");
  const Levels functional = {{"CLK", false}, {"D", false}, {"SE", false}, {"SI", true}, {"QN", false}};
  EXPECT_TRUE(cell.output_after(functional, "CLK"));
  EXPECT_FALSE(cell.output_after(functional, "D"));

  Levels scan = functional;
  scan["SE"] = true;
  EXPECT_FALSE(cell.output_after(scan, "CLK"));

  Levels clock_high = functional;
  clock_high["CLK"] = true;
  EXPECT_FALSE(cell.output_after(clock_high, "CLK"));
  EXPECT_TRUE(cell.output_after({{"CLK", true}, {"D", false}, {"SE", false}, {"SI", false}, {"QN", true}}, "CLK"));
}

// flip-flop with asynchronous reset and set

namespace {

Levels flop_levels(bool clk, bool d, bool resetn, bool setn, bool qn) {
  return {{"CLK", clk}, {"D", d}, {"RESETN", resetn}, {"SETN", setn}, {"QN", qn}};
}

// whole words only, because SET is also part of RESETN and SETN
bool mentions_word(const std::string& message, const std::string& word) {
  auto part_of_name = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; };
  for (auto at = message.find(word); at != std::string::npos; at = message.find(word, at + 1)) {
    const bool open_before = at == 0 || !part_of_name(message[at - 1]);
    const bool open_after = at + word.size() == message.size() || !part_of_name(message[at + word.size()]);
    if (open_before && open_after) return true;
  }
  return false;
}

}  // namespace

TEST(CellSkeleton, AsyncFlipFlopReads) {
  const auto cell = kit_cell("DFFASRHQNx1");
  EXPECT_EQ(cell.name, "DFFASRHQNx1_ASAP7_75t_R");
  EXPECT_EQ(cell.storage, Storage::flip_flop);
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "D", "RESETN", "SETN"}));
  EXPECT_EQ(cell.output, "QN");
  EXPECT_EQ(cell.clock, "CLK");
  EXPECT_TRUE(cell.clock_active);
  EXPECT_EQ(cell.state, "IQN");
  EXPECT_EQ(cell.output_function.text(), cell.state);
  EXPECT_EQ(cell.clear.text(), "!SETN");
  EXPECT_EQ(cell.preset.text(), "!RESETN");
  EXPECT_EQ(cell.clear_preset_var1, 'L');
  EXPECT_EQ(cell.clear_preset_var2, 'H');

  const std::vector<std::pair<std::string, std::string>> arcs = {
      {"CLK", ""},
      {"RESETN", "(CLK * SETN)"},
      {"RESETN", "(!CLK * SETN)"},
      {"SETN", "(CLK * RESETN)"},
      {"SETN", "(CLK * !RESETN)"},
      {"SETN", "(!CLK * RESETN)"},
      {"SETN", "(!CLK * !RESETN)"},
      {"SETN", "(CLK * !RESETN)"},
      {"SETN", "(!CLK * !RESETN)"},
  };
  ASSERT_EQ(cell.timing.size(), arcs.size());
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    EXPECT_EQ(cell.timing[k].related_pin, arcs[k].first) << k;
    EXPECT_EQ(cell.timing[k].when, arcs[k].second) << k;
  }
  EXPECT_EQ(cell.timing[0].timing_type, "rising_edge");
  for (std::size_t k = 1; k < 3; ++k) EXPECT_EQ(cell.timing[k].timing_type, "preset") << k;
  for (std::size_t k = 3; k < 7; ++k) EXPECT_EQ(cell.timing[k].timing_type, "clear") << k;
  for (std::size_t k = 7; k < arcs.size(); ++k) EXPECT_EQ(cell.timing[k].timing_type, "preset") << k;
}

TEST(CellSkeleton, PresetWhenNamingUnknownPinThrows) {
  const auto message = skeleton_error("skeleton_preset_when_unknown_pin.lib");
  EXPECT_TRUE(mentions_word(message, "SET")) << message;
  EXPECT_TRUE(mentions(message, "arc from RESETN")) << message;
}

TEST(CellSkeleton, PresetArcFromDataPinThrows) {
  const auto message = skeleton_error("skeleton_preset_arc_wrong_pin.lib");
  EXPECT_TRUE(mentions(message, "preset arc from D")) << message;
}

TEST(CellSkeleton, ClearPresetVarMissingThrows) {
  const auto message = skeleton_error("skeleton_clear_preset_var_missing.lib");
  EXPECT_TRUE(mentions(message, "clear_preset_var1")) << message;
}

TEST(CellSkeleton, ClearPresetVarUnknownLevelThrows) {
  const auto message = skeleton_error("skeleton_clear_preset_var_unknown.lib");
  EXPECT_TRUE(mentions(message, "clear_preset_var1")) << message;
  EXPECT_TRUE(mentions(message, "\"X\"")) << message;
}

// RESETN falling raises QN only with SETN high, since with SETN low QN is already held low and
// stays low with both asserted. SETN falling lowers QN with RESETN at either level, from the preset
// high when RESETN is low. SETN rising with RESETN low releases the clear and leaves the preset, so
// QN rises on a preset arc from SETN. D is free in every case.
TEST(CellStimuli, AsyncFlipFlopControlArcStates) {
  const auto stimuli = derive_stimuli(kit_cell("DFFASRHQNx1"));
  const std::vector<std::pair<std::string, std::vector<Levels>>> expected = {
      {"DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(CLK*SETN)/rise",
       {flop_levels(true, false, true, true, false), flop_levels(true, true, true, true, false)}},
      {"DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(!CLK*SETN)/rise",
       {flop_levels(false, false, true, true, false), flop_levels(false, true, true, true, false)}},
      {"DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(CLK*RESETN)/fall",
       {flop_levels(true, false, true, true, true), flop_levels(true, true, true, true, true)}},
      {"DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(CLK*!RESETN)/fall",
       {flop_levels(true, false, false, true, true), flop_levels(true, true, false, true, true)}},
      {"DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*RESETN)/fall",
       {flop_levels(false, false, true, true, true), flop_levels(false, true, true, true, true)}},
      {"DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*!RESETN)/fall",
       {flop_levels(false, false, false, true, true), flop_levels(false, true, false, true, true)}},
      {"DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(CLK*!RESETN)/rise",
       {flop_levels(true, false, false, false, false), flop_levels(true, true, false, false, false)}},
      {"DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*!RESETN)/rise",
       {flop_levels(false, false, false, false, false), flop_levels(false, true, false, false, false)}},
  };
  for (const auto& [arc, sides] : expected) {
    const auto& stimulus = find_arc(stimuli, arc);
    EXPECT_EQ(stimulus.side_states, sides) << arc;
    EXPECT_EQ(stimulus.state, sides.front()) << arc;
    const bool release = stimulus.output_edge > 0 && stimulus.pin == "SETN";
    EXPECT_EQ(stimulus.rise, release) << arc;
    EXPECT_EQ(stimulus.pin, stimulus.related_pin) << arc;
    EXPECT_EQ(stimulus.output_edge, stimulus.pin == "RESETN" || release ? +1 : -1) << arc;
  }

  // the control arcs move QN one way only
  for (const auto& arc : {"DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(CLK*SETN)/fall",
                          "DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(!CLK*SETN)/fall",
                          "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(CLK*RESETN)/rise",
                          "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*RESETN)/rise"})
    EXPECT_THROW(find_arc(stimuli, arc), std::runtime_error) << arc;
}

// With both controls released the flop behaves as DFFHQNx1. Otherwise QN is forced and every edge on
// CLK and D is hidden, as is an edge on RESETN or SETN that leaves the forced level alone. SETN never
// moves without moving QN while RESETN is low.
TEST(CellStimuli, AsyncFlipFlopArcList) {
  const Listing expected = {
      {"clk_q_rise", "DFFASRHQNx1_ASAP7_75t_R/CLK->QN/rise"},
      {"clk_q_fall", "DFFASRHQNx1_ASAP7_75t_R/CLK->QN/fall"},
      {"clk_q_rise", "DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(CLK*SETN)/rise"},
      {"clk_q_rise", "DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(!CLK*SETN)/rise"},
      {"clk_q_fall", "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(CLK*RESETN)/fall"},
      {"clk_q_fall", "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(CLK*!RESETN)/fall"},
      {"clk_q_fall", "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*RESETN)/fall"},
      {"clk_q_fall", "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*!RESETN)/fall"},
      {"clk_q_rise", "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(CLK*!RESETN)/rise"},
      {"clk_q_rise", "DFFASRHQNx1_ASAP7_75t_R/SETN->QN/(!CLK*!RESETN)/rise"},

      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*!RESETN*!SETN*!QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*!RESETN*!SETN*!QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*!RESETN*SETN*QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*!RESETN*SETN*QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*RESETN*!SETN*!QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*RESETN*!SETN*!QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*RESETN*SETN*!QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*RESETN*SETN*QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(!D*RESETN*SETN*QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*!RESETN*!SETN*!QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*!RESETN*!SETN*!QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*!RESETN*SETN*QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*!RESETN*SETN*QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*RESETN*!SETN*!QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*RESETN*!SETN*!QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*RESETN*SETN*!QN)/rise"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*RESETN*SETN*!QN)/fall"},
      {"hidden_clock", "DFFASRHQNx1_ASAP7_75t_R/CLK/hidden/(D*RESETN*SETN*QN)/fall"},

      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*!RESETN*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*!RESETN*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*!RESETN*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*!RESETN*SETN*QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*RESETN*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*RESETN*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*RESETN*SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*RESETN*SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*RESETN*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(!CLK*RESETN*SETN*QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*!RESETN*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*!RESETN*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*!RESETN*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*!RESETN*SETN*QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*RESETN*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*RESETN*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*RESETN*SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*RESETN*SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*RESETN*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/D/hidden/(CLK*RESETN*SETN*QN)/fall"},

      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*!D*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*!D*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*!D*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*!D*SETN*QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*D*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*D*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*D*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(!CLK*D*SETN*QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*!D*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*!D*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*!D*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*!D*SETN*QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*D*!SETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*D*!SETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*D*SETN*QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/RESETN/hidden/(CLK*D*SETN*QN)/fall"},

      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(!CLK*!D*RESETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(!CLK*!D*RESETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(!CLK*D*RESETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(!CLK*D*RESETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(CLK*!D*RESETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(CLK*!D*RESETN*!QN)/fall"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(CLK*D*RESETN*!QN)/rise"},
      {"hidden_data", "DFFASRHQNx1_ASAP7_75t_R/SETN/hidden/(CLK*D*RESETN*!QN)/fall"},

      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*!RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*!RESETN*SETN*QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*RESETN*SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*!D*RESETN*SETN*QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*D*!RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*D*!RESETN*SETN*QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*D*RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*D*RESETN*SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(!CLK*D*RESETN*SETN*QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*!D*!RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*!D*!RESETN*SETN*QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*!D*RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*!D*RESETN*SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*!D*RESETN*SETN*QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*D*!RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*D*!RESETN*SETN*QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*D*RESETN*!SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*D*RESETN*SETN*!QN)"},
      {"leakage", "DFFASRHQNx1_ASAP7_75t_R/leakage/(CLK*D*RESETN*SETN*QN)"},
  };
  EXPECT_EQ(listing(derive_stimuli(kit_cell("DFFASRHQNx1"))), expected);
}

// A held state has QN at the forced level whenever a control is asserted, low with both. That
// leaves 8 states with both released and 4 for each of the other three control levels.
TEST(CellStimuli, AsyncFlipFlopLeakageHoldsEveryHeldState) {
  std::vector<Levels> held;
  for (int code = 0; code < 32; ++code) {
    const auto levels = flop_levels(code & 16, code & 8, code & 4, code & 2, code & 1);
    const bool resetn = levels.at("RESETN"), setn = levels.at("SETN"), qn = levels.at("QN");
    if ((resetn && setn) || qn == (!resetn && setn)) held.push_back(levels);
  }
  ASSERT_EQ(held.size(), 20u);

  std::vector<Levels> leakage;
  for (const auto& stimulus : derive_stimuli(kit_cell("DFFASRHQNx1")))
    if (stimulus.kind == ArcKind::leakage) leakage.push_back(stimulus.state);
  EXPECT_EQ(leakage, held);
}

TEST(CellBehaviour, AsyncFlipFlopForcedOutput) {
  const auto cell = kit_cell("DFFASRHQNx1");
  for (bool clk : {false, true}) {
    for (bool d : {false, true}) {
      for (bool qn : {false, true}) {
        EXPECT_EQ(cell.forced_output(flop_levels(clk, d, false, true, qn)), std::optional<bool>(true));
        EXPECT_EQ(cell.forced_output(flop_levels(clk, d, true, false, qn)), std::optional<bool>(false));
        EXPECT_EQ(cell.forced_output(flop_levels(clk, d, false, false, qn)), std::optional<bool>(false));
        EXPECT_FALSE(cell.forced_output(flop_levels(clk, d, true, true, qn)).has_value());
      }
    }
  }
}

TEST(CellBehaviour, AsyncFlipFlopHoldsForcedLevelOnly) {
  const auto cell = kit_cell("DFFASRHQNx1");
  EXPECT_FALSE(cell.holdable(flop_levels(false, false, false, true, false)));
  EXPECT_TRUE(cell.holdable(flop_levels(false, false, false, false, false)));
  EXPECT_TRUE(cell.holdable(flop_levels(false, false, false, true, true)));
  EXPECT_FALSE(cell.holdable(flop_levels(false, false, false, false, true)));
  EXPECT_FALSE(cell.holdable(flop_levels(true, true, true, false, true)));
  EXPECT_TRUE(cell.holdable(flop_levels(true, true, true, false, false)));
  EXPECT_TRUE(cell.holdable(flop_levels(true, false, true, true, false)));
  EXPECT_TRUE(cell.holdable(flop_levels(true, false, true, true, true)));
}

// Releasing SETN of the two leaves the preset, so QN rises. Releasing RESETN leaves the clear. The
// last control released leaves QN where it was, and a clock edge under a control changes nothing.
// Asserting a control moves QN to its level.
TEST(CellBehaviour, AsyncFlipFlopReleasesOneControl) {
  const auto cell = kit_cell("DFFASRHQNx1");
  const Levels both = flop_levels(false, true, false, false, false);
  EXPECT_TRUE(cell.output_after(both, "SETN"));
  EXPECT_FALSE(cell.output_after(both, "RESETN"));

  EXPECT_FALSE(cell.output_after(flop_levels(false, true, true, false, false), "SETN"));
  EXPECT_TRUE(cell.output_after(flop_levels(false, false, false, true, true), "RESETN"));

  EXPECT_TRUE(cell.output_after(flop_levels(false, true, false, true, true), "CLK"));
  EXPECT_FALSE(cell.output_after(flop_levels(false, false, true, false, false), "CLK"));

  EXPECT_TRUE(cell.output_after(flop_levels(false, false, true, true, false), "RESETN"));
  EXPECT_FALSE(cell.output_after(flop_levels(false, false, true, true, true), "SETN"));
  EXPECT_FALSE(cell.output_after(flop_levels(false, false, false, true, true), "SETN"));
}

// Both controls force QN low from the start, so the data inputs already sit at their levels and only
// the clock moves.
TEST(CellSequence, BothControlsAsserted) {
  const auto sequence = state_sequence(kit_cell("DFFASRHQNx1"), flop_levels(false, true, false, false, false));
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", true}, {"RESETN", false}, {"SETN", false}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100", "CLK fall 250"}));
  EXPECT_NEAR(sequence.stop, 550e-12, 1e-15);
  EXPECT_EQ(sequence.expect, (Levels{{"QN", false}}));
}

TEST(CellSequence, ResetAssertedClockHigh) {
  const auto sequence = state_sequence(kit_cell("DFFASRHQNx1"), flop_levels(true, true, false, true, true));
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", true}, {"RESETN", false}, {"SETN", true}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100"}));
  EXPECT_NEAR(sequence.stop, 400e-12, 1e-15);
  EXPECT_EQ(sequence.expect, (Levels{{"QN", true}}));
}

// The preset arc's state with D low needs QN low. A clear with SETN low is one move away and comes
// before D high in the search order, so the flop is cleared first and SETN released last.
TEST(CellSequence, PresetArcStateClearsFirst) {
  const auto sequence = state_sequence(kit_cell("DFFASRHQNx1"), flop_levels(false, false, true, true, false));
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", false}, {"D", false}, {"RESETN", true}, {"SETN", false}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK rise 100", "CLK fall 250", "SETN rise 400"}));
  EXPECT_NEAR(sequence.stop, 700e-12, 1e-15);
  EXPECT_EQ(sequence.expect, (Levels{{"QN", false}}));
}

TEST(CellSequence, ResetLowWithQnLowThrows) {
  EXPECT_THROW(state_sequence(kit_cell("DFFASRHQNx1"), flop_levels(false, false, false, true, false)), std::runtime_error);
}

// power groups narrower than their timing arc

namespace {

struct SplitRow {
  std::string when;
  std::string arc;
  std::vector<Levels> states;
};

// the message of the error that reading a skeleton and deriving its stimuli gives
std::string stimuli_error(const std::string& name) {
  try {
    derive_stimuli(read_skeleton("tests/cases/" + name));
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  ADD_FAILURE() << name << " gave its stimuli without an error";
  return "";
}

}  // namespace

TEST(CellSkeleton, AsyncFlipFlopPowerGroups) {
  const auto cell = kit_cell("DFFASRHQNx1");
  const std::vector<std::pair<std::string, std::string>> groups = {
      {"CLK", ""},
      {"RESETN", "(CLK * SETN)"},
      {"RESETN", "(!CLK * D * SETN)"},
      {"RESETN", "(!CLK * !D * SETN)"},
      {"SETN", "(CLK * RESETN)"},
      {"SETN", "(CLK * !RESETN)"},
      {"SETN", "(!CLK * D * RESETN)"},
      {"SETN", "(!CLK * !D * RESETN)"},
      {"SETN", "(!CLK * D * !RESETN)"},
      {"SETN", "(!CLK * !D * !RESETN)"},
  };
  ASSERT_EQ(cell.power.size(), groups.size());
  for (std::size_t k = 0; k < groups.size(); ++k) {
    EXPECT_EQ(cell.power[k].related_pin, groups[k].first) << k;
    EXPECT_EQ(cell.power[k].when, groups[k].second) << k;
  }
}

// With CLK high one power group covers both D levels of its arc. With CLK low the arc has a group
// for each D level, named after its own when, and the D-high group comes first as in the skeleton.
TEST(CellStimuli, AsyncFlipFlopPowerSplits) {
  const auto stimuli = derive_stimuli(kit_cell("DFFASRHQNx1"));
  const std::string cell = "DFFASRHQNx1_ASAP7_75t_R/";
  const std::vector<std::pair<std::string, std::vector<SplitRow>>> expected = {
      {"CLK->QN/rise", {{"", "CLK->QN/rise", {flop_levels(false, false, true, true, false)}}}},
      {"CLK->QN/fall", {{"", "CLK->QN/fall", {flop_levels(false, true, true, true, true)}}}},
      {"RESETN->QN/(CLK*SETN)/rise",
       {{"(CLK * SETN)", "RESETN->QN/(CLK*SETN)/rise",
         {flop_levels(true, false, true, true, false), flop_levels(true, true, true, true, false)}}}},
      {"RESETN->QN/(!CLK*SETN)/rise",
       {{"(!CLK * D * SETN)", "RESETN->QN/(!CLK*D*SETN)/rise", {flop_levels(false, true, true, true, false)}},
        {"(!CLK * !D * SETN)", "RESETN->QN/(!CLK*!D*SETN)/rise", {flop_levels(false, false, true, true, false)}}}},
      {"SETN->QN/(CLK*RESETN)/fall",
       {{"(CLK * RESETN)", "SETN->QN/(CLK*RESETN)/fall",
         {flop_levels(true, false, true, true, true), flop_levels(true, true, true, true, true)}}}},
      {"SETN->QN/(CLK*!RESETN)/fall",
       {{"(CLK * !RESETN)", "SETN->QN/(CLK*!RESETN)/fall",
         {flop_levels(true, false, false, true, true), flop_levels(true, true, false, true, true)}}}},
      {"SETN->QN/(!CLK*RESETN)/fall",
       {{"(!CLK * D * RESETN)", "SETN->QN/(!CLK*D*RESETN)/fall", {flop_levels(false, true, true, true, true)}},
        {"(!CLK * !D * RESETN)", "SETN->QN/(!CLK*!D*RESETN)/fall", {flop_levels(false, false, true, true, true)}}}},
      {"SETN->QN/(!CLK*!RESETN)/fall",
       {{"(!CLK * D * !RESETN)", "SETN->QN/(!CLK*D*!RESETN)/fall", {flop_levels(false, true, false, true, true)}},
        {"(!CLK * !D * !RESETN)", "SETN->QN/(!CLK*!D*!RESETN)/fall", {flop_levels(false, false, false, true, true)}}}},
      {"SETN->QN/(CLK*!RESETN)/rise",
       {{"(CLK * !RESETN)", "SETN->QN/(CLK*!RESETN)/rise",
         {flop_levels(true, false, false, false, false), flop_levels(true, true, false, false, false)}}}},
      {"SETN->QN/(!CLK*!RESETN)/rise",
       {{"(!CLK * D * !RESETN)", "SETN->QN/(!CLK*D*!RESETN)/rise", {flop_levels(false, true, false, false, false)}},
        {"(!CLK * !D * !RESETN)", "SETN->QN/(!CLK*!D*!RESETN)/rise", {flop_levels(false, false, false, false, false)}}}},
  };

  std::size_t outputs = 0;
  for (const auto& stimulus : stimuli) outputs += stimulus.kind == ArcKind::output;
  EXPECT_EQ(outputs, expected.size());

  for (const auto& [arc, rows] : expected) {
    const auto& stimulus = find_arc(stimuli, cell + arc);
    ASSERT_EQ(stimulus.power.size(), rows.size()) << arc;
    for (std::size_t k = 0; k < rows.size(); ++k) {
      const auto& split = stimulus.power[k];
      EXPECT_EQ(split.when, rows[k].when) << arc << " " << k;
      EXPECT_EQ(split.arc, cell + rows[k].arc) << arc << " " << k;
      EXPECT_EQ(split.states, rows[k].states) << arc << " " << k;
    }
  }
}

// A group that covers the timing state shares its runs. Otherwise it is measured in its own state.
TEST(CellStimuli, PowerStateFollowsTimingState) {
  const auto stimuli = derive_stimuli(kit_cell("DFFASRHQNx1"));
  const auto& preset = find_arc(stimuli, "DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(!CLK*SETN)/rise");
  ASSERT_EQ(preset.power.size(), 2u);
  const Levels data_low = flop_levels(false, false, true, true, false);
  const Levels data_high = flop_levels(false, true, true, true, false);
  EXPECT_EQ(preset.state, data_low);
  EXPECT_EQ(power_state(preset.power[0], preset.state), data_high);
  EXPECT_EQ(power_state(preset.power[1], preset.state), data_low);
  EXPECT_EQ(power_state(preset.power[0], data_high), data_high);
  EXPECT_EQ(power_state(preset.power[1], data_high), data_low);

  const auto& clocked = find_arc(stimuli, "DFFASRHQNx1_ASAP7_75t_R/RESETN->QN/(CLK*SETN)/rise");
  ASSERT_EQ(clocked.power.size(), 1u);
  const Levels clock_high_data_high = flop_levels(true, true, true, true, false);
  EXPECT_EQ(power_state(clocked.power[0], clock_high_data_high), clock_high_data_high);
  EXPECT_EQ(power_state(clocked.power[0], clocked.state), flop_levels(true, false, true, true, false));

  PowerSplit empty;
  empty.arc = "empty";
  EXPECT_THROW(power_state(empty, data_low), std::logic_error);
}

// garbled power groups

TEST(CellSkeleton, PowerWhenOutsideTimingArcsThrows) {
  const auto message = skeleton_error("skeleton_power_outside_timing.lib");
  EXPECT_TRUE(mentions(message, "internal_power")) << message;
  EXPECT_TRUE(mentions(message, "\"RESETN\"")) << message;
  EXPECT_TRUE(mentions(message, "\"(CLK * D)\"")) << message;
  EXPECT_TRUE(mentions(message, "has no timing arc")) << message;
}

TEST(CellSkeleton, PowerWhenNamingUnknownPinThrows) {
  const auto message = skeleton_error("skeleton_power_when_unknown_pin.lib");
  EXPECT_TRUE(mentions(message, "power arc from RESETN")) << message;
  EXPECT_TRUE(mentions(message, "names DATA")) << message;
  EXPECT_TRUE(mentions(message, "not a pin of the cell")) << message;
}

TEST(CellStimuli, OverlappingPowerGroupsThrow) {
  const auto message = stimuli_error("skeleton_power_overlap.lib");
  EXPECT_TRUE(mentions(message, "ASRx1/RESETN->QN/(!CLK*SETN)/rise")) << message;
  EXPECT_TRUE(mentions(message, "(!CLK * D * RESETN * SETN * !QN)")) << message;
  EXPECT_TRUE(mentions(message, "lies in two power groups")) << message;
}

TEST(CellStimuli, UncoveredSideStateThrows) {
  const auto message = stimuli_error("skeleton_power_gap.lib");
  EXPECT_TRUE(mentions(message, "ASRx1/RESETN->QN/(!CLK*SETN)/rise")) << message;
  EXPECT_TRUE(mentions(message, "(!CLK * !D * RESETN * SETN * !QN)")) << message;
  EXPECT_TRUE(mentions(message, "lies in none of its pin's power groups")) << message;
}

// ICGx2's statetable reads as a latch open while CLK is low that stores ENA + SE, and GCLK is
// CLK & IQ, so GCLK is low whenever the latch is open
TEST(CellSkeleton, ClockGateStatetableReads) {
  const auto cell = kit_cell("ICGx2");
  EXPECT_EQ(cell.name, "ICGx2_ASAP7_75t_R");
  EXPECT_EQ(cell.storage, Storage::latch);
  EXPECT_EQ(cell.inputs, (std::vector<std::string>{"CLK", "ENA", "SE"}));
  EXPECT_EQ(cell.output, "GCLK");
  EXPECT_EQ(cell.clock, "CLK");
  EXPECT_FALSE(cell.clock_active);
  EXPECT_TRUE(cell.stores_on_rise());
  EXPECT_EQ(cell.state, "IQ");
  EXPECT_EQ(cell.output_function.text(), "CLK & IQ");
  for (bool enable : {false, true})
    for (bool scan : {false, true}) {
      const Levels levels{{"CLK", false}, {"ENA", enable}, {"SE", scan}};
      EXPECT_EQ(cell.next.evaluate(levels), enable || scan);
      EXPECT_TRUE(cell.trigger.evaluate(levels));
    }
  EXPECT_FALSE(cell.trigger.evaluate({{"CLK", true}}));
  ASSERT_EQ(cell.timing.size(), 3u);
  EXPECT_EQ(cell.timing[0].timing_type, "combinational_fall");
  EXPECT_EQ(cell.timing[2].timing_type, "combinational");
  EXPECT_EQ(cell.constraints.size(), 10u);
}

TEST(CellBehaviour, ClockGatePassesOnlyAnEnabledPulse) {
  const auto cell = kit_cell("ICGx2");
  auto levels = [](bool clock, bool enable, bool scan, bool gated) {
    return Levels{{"CLK", clock}, {"ENA", enable}, {"SE", scan}, {"GCLK", gated}};
  };
  // open: GCLK low, and only the level the data gives is held
  EXPECT_TRUE(cell.holdable(levels(false, true, false, false)));
  EXPECT_FALSE(cell.holdable(levels(false, true, false, true)));
  // closed: either stored value
  EXPECT_TRUE(cell.holdable(levels(true, false, false, true)));
  EXPECT_TRUE(cell.holdable(levels(true, true, false, false)));
  EXPECT_TRUE(cell.output_after(levels(false, true, false, false), "CLK"));
  EXPECT_TRUE(cell.output_after(levels(false, false, true, false), "CLK"));
  EXPECT_FALSE(cell.output_after(levels(false, false, false, false), "CLK"));
  // ENA falling while CLK is high leaves GCLK high until CLK falls
  EXPECT_TRUE(cell.output_after(levels(true, true, false, true), "ENA"));
  EXPECT_FALSE(cell.output_after(levels(true, false, false, true), "CLK"));
  // the latch opens as CLK falls and stores the enable it sees, without moving GCLK
  EXPECT_TRUE(cell.stored_after(levels(true, true, false, false), "CLK"));
  EXPECT_FALSE(cell.output_after(levels(true, true, false, false), "CLK"));
}

TEST(CellStimuli, ClockGateArcList) {
  const auto cell = kit_cell("ICGx2");
  const auto stimuli = derive_stimuli(cell);
  const std::string name = "ICGx2_ASAP7_75t_R/";
  Listing expected = {
      {"clk_q_fall", name + "CLK->GCLK/(ENA)+(!ENA*SE)/fall"},
      {"clk_q_fall", name + "CLK->GCLK/(!ENA*!SE)/fall"},
      {"clk_q_rise", name + "CLK->GCLK/rise"},
      {"clk_q_fall", name + "CLK->GCLK/fall"},
      {"hidden_clock", name + "CLK/hidden/(!ENA*!SE*!GCLK)/rise"},
      {"hidden_clock", name + "CLK/hidden/(!ENA*!SE*!GCLK)/fall"},
      {"hidden_clock", name + "CLK/hidden/(!ENA*SE*!GCLK)/fall"},
      {"hidden_clock", name + "CLK/hidden/(ENA*!SE*!GCLK)/fall"},
      {"hidden_clock", name + "CLK/hidden/(ENA*SE*!GCLK)/fall"},
  };
  for (const char* pin : {"ENA", "SE"}) {
    const std::string other = std::string(pin) == "ENA" ? "SE" : "ENA";
    for (const std::string& side : {"(!CLK*!" + other + "*!GCLK)", "(!CLK*" + other + "*!GCLK)", "(CLK*!" + other + "*!GCLK)",
                                   "(CLK*!" + other + "*GCLK)", "(CLK*" + other + "*!GCLK)", "(CLK*" + other + "*GCLK)"})
      for (const char* edge : {"rise", "fall"}) expected.emplace_back("hidden_data", name + pin + "/hidden/" + side + "/" + edge);
  }
  for (const char* state : {"(!CLK*!ENA*!SE*!GCLK)", "(!CLK*!ENA*SE*!GCLK)", "(!CLK*ENA*!SE*!GCLK)", "(!CLK*ENA*SE*!GCLK)",
                            "(CLK*!ENA*!SE*!GCLK)", "(CLK*!ENA*!SE*GCLK)", "(CLK*!ENA*SE*!GCLK)", "(CLK*!ENA*SE*GCLK)",
                            "(CLK*ENA*!SE*!GCLK)", "(CLK*ENA*!SE*GCLK)", "(CLK*ENA*SE*!GCLK)", "(CLK*ENA*SE*GCLK)"})
    expected.emplace_back("leakage", name + "leakage/" + state);
  EXPECT_EQ(listing(stimuli), expected);

  // GCLK rises only from an enabled latch; it falls from every stored 1, and each power group is
  // measured once, by the timing arc of its own when where there is one
  const auto& rise = find_arc(stimuli, name + "CLK->GCLK/rise");
  EXPECT_EQ(rise.side_states.size(), 3u);
  ASSERT_EQ(rise.power.size(), 1u);
  EXPECT_EQ(rise.power[0].when, "(ENA) + (!ENA * SE)");
  EXPECT_EQ(find_arc(stimuli, name + "CLK->GCLK/fall").side_states.size(), 4u);
  EXPECT_TRUE(find_arc(stimuli, name + "CLK->GCLK/fall").power.empty());
  const auto& shut = find_arc(stimuli, name + "CLK->GCLK/(!ENA*!SE)/fall");
  ASSERT_EQ(shut.power.size(), 1u);
  EXPECT_EQ(shut.power[0].arc, shut.arc);
  EXPECT_EQ(shut.state, (Levels{{"CLK", true}, {"ENA", false}, {"SE", false}, {"GCLK", true}}));
}

// a disabled gate's clock: the latch opens on 0 and GCLK stays low
TEST(CellSequence, ClockGateDisabledOpensOnZero) {
  const auto cell = kit_cell("ICGx2");
  const auto sequence = state_sequence(cell, {{"CLK", false}, {"ENA", false}, {"SE", false}, {"GCLK", false}});
  EXPECT_EQ(sequence.initial, (Levels{{"CLK", true}, {"ENA", false}, {"SE", false}}));
  EXPECT_EQ(edge_list(sequence), (std::vector<std::string>{"CLK fall 100"}));
  // GCLK high with both low: a 1 stored from SE before it fell (SE comes first of the nearest data)
  const auto held = state_sequence(cell, {{"CLK", true}, {"ENA", false}, {"SE", false}, {"GCLK", true}});
  EXPECT_EQ(edge_list(held), (std::vector<std::string>{"CLK fall 100", "CLK rise 250", "SE fall 400"}));
}

TEST(CellSkeleton, StatetableRowWithTooFewFieldsThrows) {
  const auto message = skeleton_error("skeleton_statetable_short_row.lib");
  EXPECT_TRUE(mentions(message, "row \"L L H : H\"")) << message;
  EXPECT_TRUE(mentions(message, "not 3")) << message;
}

TEST(CellSkeleton, StatetableRowWithTooFewInputsThrows) {
  const auto message = skeleton_error("skeleton_statetable_short_inputs.lib");
  EXPECT_TRUE(mentions(message, "2 input values for 3 inputs")) << message;
}

TEST(CellSkeleton, StatetableWithoutHoldingRowsThrows) {
  const auto message = skeleton_error("skeleton_statetable_no_clock.lib");
  EXPECT_TRUE(mentions(message, "follow one input")) << message;
}
