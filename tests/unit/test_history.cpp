#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "characterise/cell.hpp"
#include "characterise/config.hpp"
#include "liberty/liberty.hpp"

using namespace crossrun;
using namespace crossrun::characterise;

namespace {

SequentialCell kit_cell(const std::string& name) {
  return read_cell(skeleton_cell(liberty::parse_file(source_folder() + "/cells/" + name + ".lib")));
}

// edges as "CLK rise 100" with the time in picoseconds
std::vector<std::string> edge_list(const Sequence& sequence) {
  std::vector<std::string> edges;
  for (const auto& edge : sequence.edges)
    edges.push_back(edge.pin + (edge.edge.rise ? " rise " : " fall ") + std::to_string(std::lround(edge.edge.start * 1e12)));
  return edges;
}

Levels async_levels(bool clock, bool data, bool resetn, bool setn, bool qn) {
  return {{"CLK", clock}, {"D", data}, {"RESETN", resetn}, {"SETN", setn}, {"QN", qn}};
}

}  // namespace

// functional sequences

// The 1 is clocked in through D with both controls released and D falls after the edge, where the
// conditioning takes SETN asserted under the edge, the nearest start in its search order.
TEST(FunctionalSequence, AsyncFlopStoresThroughData) {
  const auto cell = kit_cell("DFFASRHQNx1");
  const auto state = async_levels(true, false, true, true, false);
  const auto functional = functional_sequence(cell, state);
  EXPECT_EQ(functional.initial, (Levels{{"CLK", false}, {"D", true}, {"RESETN", true}, {"SETN", true}}));
  EXPECT_EQ(edge_list(functional), (std::vector<std::string>{"CLK rise 100", "D fall 250"}));
  EXPECT_EQ(functional.expect, (Levels{{"QN", false}}));

  const auto conditioned = state_sequence(cell, state);
  EXPECT_EQ(conditioned.initial.at("SETN"), false);
  const auto histories = state_histories(cell, state);
  ASSERT_EQ(histories.size(), 2u);
  EXPECT_EQ(histories[0].name, "conditioned");
  EXPECT_TRUE(same_sequence(histories[0].sequence, conditioned));
  EXPECT_EQ(histories[1].name, "functional");
  EXPECT_TRUE(same_sequence(histories[1].sequence, functional));
}

// A state with both controls asserted is reached by clocking in the value that they force (IQN low,
// so D high) with both released, then moving D and asserting the controls one at a time.
TEST(FunctionalSequence, ControlsAssertedAfterTheEdge) {
  const auto functional = functional_sequence(kit_cell("DFFASRHQNx1"), async_levels(false, false, false, false, false));
  EXPECT_EQ(functional.initial, (Levels{{"CLK", false}, {"D", true}, {"RESETN", true}, {"SETN", true}}));
  EXPECT_EQ(edge_list(functional), (std::vector<std::string>{"CLK rise 100", "CLK fall 250", "D fall 400", "RESETN fall 550",
                                                             "SETN fall 700"}));
  EXPECT_EQ(final_levels(functional), (Levels{{"CLK", false}, {"D", false}, {"RESETN", false}, {"SETN", false}}));
}

// SDFHx1 stores through D with SE low, then SE rises; the conditioning clocks SI in with SE high.
TEST(FunctionalSequence, ScanFlopStoresWithScanEnableLow) {
  const auto cell = kit_cell("SDFHx1");
  const Levels state = {{"CLK", true}, {"D", true}, {"SE", true}, {"SI", false}, {"QN", true}};
  const auto functional = functional_sequence(cell, state);
  EXPECT_EQ(functional.initial, (Levels{{"CLK", false}, {"D", false}, {"SE", false}, {"SI", false}}));
  EXPECT_EQ(edge_list(functional), (std::vector<std::string>{"CLK rise 100", "D rise 250", "SE rise 400"}));
  EXPECT_EQ(state_sequence(cell, state).initial.at("SE"), true);
  EXPECT_EQ(state_histories(cell, state).size(), 2u);
}

// The clock gate's latch takes ENA with SE low.
TEST(FunctionalSequence, ClockGateStoresThroughEnable) {
  const auto cell = kit_cell("ICGx2");
  const Levels state = {{"CLK", true}, {"ENA", false}, {"SE", true}, {"GCLK", true}};
  const auto functional = functional_sequence(cell, state);
  EXPECT_EQ(functional.initial, (Levels{{"CLK", true}, {"ENA", true}, {"SE", false}}));
  EXPECT_EQ(final_levels(functional), (Levels{{"CLK", true}, {"ENA", false}, {"SE", true}}));
}

// With one data input the nearest start is the functional one in every state.
TEST(FunctionalSequence, OneDataInputHasOneHistory) {
  for (const char* name : {"DFFHQNx1", "DFFLQNx1", "DHLx1"}) {
    const auto cell = kit_cell(name);
    std::vector<std::string> pins = cell.inputs;
    pins.push_back(cell.output);
    for (const auto& state : assignments(pins)) {
      if (!cell.holdable(state)) continue;
      EXPECT_EQ(state_histories(cell, state).size(), 1u) << name << " " << state_when(cell, state);
    }
  }
}

TEST(FunctionalSequence, StateThatCannotBeHeldFails) {
  EXPECT_THROW(functional_sequence(kit_cell("DFFASRHQNx1"), async_levels(false, false, false, true, false)), std::runtime_error);
}

